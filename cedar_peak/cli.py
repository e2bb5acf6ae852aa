import argparse
import os
import sys
from pathlib import Path

from . import netlist, record, sizing
from .record import CELLS, InputError


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    if not Path(root, "ihp-sg13g2").is_dir():
        raise InputError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
    return Path(root)


def positive_ohm(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--source takes a resistance in ohm, not '{text}'") from None
    if not value > 0 or value == float("inf"):
        raise argparse.ArgumentTypeError(f"--source must be greater than zero ohm, not {text}")
    return value


def chosen(arguments):
    for cell in arguments.cells:
        if cell not in CELLS:
            raise InputError(f"unknown cell '{cell}'; the cells are {', '.join(CELLS)}")
    return arguments.cells or CELLS


def command_size(arguments):
    kit_root()
    outputs = {}
    for cell in CELLS:
        outputs[Path(arguments.out, f"{cell}.json")] = record.dump(sizing.size(arguments.source, cell))
    for path, text in outputs.items():
        record.write_text(path, text)
        print(f"wrote {path}")


def command_netlist(arguments):
    outputs = {}
    for cell in chosen(arguments):
        sized = record.load(Path(arguments.records, f"{cell}.json"))
        outputs[Path(arguments.out, f"{cell}.spice")] = netlist.render(sized, "cedar-peak netlist")
    for path, text in outputs.items():
        record.write_text(path, text)
        print(f"wrote {path}")


def command_layout(arguments):
    from . import layout

    for cell in chosen(arguments):
        path = layout.build_cell(cell, root=arguments.root)
        print(f"wrote {path}")


def parser():
    top = Parser(prog="cedar-peak", description="Sizing and views of the PCF cascode gain stage on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    size = commands.add_parser("size", help="write the sizing records cells/pcf_stage.json and cells/cdp_stage.json")
    size.add_argument("--source", type=positive_ohm, default=50.0, help="source resistance a side, in ohm (default 50)")
    size.add_argument("--out", default="cells", help="folder of the records (default cells)")
    size.set_defaults(run=command_size)

    spice = commands.add_parser("netlist", help="write cells/NAME.spice from the sizing records")
    spice.add_argument("cells", nargs="*", help="cells to write (default both)")
    spice.add_argument("--records", default="cells", help="folder of the records (default cells)")
    spice.add_argument("--out", default="cells", help="folder of the schematics (default cells)")
    spice.set_defaults(run=command_netlist)

    draw = commands.add_parser("layout", help="write build/gds/NAME.gds from the record and the schematic")
    draw.add_argument("cells", nargs="*", help="cells to draw (default both)")
    draw.add_argument("--root", default=".", help="project folder (default the current one)")
    draw.set_defaults(run=command_layout)
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        arguments.run(arguments)
    except InputError as error:
        print(f"cedar-peak: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"cedar-peak: {str(error).splitlines()[0] if str(error) else type(error).__name__}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
