import argparse
import sys
from pathlib import Path

from cedar_peak import corners, spice

ROOT = Path(__file__).resolve().parent.parent
GROUPS = {
    "none": (),
    "inp, inn": ("inp", "inn"),
    "tail": ("tail",),
    "c1p, c1n": ("c1p", "c1n"),
    "c2p, c2n": ("c2p", "c2n"),
    "outp, outn": ("outp", "outn"),
    "vcc": ("vcc",),
    "vee": ("vee",),
    "every signal net": ("inp", "inn", "c1p", "c1n", "c2p", "c2n", "outp", "outn", "tail"),
}
# Resistors of the chosen nets are scaled by this, which leaves the netlist's nodes as they are.
SCALE = 1e-3


def scaled(lines, nets):
    out = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr" and words[1].lstrip("\\").split(".")[0] in nets and words[2].lstrip("\\").split(".")[0] in nets:
            words[3] = f"{float(words[3]) * SCALE:.6g}"
            line = " ".join(words)
        out.append(line)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="bandwidth of a klayout-pex netlist with the wire resistance of some nets taken out")
    parser.add_argument("--netlist", default="build/pex/pcf_stage.spice")
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--folder", default="build/wire_sensitivity")
    arguments = parser.parse_args(argv)

    netlist = Path(arguments.netlist).read_text().splitlines()
    bench = (ROOT / "benches" / "ac.sp").read_text().splitlines()[1:]
    corner = corners.find(arguments.corner)
    jobs = []
    for index, nets in enumerate(GROUPS.values()):
        folder = Path(arguments.folder) / arguments.corner / str(index)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell.spice").write_text("\n".join(scaled(netlist, set(nets))) + "\n")
        deck = "\n".join(["* ac with some wire resistance taken out", ".options klu", corners.header(corner).rstrip("\n"), f".include {(folder / 'cell.spice').resolve()}", *bench]) + "\n"
        jobs.append((deck, folder / "run", ("bw_ghz",)))
    found = spice.spread(lambda deck, folder, names: spice.run(deck, folder, names), jobs)

    print(f"| nets without wire resistance | bandwidth at {arguments.corner}, GHz |")
    print("|---|---|")
    for name, values in zip(GROUPS, found):
        print(f"| {name} | {values['bw_ghz']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
