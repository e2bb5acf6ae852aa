import dataclasses
import sys
from pathlib import Path

from cedar_peak import corners, model, nodal, predict, spice

CORNER = "hbt_typ-res_typ"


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
""" + "\n".join(predict.gain_sweep("v(out)"))


def simulate(parameters, folder, miller=True, feedforward=True):
    spice.run(deck(parameters, miller, feedforward), folder, ("done",))
    return model.figures(*predict.read_gain(Path(folder) / "gain.txt"))


def nodal_deck(stage):
    """The nodal model's own elements as a linear ngspice circuit, driven by 1 V at the source."""
    lines = ["* the nodal model's elements", "vsource source 0 dc 0 ac 1", *nodal.build(stage).spice(), *predict.gain_sweep("v(out)")]
    return "\n".join(lines)


def simulate_nodal(stage, folder):
    spice.run(nodal_deck(stage), folder, ("done",))
    return model.figures(*predict.read_gain(Path(folder) / "gain.txt"))


def nodal_steps(placed, paper):
    """The nodal model built up element by element, from each npn13G2 at its internal nodes with the load stage
    lumped as the paper takes it, to the whole model."""
    lumped = nodal.Pi(paper.r_pi1 + paper.r_b1, paper.C_pi1 + 2 * paper.C_mu1, 0.0)
    alone = {name: entry for name, entry in placed.groups.items() if name != "qs"}
    bare = dataclasses.replace(placed, groups=alone, sink=None, strings=(), lumped_load=lumped)
    return [
        ("every npn13G2 at its internal nodes, the load stage lumped", bare),
        ("with the load stage as a second half circuit", dataclasses.replace(bare, lumped_load=None)),
        ("with the follower sink's rppd and cascode", dataclasses.replace(bare, lumped_load=None, groups=placed.groups, sink=placed.sink)),
        ("with the loop's sense string, the nodal model", placed),
    ]


def steps(corner_name, folder):
    """Each step from equations (2) to (7) to the transistors, as (label, figures), at one corner."""
    folder = Path(folder)
    paper, placed, header, schematic, circuit = predict.schematic_models(corner_name, folder)
    found = [
        ("equations (2) to (7) in numpy", model.predict(paper)),
        ("the same elements in ngspice, C one way", simulate(paper, folder / "one_way", feedforward=False)),
        ("the same elements in ngspice", simulate(paper, folder / "miller")),
        ("C_mu1 between Q1 base and collector", simulate(paper, folder / "placed", miller=False)),
    ]
    found += [(label, nodal.predict(stage).response) for label, stage in nodal_steps(placed, paper)]
    return found + [("the transistors in ngspice", predict.simulate(header, schematic, circuit, folder / "transistors"))]


def errors(found, simulated):
    entry = predict.Comparison("step", "", "", simulated, found, [])
    return entry.bw_error_pct, entry.peaking_error_pct


def main(folder):
    folder = Path(folder)
    names = list(corners.pairings())
    table = dict(zip(names, spice.spread(steps, [(name, folder / name) for name in names])))
    labels = [label for label, _ in table[CORNER]]
    last = {name: rows[-1][1] for name, rows in table.items()}

    # the pairing where equations (2) to (7) miss most
    worst = max(names, key=lambda name: max(errors(table[name][0][1], last[name])))
    for name in dict.fromkeys((CORNER, worst)):
        print(f"| pcf_stage schematic at {name} | gain dB | bandwidth GHz | peaking dB | bandwidth error % | peaking error % |")
        print("|---|---|---|---|---|---|")
        for label, found in table[name]:
            bandwidth, peaking = errors(found, last[name])
            print(f"| {label} | {found.gain_db:.2f} | {found.bw_ghz:.2f} | {found.peaking_db:.2f} | {bandwidth:.1f} | {peaking:.1f} |")
        print()

    print("| step | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for index, label in enumerate(labels[:-1]):
        cells = [errors(table[name][index][1], last[name]) for name in names]
        print(f"| {label} | " + " | ".join(f"{bandwidth:.1f} / {peaking:.1f}" for bandwidth, peaking in cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/half_circuit.py RUN_FOLDER")
    main(sys.argv[1])
