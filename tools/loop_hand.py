import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cedar_peak import corners, procedure, record, sizing, spice  # noqa: E402

CORNER = "tt"


def hand(parts, devices):
    """Loop gain and closed-loop high-pass corner of the offset loop from its passives and its devices' gm and gpi."""
    amplifier = [values for name, values in devices.items() if name.startswith("xqep")]
    correction = [values for name, values in devices.items() if name.startswith("xqkp")]
    if not amplifier or not correction:
        raise SystemExit("loop_hand: the operating point holds no amplifier or no correction device")
    amplifier_gm = sum(values["gm"] for values in amplifier)
    input_ohm = 1 / sum(values["gpi"] for values in amplifier)
    correction_gm = sum(values["gm"] for values in correction)
    divider = input_ohm / (input_ohm + parts["filter_ohm"])
    loop_gain = divider * amplifier_gm * parts["tap_ohm"] * correction_gm * parts["rc_ohm"]
    source_ohm = parts["filter_ohm"] * input_ohm / (parts["filter_ohm"] + input_ohm)
    pole = 1 / (2 * math.pi * source_ohm * 2 * parts["filter_farad"])
    corner = pole * math.sqrt(max((1 + loop_gain) ** 2 - 2, 0))
    return loop_gain, corner / 1e6


def passives(sized):
    loop = sized["loop"]

    def ohm(part):
        return part["count"] * sizing.rppd_ohm(part["w_um"], part["l_um"])

    capacitor = loop["filter"]["capacitor"]
    return {
        "filter_ohm": ohm(loop["filter"]["resistor"]),
        "tap_ohm": ohm(loop["amplifier"]["tap"]),
        "rc_ohm": ohm(sized["rc"]),
        "filter_farad": sizing.CMIM_FF_UM2 * capacitor["w_um"] * capacitor["l_um"] * 1e-15,
    }


def operating_point(sized, text, corner, folder):
    names = [f"xqep{index}" for index in range(sized["loop"]["amplifier"]["count"])]
    names += [f"xqkp{index}" for index in range(sized["loop"]["correction"]["count"])]
    circuit = procedure.bench_body("dc.sp", sized["source_ohm"], sized["cell"]).split(".control", 1)[0]
    lines = ["op"]
    for name in names:
        for value in ("gm", "gpi"):
            lines.append(f'echo "{name}_{value} = $&@q.xdut.{name}.qnpn13g2[{value}]"')
    deck = f"* loop by hand at {corner.name}\n{corners.header(corner)}{text}\n{circuit}.control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    values = spice.run(deck, folder, [f"{name}_{value}" for name in names for value in ("gm", "gpi")])
    return {name: {value: values[f"{name}_{value}"] for value in ("gm", "gpi")} for name in names}


def main():
    sized = record.load("cells/pcf_stage.json")
    text = record.read_text("cells/pcf_stage.spice", "schematic")
    corner = corners.find(CORNER)
    folder = Path("build/loop_hand")
    devices = operating_point(sized, text, corner, folder / "op")
    loop_gain, corner_mhz = hand(passives(sized), devices)
    deck = f"* ac at {corner.name}\n{corners.header(corner)}{text}\n{procedure.bench_body('ac.sp', sized['source_ohm'], sized['cell'])}"
    simulated = spice.run(deck, folder / "ac", ("loop_gain", "hp_mhz"))
    print(f"loop gain at {CORNER}: {loop_gain:.3g} by hand, {simulated['loop_gain']:.3g} from the ac bench, ratio {loop_gain / simulated['loop_gain']:.3f}")
    print(f"high-pass corner at {CORNER}: {corner_mhz:.3g} MHz by hand, {simulated['hp_mhz']:.3g} MHz from the ac bench, ratio {corner_mhz / simulated['hp_mhz']:.3f}")


if __name__ == "__main__":
    main()
