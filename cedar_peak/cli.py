import argparse
import math
import sys
from pathlib import Path

from . import corners, devices, netlist, predict, record
from .record import CELLS, InputError
from .spice import kit_root


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def positive(quantity, unit):
    def read(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"takes a {quantity} in {unit}, not '{text}'") from None
        if not (value > 0 and math.isfinite(value)):
            raise argparse.ArgumentTypeError(f"must be greater than zero {unit}, not {text}")
        return value

    return read


def chosen(arguments):
    for cell in arguments.cells:
        if cell not in CELLS:
            raise InputError(f"unknown cell '{cell}'; the cells are {', '.join(CELLS)}")
    return arguments.cells or CELLS


def command_size(arguments):
    from . import procedure

    kit_root()
    done = procedure.size(arguments.source, arguments.folder, arguments.frontier, arguments.wiring, arguments.limits)
    outputs = {Path(arguments.out, f"{cell}.json"): record.dump(done.records[cell]) for cell in CELLS}
    outputs[Path(arguments.out, "sizing.md")] = done.report
    for path, text in outputs.items():
        record.write_text(path, text)
        print(f"wrote {path}")


def command_wiring(arguments):
    from . import procedure

    path = Path(arguments.netlist)
    text = record.read_text(path, "extracted netlist")
    known = procedure.nets(netlist.render(record.load(Path(arguments.records, "pcf_stage.json")), "cedar-peak wiring"))
    pairs = procedure.read_wiring(text, path, known)
    record.write_text(arguments.out, procedure.write_wiring(pairs, arguments.netlist))
    print(f"wrote {arguments.out}, {len(pairs)} pairs of nets, {sum(pairs.values()) * 1e15:.1f} fF in all")


def command_netlist(arguments):
    outputs = {}
    for cell in chosen(arguments):
        sized = record.load(Path(arguments.records, f"{cell}.json"))
        outputs[Path(arguments.out, f"{cell}.spice")] = netlist.render(sized, "cedar-peak netlist")
    for path, text in outputs.items():
        record.write_text(path, text)
        print(f"wrote {path}")


def command_devices(arguments):
    kit_root()
    chosen_corners = [corners.find(name, arguments.limits) for name in arguments.corner]
    jobs, rows = [], []
    for corner in chosen_corners:
        header = corners.header(corner)
        for current in arguments.ic_ma:
            bias = devices.Bias(current * 1e-3, arguments.vce, arguments.nx)
            jobs.append((bias, header, Path(arguments.folder) / corner.name / f"{current:g}mA"))
            rows.append((corner.name, bias))
    print("| corner | I_C mA | V_CE V | Nx | gm mS | r_pi kohm | C_pi fF | C_mu fF | C_CS fF | r_o kohm | r_b ohm |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for (name, bias), found in zip(rows, devices.characterise_all(jobs)):
        print(
            f"| {name} | {bias.ic_a * 1e3:.4g} | {bias.vce_v:.4g} | {bias.nx} | {found.gm * 1e3:.4g} | {found.r_pi / 1e3:.4g} "
            f"| {found.c_pi * 1e15:.4g} | {found.c_mu * 1e15:.4g} | {found.c_cs * 1e15:.4g} | {found.r_o / 1e3:.4g} | {found.r_b:.4g} |"
        )


def command_predict(arguments):
    kit_root()
    if arguments.netlist or arguments.header:
        if not (arguments.netlist and arguments.header):
            raise InputError("--netlist and --header go together")
        placed, paper = predict.bench(arguments.netlist, arguments.header, arguments.folder)
        if not (math.isfinite(placed.bw_error_pct) and math.isfinite(placed.peaking_error_pct)):
            raise predict.StudyError(
                f"no bandwidth to compare, {placed.predicted.bw_ghz:.4g} GHz from the nodal model and {placed.simulated.bw_ghz:.4g} GHz from ngspice"
            )
        figures = {
            "bw_error_pct": placed.bw_error_pct,
            "peaking_error_pct": placed.peaking_error_pct,
            "bw_nodal_ghz": placed.predicted.bw_ghz,
            "peaking_nodal_db": placed.predicted.peaking_db,
            "gain_nodal_db": placed.predicted.gain_db,
            "bw_paper_error_pct": paper.bw_error_pct,
            "peaking_paper_error_pct": paper.peaking_error_pct,
            "bw_paper_ghz": paper.predicted.bw_ghz,
            "peaking_paper_db": paper.predicted.peaking_db,
            "gain_paper_db": paper.predicted.gain_db,
            "bw_ngspice_ghz": placed.simulated.bw_ghz,
            "peaking_ngspice_db": placed.simulated.peaking_db,
            "gain_ngspice_db": placed.simulated.gain_db,
        }
        for name, value in figures.items():
            if math.isfinite(value):
                print(f"{name} = {value:.6g}")
            else:
                print(f"{name} is not printed, since a response has no -3 dB frequency")
        print(f"poles of the nodal model: {predict.describe_poles(placed.poles)}")
        print(f"poles of equations (2) to (7): {predict.describe_poles(paper.poles)}")
        return

    listed = predict.pending_keys(arguments.pending)
    comparisons = predict.study(arguments.records, arguments.folder)
    text = predict.report(comparisons)
    record.write_text(Path(arguments.folder) / "study.md", text)
    print(text, end="")
    unlisted, stale = predict.judge(comparisons, listed)
    if unlisted:
        raise predict.StudyError(f"{len(unlisted)} misses of the study are not in {arguments.pending}: {', '.join(unlisted)}")
    if stale:
        raise predict.StudyError(f"{arguments.pending} lists {len(stale)} rows of the study that no longer miss: {', '.join(stale)}")


def command_layout(arguments):
    from . import layout

    for cell in chosen(arguments):
        path = layout.build_cell(cell, root=arguments.root)
        print(f"wrote {path}")


def command_extract(arguments):
    from . import extract

    extract.main(arguments.cells, arguments.corner, arguments.extractor, arguments.kpex, arguments.root, arguments.limits)


def command_compare(arguments):
    from . import compare

    text, (unlisted, stale) = compare.compare(arguments.cell, arguments.values, arguments.pex, arguments.limits, arguments.pending)
    print(text, end="")
    if unlisted:
        raise compare.InputError(f"{len(unlisted)} rows hold on one netlist and not on the other without a row in {arguments.pending}: {', '.join(unlisted)}")
    if stale:
        raise compare.InputError(f"{arguments.pending} lists {len(stale)} rows of the comparison that no longer disagree: {', '.join(stale)}")


def command_currents(arguments):
    from . import currents

    kit_root()
    for cell in arguments.cells:
        if cell not in CELLS:
            raise InputError(f"unknown cell '{cell}'; the cells are {', '.join(CELLS)}")
    if len(arguments.cells) > 1 and (arguments.netlist or arguments.gds):
        raise InputError("--netlist and --gds name the views of one cell")
    requests = [(cell, arguments.netlist or f"build/pex/{cell}.spice", arguments.gds or f"build/gds/{cell}.gds") for cell in arguments.cells]
    done = currents.check(requests, arguments.limits, arguments.folder)
    for text, _ in done:
        print(text, end="")
    failed = [f"{cell}: {currents.violation(failing)}" for cell, (_, failing) in zip(arguments.cells, done) if failing]
    if failed:
        raise currents.CheckError("; ".join(failed))


def command_rules(arguments):
    from . import rules

    rules.main(arguments.cells, arguments.gds, arguments.folder)


def command_bench(arguments):
    from . import ladder

    kit_root()
    values, rung = ladder.bench(arguments.deck, arguments.netlist, arguments.header, arguments.folder, arguments.figures)
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"the operating point came from solver rung {rung} of {len(ladder.RUNGS)}")


def command_frontier(arguments):
    from . import frontier

    if arguments.plot:
        frontier.redraw()
    else:
        frontier.main()


def parser():
    top = Parser(prog="cedar-peak", description="Sizing and views of the PCF cascode gain stage on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    size = commands.add_parser("size", help="size the stage and write cells/pcf_stage.json, cells/cdp_stage.json and cells/sizing.md")
    size.add_argument("--source", type=positive("resistance", "ohm"), default=50.0, help="source resistance a side, in ohm (default 50)")
    size.add_argument("--out", default="cells", help="folder of the records and the sizing report (default cells)")
    size.add_argument("--frontier", default="cells/frontier.csv", help="the frontier table that gives the counts (default cells/frontier.csv)")
    size.add_argument("--wiring", default="cells/pcf_stage.wiring.csv", help="the lumped wiring of the last extraction (default cells/pcf_stage.wiring.csv)")
    size.add_argument("--limits", default=str(corners.LIMITS), help="the specification that holds the rows")
    size.add_argument("--folder", default="build/size", help="run folders (default build/size)")
    size.set_defaults(run=command_size)

    lumped = commands.add_parser("wiring", help="write the lumped wiring capacitance of an extracted netlist for the sizing")
    lumped.add_argument("netlist", help="the extracted netlist, such as build/signoff/pcf_stage/netlists/pcf_stage.spice")
    lumped.add_argument("--records", default="cells", help="folder of the records (default cells)")
    lumped.add_argument("--out", default="cells/pcf_stage.wiring.csv", help="the table to write (default cells/pcf_stage.wiring.csv)")
    lumped.set_defaults(run=command_wiring)

    spice = commands.add_parser("netlist", help="write cells/NAME.spice from the sizing records")
    spice.add_argument("cells", nargs="*", help="cells to write (default both)")
    spice.add_argument("--records", default="cells", help="folder of the records (default cells)")
    spice.add_argument("--out", default="cells", help="folder of the schematics (default cells)")
    spice.set_defaults(run=command_netlist)

    characterise = commands.add_parser("devices", help="small-signal values of npn13G2 from ngspice operating points")
    characterise.add_argument("--ic-ma", type=positive("current", "mA"), nargs="+", required=True, help="collector currents of one instance, in mA")
    characterise.add_argument("--vce", type=positive("voltage", "V"), required=True, help="collector-emitter voltage, in V")
    characterise.add_argument("--nx", type=int, default=1, help="emitter count Nx of the instance (default 1)")
    characterise.add_argument("--corner", nargs="+", default=["tt"], help="corners of the specification or pairings such as hbt_wcs-res_bcs")
    characterise.add_argument("--limits", default=str(corners.LIMITS), help="the specification that names the corners")
    characterise.add_argument("--folder", default="build/devices", help="run folders (default build/devices)")
    characterise.set_defaults(run=command_devices)

    compare = commands.add_parser("predict", help="the nodal model and the PCF paper's equations against ngspice")
    compare.add_argument("--records", default="cells", help="folder of the sizing records for the study (default cells)")
    compare.add_argument("--pending", default=str(predict.PENDING), help="the pending list that must name every miss")
    compare.add_argument("--netlist", help="one netlist to compare at one corner, as the model bench does")
    compare.add_argument("--header", help="the model and temperature lines of that corner")
    compare.add_argument("--folder", default="build/predict", help="run folders (default build/predict)")
    compare.set_defaults(run=command_predict)

    draw = commands.add_parser("layout", help="write build/gds/NAME.gds from the record and the schematic")
    draw.add_argument("cells", nargs="*", help="cells to draw (default both)")
    draw.add_argument("--root", default=".", help="project folder (default the current one)")
    draw.set_defaults(run=command_layout)

    pex = commands.add_parser("extract", help="extract build/gds/NAME.gds and run the ac and dc benches on its netlist")
    pex.add_argument("cells", nargs="+", help="cells to extract")
    pex.add_argument("--corner", nargs="+", default=["tt", "slow_hot"], help="corners of the specification (default tt slow_hot)")
    pex.add_argument("--extractor", choices=("auto", "kpex", "estimate"), default="auto", help="klayout-pex, the own estimate, or auto: kpex where installed (default auto)")
    pex.add_argument("--kpex", help="the kpex command (default build/kpex-venv/bin/kpex)")
    pex.add_argument("--limits", help="the specification that names the corners (default signoff/pcf_stage.limits.toml)")
    pex.add_argument("--root", default=".", help="project folder (default the current one)")
    pex.set_defaults(run=command_extract)

    both = commands.add_parser("compare", help="the rows on the sign-off netlist against the design-loop netlist, corner by corner")
    both.add_argument("cell", help="the cell to compare")
    both.add_argument("--values", default="build/signoff/pcf_stage/spec/values.csv", help="the sign-off's figures (default build/signoff/pcf_stage/spec/values.csv)")
    both.add_argument("--pex", default="build/pex", help="the folder of the design-loop tables (default build/pex)")
    both.add_argument("--limits", default=str(corners.LIMITS), help="the specification that holds the rows")
    both.add_argument("--pending", default=str(predict.PENDING), help="the pending list that must name every disagreement")
    both.set_defaults(run=command_compare)

    density = commands.add_parser("currents", help="hold every branch of the layout to the kit's current-density limits")
    density.add_argument("cells", nargs="+", metavar="cell", help="the cells to check, whose runs share one pool")
    density.add_argument("--netlist", help="the extracted netlist of a single cell (default build/pex/CELL.spice)")
    density.add_argument("--gds", help="the layout of a single cell (default build/gds/CELL.gds)")
    density.add_argument("--limits", default=str(corners.LIMITS), help="the specification that names the corners")
    density.add_argument("--folder", default="build/currents", help="run folders and the report (default build/currents)")
    density.set_defaults(run=command_currents)

    drawn = commands.add_parser("rules", help="the project's own LU.b and wide-line spacing rules on build/gds/CELL.gds")
    drawn.add_argument("cells", nargs="+", metavar="cell", help="the cells to check")
    drawn.add_argument("--gds", help="the layout of a single cell (default build/gds/CELL.gds)")
    drawn.add_argument("--folder", default="build/rules", help="the reports (default build/rules)")
    drawn.set_defaults(run=command_rules)

    ladder = commands.add_parser("bench", help="run a bench deck on one corner's netlist, trying the solver ladder's settings in turn")
    ladder.add_argument("deck", help="the bench deck, such as benches/offset.sp")
    ladder.add_argument("--figures", nargs="+", required=True, help="the names of the figures to print")
    ladder.add_argument("--netlist", required=True, help="the cells, as signoff gives them in $SIGNOFF_NETLIST")
    ladder.add_argument("--header", required=True, help="the corner's model, option and temperature lines, $SIGNOFF_HEADER")
    ladder.add_argument("--folder", required=True, help="the folder of the run, $SIGNOFF_DIR")
    ladder.set_defaults(run=command_bench)

    frontier = commands.add_parser("frontier", help="offset sigma against klayout-pex bandwidth and gain over the grid of counts and tail current")
    frontier.add_argument("--plot", action="store_true", help="redraw doc/frontier.svg and the table of doc/frontier.md from cells/frontier.csv without simulating")
    frontier.set_defaults(run=command_frontier)
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        arguments.run(arguments)
    except InputError as error:
        print(f"cedar-peak: {error}", file=sys.stderr)
        return 2
    except (RuntimeError, ValueError) as error:
        print(f"cedar-peak: {str(error).splitlines()[0] if str(error) else type(error).__name__}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
