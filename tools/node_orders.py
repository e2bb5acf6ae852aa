import argparse
import random
import re
import shutil
import sys
from pathlib import Path

from cedar_peak import spice
from cedar_peak.ladder import TROUBLE
from cedar_peak.record import InputError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
OPTION = re.compile(r"^\.option seed=", re.I)


def shuffle(text, seed):
    lines = text.splitlines()
    out, body, inside = [], [], False
    for line in lines:
        word = line.split(None, 1)[0].lower() if line.strip() else ""
        if word == ".subckt":
            if inside:
                raise SystemExit("node_orders: a .subckt inside another")
            out.append(line)
            inside, body = True, []
        elif word == ".ends":
            if not inside:
                raise SystemExit("node_orders: an .ends without its .subckt")
            devices = []
            for entry in body:
                if entry.startswith("+"):
                    if not devices:
                        raise SystemExit("node_orders: a continuation line opens a subcircuit")
                    devices[-1].append(entry)
                else:
                    devices.append([entry])
            if seed:
                random.Random(seed).shuffle(devices)
            out.extend(entry for device in devices for entry in device)
            out.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise SystemExit("node_orders: a .subckt without its .ends")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit("node_orders: the netlist holds no .subckt")
    return "\n".join(out) + "\n"


def verdict(log):
    figures = {}
    for line in log.splitlines():
        if TROUBLE.search(line):
            return None
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures or None


def deck(text, netlist, options):
    if not any(OPTION.match(line) for line in text.splitlines()):
        raise SystemExit("node_orders: a run deck has no .option seed= line")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).name == "cells.spice":
            line = f".include {netlist}"
        elif options and OPTION.match(line):
            line = f"{line} {options}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def home(run_deck):
    """The run's own folder: that of the deck, or above it where the solver ladder wrote its first rung."""
    return run_deck.parent.parent if run_deck.parent.name == "rung_1" else run_deck.parent


def mismatch_runs(folder, bench=None):
    # A deck bench leaves its deck in the run's folder, and a bench run through `cedar-peak bench` in rung_1 below it.
    runs = sorted([*folder.glob(f"spec/{bench or '*'}/*_sample_*/run.sp"), *folder.glob(f"spec/{bench or '*'}/*_sample_*/rung_1/run.sp")])
    benches = {home(run_deck).parent.name for run_deck in runs}
    if len(benches) > 1:
        raise SystemExit(f"node_orders: {folder} holds the runs of {', '.join(sorted(benches))}; name one with --bench")
    if not runs:
        raise SystemExit(f"node_orders: {folder} holds no mismatch runs")
    return runs


def run(folder, text):
    try:
        spice.run(text, folder)
    except spice.SimulationError:
        return None
    return verdict((folder / "run.out").read_text(errors="replace"))


def main():
    parser = argparse.ArgumentParser(prog="node_orders")
    parser.add_argument("folder", type=Path, help="a folder of signoff, such as build/signoff/pcf_stage or build/signoff/pcf_stage.sim.offset")
    parser.add_argument("--bench", help="the bench whose runs to take, where the folder holds several")
    parser.add_argument("--orders", type=int, nargs="+", default=[0, 1, 2, 3])
    parser.add_argument("--options", default="", help="more solver options for the .option line")
    parser.add_argument("--out", type=Path, default=Path("build/node_orders"))
    arguments = parser.parse_args()

    if shutil.which("ngspice") is None:
        raise SystemExit("node_orders: ngspice is not on PATH")
    try:
        spice.kit_root()
    except InputError as error:
        raise SystemExit(f"node_orders: {error}") from None
    runs = mismatch_runs(arguments.folder, arguments.bench)
    netlists = {(home(run_deck) / "cells.spice").read_text() for run_deck in runs}
    if len(netlists) != 1:
        raise SystemExit("node_orders: the runs do not share one netlist")
    netlist = netlists.pop()
    bench = home(runs[0]).parent.name

    # shuffled orders
    jobs = []
    for order in arguments.orders:
        root = (arguments.out / bench / f"order_{order}").resolve()
        shutil.rmtree(root, ignore_errors=True)
        root.mkdir(parents=True)
        (root / "cells.spice").write_text(shuffle(netlist, order))
        for run_deck in runs:
            text = deck(run_deck.read_text(), root / "cells.spice", arguments.options)
            jobs.append((order, home(run_deck).name, root / home(run_deck).name, text))

    results = spice.spread(run, [(folder, text) for _, _, folder, text in jobs])

    # failures, and order 0 against the signoff runs
    print("| order | runs | runs without a figure |")
    print("|---|---|---|")
    for order in arguments.orders:
        failed = sorted(name for (each, name, _, _), result in zip(jobs, results) if each == order and result is None)
        count = sum(1 for job in jobs if job[0] == order)
        print(f"| {order} | {count} | {len(failed)}{': ' + ', '.join(failed) if failed else ''} |")
    with open(arguments.out / bench / "figures.csv", "w") as table:
        table.write("order,run,figure,value\n")
        for (order, name, _, _), result in zip(jobs, results):
            for figure, value in sorted((result or {}).items()):
                table.write(f"{order},{name},{figure},{value!r}\n")
    if 0 in arguments.orders:
        logs = [next((home(run_deck) / name for name in ("run.log", "command.log") if (home(run_deck) / name).is_file()), None) for run_deck in runs]
        original = {log.parent.name: verdict(log.read_text(errors="replace")) for log in logs if log}
        differences = [abs(value - original[name][figure]) for (order, name, _, _), result in zip(jobs, results)
                       if order == 0 and result and original.get(name)
                       for figure, value in result.items() if figure in original[name]]
        if not differences:
            raise SystemExit("node_orders: order 0 shares no figure with the signoff runs")
        print(f"order 0 against the signoff runs: {len(differences)} figures, largest difference {max(differences):.3g}")
    if any(result is None for result in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
