import sys
from pathlib import Path

from cedar_peak import model, predict, spice


def deck(parameters, miller=True, feedforward=True):
    """The model's half circuit as linear ngspice elements, driven by 1 V at the source.

    With miller=False, C_mu1 sits between the Q1 base and collector as it does in the
    transistor, in place of the two 2 C_mu1 of equations (2) and (3). With feedforward=False,
    C is the one-way feedback network of the paper's feedback analysis: a buffered copy of the
    output drives C into c1, and a second C loads the output.
    """
    p = parameters
    if feedforward:
        loop = f"cf out c1 {p.C:.9g}"
    else:
        loop = f"ecopy copy 0 out 0 1\ncf copy c1 {p.C:.9g}\ncload out 0 {p.C:.9g}"
    if miller:
        input_side = f"cin b1 0 {p.C_pi1 + 2 * p.C_mu1:.9g}\nco c1 0 {2 * p.C_mu1 + p.C_P1:.9g}"
    else:
        input_side = f"cin b1 0 {p.C_pi1:.9g}\ncmu1 b1 c1 {p.C_mu1:.9g}\nco c1 0 {p.C_P1:.9g}"
    return f"""* half circuit of the PCF model
vin in 0 dc 0 ac 1
rs in b1x {p.R_S:.9g}
rb1 b1x b1 {p.r_b1:.9g}
rpi1 b1 0 {p.r_pi1:.9g}
{input_side}
g1 c1 0 b1 0 {p.g_m1:.9g}
ro1 c1 0 {p.r_o1:.9g}
rpi2 c1 0 {p.r_pi2:.9g}
cpi2 c1 0 {p.C_pi2:.9g}
g2 c2 c1 0 c1 {p.g_m2:.9g}
ro2 c2 c1 {p.r_o2:.9g}
rc c2 0 {p.R_C:.9g}
cc c2 0 {p.C_C:.9g}
rpi3 c2 out {p.r_pi3:.9g}
cpi3 c2 out {p.C_pi3:.9g}
g3 0 out c2 out {p.g_m3:.9g}
rl out 0 {p.R_L:.9g}
cl out 0 {p.C_L:.9g}
{loop}
.control
ac dec {model.POINTS_PER_DECADE} {model.START_HZ:g} {model.STOP_HZ:g}
let gain = db(v(out))
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain
echo done = 1
.endc
.end
"""


def simulate(parameters, folder, miller=True, feedforward=True):
    spice.run(deck(parameters, miller, feedforward), folder, ("done",))
    return model.figures(*predict.read_gain(Path(folder) / "gain.txt"))


def main(folder):
    folder = Path(folder)
    parameters, header, schematic, circuit = predict.schematic_parameters("tt", folder)
    rows = [
        ("equations (2) to (7) in numpy", model.predict(parameters)),
        ("the same elements in ngspice, C one way", simulate(parameters, folder / "one_way", feedforward=False)),
        ("the same elements in ngspice", simulate(parameters, folder / "miller")),
        ("C_mu1 between Q1 base and collector", simulate(parameters, folder / "placed", miller=False)),
        ("the transistors in ngspice", predict.simulate(header, schematic, circuit, folder / "transistors")),
    ]
    print("| pcf_stage schematic at tt | gain dB | bandwidth GHz | peaking dB |")
    print("|---|---|---|---|")
    for label, found in rows:
        print(f"| {label} | {found.gain_db:.2f} | {found.bw_ghz:.2f} | {found.peaking_db:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/half_circuit.py RUN_FOLDER")
    main(sys.argv[1])
