import argparse
import dataclasses
import sys
from pathlib import Path

from cedar_peak import corners, currents
from cedar_peak.record import InputError

# A branch of the extracted netlist more than this factor away from the schematic's fails; it passes the few percent that
# wiring resistance moves a current and catches a doubled or halved branch.
FACTOR = 1.33
SMALLEST_A = 10e-6


def branches(path, cell, corner, folder):
    netlist = currents.read_netlist(path, cell)
    return currents.tabulate(netlist, currents.simulate(netlist, [corner], folder)).currents[corner.name]


def differences(extracted, drawn):
    """Branches found in both tables as (branch, extracted A, schematic A, ratio), and the misses of either."""
    rows, misses = [], []
    for branch in sorted(set(extracted) | set(drawn), key=lambda one: -abs(drawn.get(one, extracted.get(one, 0.0)))):
        one, other = extracted.get(branch), drawn.get(branch)
        if one is None or other is None:
            # the layout's dummy devices are in the extracted netlist alone, and carry no current
            if abs(one if other is None else other) >= SMALLEST_A:
                misses.append(f"{branch.describe()} is only in the {'schematic' if one is None else 'extracted netlist'}")
            continue
        if max(abs(one), abs(other)) < SMALLEST_A:
            continue
        ratio = one / other if other else float("inf")
        rows.append((branch, one, other, ratio))
        if not 1 / FACTOR <= ratio <= FACTOR:
            misses.append(f"{branch.describe()} is {one * 1e3:.4g} mA extracted and {other * 1e3:.4g} mA in the schematic")
    return rows, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Branch currents of the extracted netlist against the schematic at tt.")
    parser.add_argument("cell", choices=("pcf_stage", "cdp_stage"))
    parser.add_argument("--netlist", help="the extracted netlist (default build/pex/CELL.spice)")
    parser.add_argument("--folder", default="build/currents", help="run folders (default build/currents)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder) / arguments.cell / "schematic"
    corner = dataclasses.replace(corners.find("tt"), vdd=currents.VDD)
    try:
        extracted = branches(arguments.netlist or f"build/pex/{arguments.cell}.spice", arguments.cell, corner, folder / "extracted")
        drawn = branches(f"cells/{arguments.cell}.spice", arguments.cell, corner, folder / "schematic")
    except (InputError, RuntimeError) as error:
        print(f"currents_schematic: {str(error).splitlines()[0]}", file=sys.stderr)
        return 2

    rows, misses = differences(extracted, drawn)
    print("| branch | extracted mA | schematic mA | ratio |")
    print("|---|---|---|---|")
    for branch, one, other, ratio in rows:
        print(f"| {branch.describe()} | {one * 1e3:.4g} | {other * 1e3:.4g} | {ratio:.3f} |")
    for miss in misses:
        print(f"currents_schematic: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
