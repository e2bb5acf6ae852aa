import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .generator import LayoutError, build, spec

KLAYOUT_TIMEOUT_S = 600


def kit_klayout():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not folder.is_dir():
        raise LayoutError(f"the kit's KLayout folder {folder} is missing")
    return folder


def device_cells(netlist, folder):
    """Run the PCell step in KLayout for the netlist's devices; returns the GDS and JSON it wrote."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise LayoutError("klayout is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "devices.spec.json"
    partial = folder / "devices.spec.json.partial"
    partial.write_text(json.dumps(spec(netlist), indent=1))
    os.replace(partial, listing)
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        gds = Path(scratch) / "devices.gds"
        script = Path(__file__).with_name("pcells.py")
        command = [klayout, "-zz", "-r", str(script), "-rd", f"spec={listing}", "-rd", f"out={gds}"]
        # The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder, so each
        # run gets a temporary folder of its own; two layouts drawn at once broke each other's library otherwise.
        environment = dict(os.environ, KLAYOUT_PATH=str(kit_klayout()), TMPDIR=str(Path(scratch).resolve()))
        try:
            run = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=KLAYOUT_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise LayoutError(f"klayout did not finish the PCells within {KLAYOUT_TIMEOUT_S} s") from error
        problem = [line for line in (run.stderr + run.stdout).splitlines() if "pcells:" in line or "ERROR" in line]
        if run.returncode or not gds.exists() or not gds.with_suffix(".json").exists():
            raise LayoutError(f"klayout failed on the PCells (exit {run.returncode}): {(problem or ['no output'])[0].strip()}")
        for made in (gds, gds.with_suffix(".json")):
            os.replace(made, folder / made.name)
    return folder / "devices.gds", folder / "devices.json"


def build_cell(cell, root="."):
    """Draw build/gds/CELL.gds from cells/CELL.json and cells/CELL.spice."""
    root = Path(root)
    record, netlist = root / "cells" / f"{cell}.json", root / "cells" / f"{cell}.spice"
    for path in (record, netlist):
        if not path.is_file():
            raise LayoutError(f"{path} is missing")
    gds, facts = device_cells(netlist, root / "build" / "layout" / cell)
    out = root / "build" / "gds" / f"{cell}.gds"
    build(record, netlist, gds, facts, out)
    return out
