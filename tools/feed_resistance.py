import argparse
import re
import sys
from pathlib import Path

import gdstk
import numpy

from cedar_peak.layout import generator
from cedar_peak.spice import kit_root

ROOT = Path(__file__).resolve().parent.parent


def stack(itf):
    """Sheet resistance of each metal and resistance of each cut, in ohm, from the kit's layer stack."""
    text = Path(itf).read_text()
    sheet = {name: float(value) for name, value in re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.]+)", text)}
    cut = {name: float(value) for name, value in re.findall(r"VIA\s+(\w+)\s*\{[^}]*RPV=([\d.]+)", text)}
    return sheet, cut


def by_hand(made, devices_gds, sheet, cut, half="p"):
    """The resistance from the vcc port to the vcc head of one load resistor, piece by piece, from the drawn shapes."""
    label = next(one for one in made["labels"] if one[0] == "vcc")
    load = next(one for one in made["placed"] if one.instance.group == "RC" and one.instance.side == half)
    head = next(pin for pin in made["pins"] if pin.terminal == "1" and pin.net == "vcc" and abs(pin.access - load.x) < 5000 and pin.row == load.row)
    _, track_y, _, _ = made["tracks"]["vcc"][0]
    strap = generator.width("vcc", made["flows"])
    via2 = generator.fitting(head.width) * generator.fitting(strap, generator.EDGE)
    head_y = (min(box[1] for box in head.cuts) + max(box[3] for box in head.cuts)) / 2 + load.y

    library = gdstk.read_gds(str(devices_gds))
    cell = next(one for one in library.cells if one.name == load.instance.cell)
    contacts = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (6, 0)]
    bar = max((right - left) for (left, _), (right, _) in contacts) * 1000
    pitch = 160 + 180

    pieces = [
        ("Metal3 strap from the port to the vertical", abs(label[2] - head.access) / strap * sheet["Metal3"]),
        (f"Via2, {via2} cuts", cut["Via2"] / via2),
        ("Metal2 vertical", abs(track_y - head_y) / head.width * sheet["Metal2"]),
        (f"Via1, {len(head.cuts)} cuts", cut["Via1"] / len(head.cuts)),
        (f"contact bar of {bar / 1000:.2f} um, {bar / pitch:.1f} contacts", cut["Cont"] / (bar / pitch)),
    ]
    return load.instance.name, pieces


def effective(path, net, start, end):
    """Resistance between two nodes of one net's resistor network in an extracted netlist."""
    resistors = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr" and all(re.split(r"__|\.", node)[0] == net for node in words[1:3]):
            resistors.append((words[1], words[2], float(words[3])))
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)})
    if start not in nodes or end not in nodes:
        raise SystemExit(f"feed_resistance: {path} has no resistor path from {start} to {end}")
    index = {node: place for place, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for first, second, ohm in resistors:
        for a, b in ((first, second), (second, first)):
            matrix[index[a], index[a]] += 1 / ohm
            matrix[index[a], index[b]] -= 1 / ohm
    kept = [place for place in range(len(nodes)) if place != index[start]]
    source = numpy.zeros(len(kept))
    source[kept.index(index[end])] = 1.0
    return float(numpy.linalg.solve(matrix[numpy.ix_(kept, kept)], source)[kept.index(index[end])])


def head_node(path, collector):
    """The vcc node of the load resistor whose other end is on the collector net."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "rppd" in words and len(words) > 3:
            nets = [re.split(r"__|\.", node)[0] for node in words[1:3]]
            if sorted(nets) == sorted(["vcc", collector]):
                return words[1 + nets.index("vcc")]
    raise SystemExit(f"feed_resistance: {path} has no rppd from vcc to {collector}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the vcc port to one load resistor, by hand and from both extractions")
    parser.add_argument("--cell", default="pcf_stage")
    parser.add_argument("--kpex", default="build/pex/pcf_stage.spice")
    parser.add_argument("--magic", default="build/signoff/pcf_stage/netlists/pcf_stage.spice")
    arguments = parser.parse_args(argv)

    cells = ROOT / "cells"
    folder = ROOT / "build" / "layout" / arguments.cell
    made = generator.layout(cells / f"{arguments.cell}.json", cells / f"{arguments.cell}.spice", folder / "devices.json")
    sheet, cut = stack(kit_root() / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf")
    name, pieces = by_hand(made, folder / "devices.gds", sheet, cut)

    print(f"| piece of the vcc feed of {name} | ohm |")
    print("|---|---|")
    for piece, ohm in pieces:
        print(f"| {piece} | {ohm:.3f} |")
    total = sum(ohm for _, ohm in pieces)
    print(f"| by hand, in all | {total:.3f} |")
    for extractor, path in (("klayout-pex", arguments.kpex), ("Magic", arguments.magic)):
        ohm = effective(path, "vcc", "vcc", head_node(path, "c2p"))
        print(f"| {extractor} | {ohm:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
