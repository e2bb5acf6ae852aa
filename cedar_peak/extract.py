import json
import os
import re
import subprocess
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, procedure, spice
from .netlist import PORTS
from .record import CELLS, InputError, write_text
from .spice import SimulationError, kit_root

KPEX = Path("build/kpex-venv/bin/kpex")
KPEX_VERSION = "0.11.1"
EXTRACTORS = ("auto", "kpex", "estimate")
CORNERS = ("tt", "slow_hot")
BENCHES = ("ac", "dc")
FIGURES = {"ac": ("gain_db", "bw_ghz", "peaking_db"), "dc": ("idd_ma",)}
COLUMNS = ("gain_db", "bw_ghz", "peaking_db", "idd_ma")
# KLU alone left the dc run at peak_high of one kpex netlist without an operating point. A later setting is tried only
# where the one before it failed, so a run that converges keeps its figures.
SOLVERS = (".options klu", ".options klu rshunt=1e12", ".options klu gmin=1e-11 gminfactor=2 rshunt=1e12")
ITF = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")

# A guard against a hung extraction only. A run of either cell takes one to two minutes.
KPEX_HANG_SECONDS = 1800

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
LAYERS = {
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134, "Cont": 6, "GatPoly": 5,
}
DRAWING = 0
LABEL = 25
SYMMETRIC = ("rppd",)

# permittivity of free space in F/um
EPSILON_0 = 8.8541878128e-18


class ExtractionError(RuntimeError):
    pass


@dataclass
class Paths:
    root: Path
    cell: str

    @property
    def gds(self):
        return self.root / "build" / "gds" / f"{self.cell}.gds"

    @property
    def schematic(self):
        return self.root / "cells" / f"{self.cell}.spice"

    @property
    def facts(self):
        return self.root / "build" / "layout" / self.cell / "devices.json"

    @property
    def folder(self):
        return self.root / "build" / "pex" / self.cell

    @property
    def netlist(self):
        return self.root / "build" / "pex" / f"{self.cell}.spice"


def choose(extractor, kpex):
    """The extractor that runs: kpex where asked for or installed, the own estimate otherwise."""
    if extractor not in EXTRACTORS:
        raise InputError(f"unknown extractor '{extractor}'; the extractors are {', '.join(EXTRACTORS)}")
    installed = Path(kpex).is_file() and os.access(kpex, os.X_OK)
    if extractor == "kpex" and not installed:
        raise InputError(f"klayout-pex is not installed at {kpex}; tools/install builds it")
    if extractor == "auto":
        return "kpex" if installed else "estimate"
    return extractor


def chosen_corners(names, limits):
    known = corners.signoff_corners(limits)
    for name in names:
        if name not in known:
            raise InputError(f"unknown corner '{name}'; the corners are {', '.join(known)}")
    return [known[name] for name in names]


def joined(text):
    """The physical lines of a SPICE text with each continuation joined to its statement."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def base(node):
    """The net that a piece of a kpex or estimated net belongs to."""
    return re.split(r"\.|__", node, maxsplit=1)[0]


def head(text, cell, where):
    """The ports of the one .SUBCKT statement of the cell."""
    lines = joined(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ExtractionError(f"{where} holds {len(heads)} .SUBCKT lines, not one")
    words = lines[heads[0]].split()
    if len(words) < 2 or words[1] != cell:
        raise ExtractionError(f"{where}: the .SUBCKT line names {words[1] if len(words) > 1 else 'no cell'}, not {cell}")
    if not any(line.lower().startswith(".ends") for line in lines[heads[0] :]):
        raise ExtractionError(f"{where}: the subcircuit {cell} has no .ENDS")
    return words[2:]


def cut(text, cell, inner, where):
    """The kpex netlist with its .SUBCKT statement cut to the cell's seven ports; no other line changes."""
    ports = head(text, cell, where)
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise ExtractionError(f"{where} lacks the ports {', '.join(missing)}")
    unknown = [port for port in ports if port not in PORTS and port not in inner]
    if unknown:
        raise ExtractionError(f"{where} has ports that are no net of the schematic: {', '.join(unknown)}")
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    lines[start:end] = [" ".join([".SUBCKT", cell, *PORTS])]
    return "\n".join(lines) + "\n"


def devices(lines):
    """(name, nodes, model) of each instance line of joined SPICE lines."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word for word in words if "=" not in word]
            found.append((plain[0], plain[1:-1], plain[-1]))
    return found


def schematic_nets(text):
    return {node for _, nodes, _ in devices(joined(text)) for node in nodes}


def accept(problems, lines, schematic_text):
    """Fail on every check problem of kpex but the two that the drawing itself causes.

    Every net is labelled on metal, so kpex takes the inner nets for ports, and the
    dummy npn13G2 beside the pairs have no schematic device. The dummies are counted
    here, and cut() holds each extra port to a net of the schematic."""
    schematic = defaultdict(int)
    for _, _, model in devices(joined(schematic_text)):
        schematic[model] += 1
    for problem in problems:
        if problem.startswith("the netlist has ports without pin in the schematic"):
            continue
        counted = re.fullmatch(r"the schematic has Σ m = (\d+) of class (\S+), the LVS netlist (\d+)", problem)
        if not counted:
            raise ExtractionError(f"kpex: {problem.splitlines()[0]}")
        drawn, model, extracted = int(counted.group(1)), counted.group(2), int(counted.group(3))
        dummies = [name for name, nodes, kind in devices(lines) if kind == model and len({base(node) for node in nodes}) == 1]
        found = sum(1 for _, _, kind in devices(lines) if kind == model)
        if drawn != schematic[model]:
            raise ExtractionError(f"kpex read {drawn} {model} from the schematic, which has {schematic[model]}")
        if found != extracted or extracted - drawn != len(dummies):
            raise ExtractionError(f"kpex: the layout has {extracted} {model} against {drawn} drawn, and {len(dummies)} of its netlist's {found} are dummies on one net")


def run_kpex(paths, kpex):
    """Run klayout-pex on the cell and return its netlist, cut to the seven ports."""
    folder = paths.folder / "kpex"
    folder.mkdir(parents=True, exist_ok=True)
    result, extracted, log = folder / "result.json", folder / "extracted.spice", folder / "kpex.out"
    for stale in (result, extracted):
        stale.unlink(missing_ok=True)
    # The extra ports and the dummies fail the check of kpex, so it only warns here and accept() judges its problems.
    command = [
        str(Path(kpex).resolve()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(paths.gds.resolve()),
        "--schematic", str(paths.schematic.resolve()), "--cell", paths.cell, "--2.5D", "--mode", "RC", "--threads", "1",
        "--check", "n", "--out-dir", str(folder.resolve()), "--out-result", str(result.resolve()), "--out-netlist", str(extracted.resolve()),
    ]
    # matplotlib within kpex writes its cache under HOME, which CI may leave unset.
    environment = dict(os.environ, OMP_NUM_THREADS="1", MPLCONFIGDIR=str((folder / "matplotlib").resolve()))
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=KPEX_HANG_SECONDS)
    except OSError as error:
        raise ExtractionError(f"klayout-pex at {kpex} cannot run: {error.strerror}") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"klayout-pex did not finish {paths.cell} within {KPEX_HANG_SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)

    # result, netlist and check problems
    try:
        report = json.loads(result.read_text())
    except (OSError, ValueError):
        raise ExtractionError(f"klayout-pex wrote no readable result for {paths.cell} (exit {done.returncode}); see {log}") from None
    if report.get("kpex_version") != KPEX_VERSION:
        raise ExtractionError(f"{kpex} is klayout-pex {report.get('kpex_version')}, not {KPEX_VERSION}; run tools/install")
    if done.returncode != 0 or report.get("exit_code") != 0 or report.get("errors"):
        reason = (report.get("errors") or [f"exit {done.returncode}"])[0].splitlines()[0]
        raise ExtractionError(f"klayout-pex failed on {paths.cell}: {reason}")
    try:
        text = extracted.read_text()
    except OSError:
        raise ExtractionError(f"klayout-pex wrote no netlist for {paths.cell}; see {log}") from None
    schematic = paths.schematic.read_text()
    accept(report.get("check_problems") or [], joined(text), schematic)
    netlist = cut(text, paths.cell, schematic_nets(schematic), extracted)
    title = f"* {paths.cell} extracted by klayout-pex {KPEX_VERSION} from {paths.gds} in the 2.5D engine's RC mode, with its ports cut to the seven pins\n"
    return title + netlist


@dataclass(frozen=True)
class Via:
    area_um2: float
    ohm: float


@dataclass
class Itf:
    layers: list = field(default_factory=list)
    vias: dict = field(default_factory=dict)

    def coefficients(self, conductor):
        """Capacitance to the substrate of a conductor, in F/um2 of area and F/um of edge.

        Sakurai and Tamaru's fit for a line over a plane, C/L = eps (1.15 W/H + 2.80 (T/H)^0.222),
        split into its area and edge parts. The dielectrics below the conductor are taken in series."""
        names = [name if kind == "CONDUCTOR" else None for kind, name, _ in self.layers]
        if conductor not in names:
            raise ExtractionError(f"the itf has no conductor {conductor}")
        index = names.index(conductor)
        below = [values for kind, _, values in self.layers[index + 1 :] if kind == "DIELECTRIC"]
        height = sum(values["THICKNESS"] for values in below)
        series = sum(values["THICKNESS"] / values["ER"] for values in below)
        if height <= 0 or series <= 0:
            raise ExtractionError(f"the itf has no dielectric below {conductor}")
        permittivity = EPSILON_0 * height / series
        thickness = self.layers[index][2]["THICKNESS"]
        return 1.15 * permittivity / height, 1.40 * permittivity * (thickness / height) ** 0.222

    def ohm(self, cut, area_um2):
        """The resistance of cuts of one layer in parallel, from the itf's resistance of one cut of its area."""
        via = self.vias.get(cut)
        if via is None:
            raise ExtractionError(f"the itf has no via {cut}")
        return via.ohm * via.area_um2 / area_um2


def read_itf(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read the layer stack {path}: {error.strerror}") from None
    itf = Itf()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].strip()
        if not line or re.fullmatch(r"TECHNOLOGY\s*=\s*\S+", line):
            continue
        match = re.fullmatch(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
        if not match:
            raise ExtractionError(f"{path}:{number}: cannot read '{line}'")
        kind, name, body = match.groups()
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        try:
            if kind == "VIA":
                itf.vias[name] = Via(float(values["AREA"]), float(values["RPV"]))
            elif kind == "DIELECTRIC":
                itf.layers.append((kind, name, {"THICKNESS": float(values["THICKNESS"]), "ER": float(values["ER"])}))
            else:
                itf.layers.append((kind, name, {"THICKNESS": float(values["THICKNESS"])}))
        except (KeyError, ValueError) as error:
            raise ExtractionError(f"{path}:{number}: {kind} {name} has no valid {error}") from None
    return itf


class Drawing:
    """The metal nets of a cell by connectivity and labels, and the device instances on them."""

    def __init__(self, path, cell):
        import klayout.db as db

        self.db = db
        layouts = []
        for _ in range(2):
            layout = db.Layout()
            try:
                layout.read(str(path))
            except RuntimeError as error:
                raise ExtractionError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
            if layout.cell(cell) is None:
                raise ExtractionError(f"{path} has no cell {cell}")
            layouts.append(layout)
        # The regions of the hierarchy read their layout as they go, so the nets come from a second copy, flattened.
        self.hierarchy, self.flat = layouts
        self.dbu = self.hierarchy.dbu

        # device cells and their placements
        top = self.hierarchy.cell(cell)
        index = {name: self.hierarchy.layer(number, DRAWING) for name, number in LAYERS.items()}
        self.instances, self.cells = [], {}
        for instance in top.each_inst():
            if instance.is_regular_array():
                raise ExtractionError(f"{path}: {instance.cell.name} is placed as an array")
            self.instances.append((instance.cell.name, instance.cplx_trans))
            if instance.cell.name not in self.cells:
                self.cells[instance.cell.name] = {name: db.Region(instance.cell.begin_shapes_rec(layer)) for name, layer in index.items()}
        self.own = {name: db.Region(top.shapes(layer)) for name, layer in index.items()}

        # nets by connectivity and labels
        top = self.flat.cell(cell)
        top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, top, []))
        self.metals = {name: self.l2n.make_layer(self.flat.layer(LAYERS[name], DRAWING), name) for name in STACK}
        for position, name in enumerate(STACK):
            self.l2n.connect(self.metals[name])
            if position + 1 < len(STACK):
                self.l2n.connect(self.metals[name], self.metals[STACK[position + 1]])
            if position % 2 == 0:
                labels = self.l2n.make_text_layer(self.flat.layer(LAYERS[name], LABEL), f"{name}.label")
                self.l2n.connect(self.metals[name], labels)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell)
        self.nets = {}
        for net in self.circuit.each_net():
            if not net.name:
                raise ExtractionError(f"{path}: a net of {cell} has no label")
            if "," in net.name:
                raise ExtractionError(f"{path}: the nets {net.name.replace(',', ', ')} of {cell} are shorted")
            self.nets[net.name] = net

    def geometry(self, net):
        """Merged area in um2 and perimeter in um of the net on each metal."""
        found = {}
        for name in STACK[::2]:
            shapes = self.l2n.shapes_of_net(self.nets[net], self.metals[name], True)
            shapes.merge()
            if not shapes.is_empty():
                found[name] = (shapes.area() * self.dbu**2, shapes.perimeter() * self.dbu)
        return found

    def net_at(self, layer, box):
        net = self.l2n.probe_net(self.metals[layer], box.center())
        return net.name if net is not None else None

    def cuts(self, cell, trans, layer, box):
        """Cut area in um2 of each cut layer stacked on one device terminal, by its itf name."""
        db, inside = self.db, self.cells[cell]
        found = defaultdict(float)
        start = reached = STACK.index(layer)

        # down through the device cell to the contacts
        metal = inside[layer].interacting(db.Region(box))
        for lower in range(start - 1, 0, -2):
            cuts = inside[STACK[lower]].interacting(metal)
            if cuts.is_empty():
                break
            found[STACK[lower]] += cuts.area() * self.dbu**2
            metal = inside[STACK[lower - 1]].interacting(cuts)
            reached = lower - 1
        if reached == 0:
            contacts = inside["Cont"].interacting(metal)
            found["Cont"] += contacts.interacting(inside["GatPoly"]).area() * self.dbu**2
            found["ContIntActiv"] += contacts.not_interacting(inside["GatPoly"]).area() * self.dbu**2

        # up through the device cell and the routing, over the terminal
        footprint = db.Region(box).transformed(trans)
        for upper in range(start + 1, len(STACK), 2):
            cuts = (inside[STACK[upper]].transformed(trans) + self.own[STACK[upper]]).interacting(footprint)
            if cuts.is_empty():
                break
            found[STACK[upper]] += cuts.area() * self.dbu**2
        return {name: area for name, area in found.items() if area > 0}


def capacitances(drawing, itf):
    """Capacitance in F of each net to the substrate, from the area and perimeter of its metal."""
    found = {}
    for net in drawing.nets:
        total = 0.0
        for layer, (area, perimeter) in drawing.geometry(net).items():
            per_area, per_edge = itf.coefficients(layer)
            total += per_area * area + per_edge * perimeter
        found[net] = total
    return found


def terminals(drawing, facts, itf):
    """The layout's device instances, each as its model and its terminals' (net, resistance in ohm)."""
    from .layout.generator import PINS

    db = drawing.db
    scale = 1e-3 / drawing.dbu if facts.get("unit") == "nm" else None
    if scale is None:
        raise ExtractionError(f"the device facts give lengths in {facts.get('unit')}, not nm")
    placed = []
    for cell, trans in drawing.instances:
        # substrate taps have no schematic device
        known = facts["cells"].get(cell)
        if known is None or known["model"] not in PINS:
            continue
        found = {}
        for terminal, where in known["terminals"].items():
            box = db.Box(*[round(value * scale) for value in where["box"]])
            net = drawing.net_at(where["layer"], box.transformed(trans))
            if net is None:
                centre = box.transformed(trans).center().to_dtype(drawing.dbu)
                raise ExtractionError(f"no {where['layer']} at the terminal {terminal} of {cell} at ({centre.x:g}, {centre.y:g}) um")
            ohm = sum(itf.ohm(name, area) for name, area in drawing.cuts(cell, trans, where["layer"], box).items())
            found[terminal] = (net, ohm)
        centre = db.Box(*[round(value * scale) for value in known["box"]]).transformed(trans).center().to_dtype(drawing.dbu)
        placed.append((known["model"], found, f"{cell} at ({centre.x:g}, {centre.y:g}) um"))
    return placed


def key(model, nets):
    return (model, tuple(sorted(nets)) if model in SYMMETRIC else tuple(nets))


def match(schematic, placed):
    """Pair each schematic device with a drawn instance on the same nets; dummies on one net alone are left over."""
    from .layout.generator import BODY, PINS

    waiting = defaultdict(list)
    for model, found, where in placed:
        pins = [pin for pin in PINS[model] if pin != BODY.get(model)]
        if set(found) != set(pins):
            raise ExtractionError(f"{where} has the terminals {', '.join(found)}, and {model} has {', '.join(pins)}")
        waiting[key(model, [found[pin][0] for pin in pins])].append(found)
    pairs = {}
    for device in schematic:
        pins = [pin for pin in PINS[device.model] if pin != BODY.get(device.model)]
        nets = [device.nets[pin] for pin in pins]
        candidates = waiting.get(key(device.model, nets))
        if not candidates:
            raise ExtractionError(f"the layout has no {device.model} on {' '.join(nets)} for {device.name}")
        found = candidates.pop(0)
        free = dict(found)
        chosen = {}
        for pin, net in zip(pins, nets):
            pick = pin if pin in free and free[pin][0] == net else next(name for name, (other, _) in free.items() if other == net)
            chosen[pin] = free.pop(pick)[1]
        pairs[device.name] = chosen
    for (model, nets), left in waiting.items():
        if left and len(set(nets)) != 1:
            raise ExtractionError(f"the layout has {len(left)} {model} on {' '.join(nets)} that the schematic lacks")
    return pairs


# What the estimate leaves out. It has no coupling between nets, so the Miller and
# cross-coupled wiring capacitances are missing, and it takes every shape as if it
# faced the substrate alone, so lower metals and the capacitor plates shield nothing.
# It has no wire resistance, only the cuts stacked on each device terminal, and the
# MIM vias and emitter windows count for nothing, as the itf gives no figures for them.
# Devices keep the schematic's models and parameters, so the drawn diffusion areas
# and the dummy npn13G2 are not in it. The fit of Sakurai and Tamaru holds where
# thickness and width lie between 0.3 and 30 times the height. Metal2 to Metal5 are
# thinner than that, so their edge figures are extrapolated.
def estimate(paths):
    """The schematic with a grounded capacitor a net and a resistor at each device terminal, from the drawn metal."""
    from .layout.generator import PINS, read_netlist

    itf = read_itf(kit_root() / "ihp-sg13g2" / ITF)
    try:
        facts = json.loads(paths.facts.read_text())
    except OSError:
        raise InputError(f"{paths.facts} is missing; cedar-peak layout {paths.cell} writes it with the GDS") from None
    except ValueError:
        raise ExtractionError(f"{paths.facts} is not JSON") from None
    drawing = Drawing(paths.gds, paths.cell)
    schematic = read_netlist(paths.schematic)
    wanted = {net for device in schematic for net in device.nets.values()}
    if set(drawing.nets) != wanted:
        strays = sorted(set(drawing.nets) ^ wanted)
        raise ExtractionError(f"the nets of {paths.gds} and {paths.schematic} differ in {', '.join(strays)}")
    pairs = match(schematic, terminals(drawing, facts, itf))
    capacitance = capacitances(drawing, itf)

    # schematic lines with their terminals on the cut resistors
    by_name = {device.name: device for device in schematic}
    body, resistors = [], []
    for line in joined(paths.schematic.read_text()):
        words = line.split()
        if words and words[0] in by_name:
            device = by_name[words[0]]
            for position, pin in enumerate(PINS[device.model], 1):
                ohm = pairs[device.name].get(pin, 0.0)
                if ohm > 0:
                    node = f"{device.nets[pin]}__{device.name}_{pin}"
                    resistors.append(f"R{device.name}_{pin} {node} {device.nets[pin]} {ohm:.6g}")
                    words[position] = node
            line = " ".join(words)
        elif words and words[0].lower().startswith(".ends"):
            body += ["", "* terminal cuts", *resistors, "", "* wiring to the substrate"]
            body += [f"C{net} {net} vee {capacitance[net]:.6g}" for net in sorted(capacitance) if net != "vee"]
        body.append(line)
    start = next(index for index, line in enumerate(body) if line.lower().startswith(".subckt"))
    title = f"* {paths.cell}, own estimate of cedar-peak extract from {paths.gds} with grounded wiring capacitance and terminal cuts, not an extraction\n"
    return title + "\n".join(body[start:]) + "\n"


def deck(paths, bench, corner, netlist, extractor, solver=SOLVERS[0]):
    lines = procedure.bench_body(f"{bench}.sp", None, paths.cell, paths.root / "benches").splitlines()
    title = f"* {bench} of {paths.cell} on the {extractor} netlist at {corner.name}"
    # A kpex netlist holds some 20,000 elements a stage. KLU solves it in seconds, where Sparse 1.3 takes minutes.
    return "\n".join([title, solver, corners.header(corner).rstrip("\n"), f".include {Path(netlist).resolve()}", *lines]) + "\n"


def settle(decks, folder):
    """Run the decks of one bench in turn until one ends clean, and return the solver setting of that one."""
    reasons = []
    for solver, text in zip(SOLVERS, decks):
        try:
            spice.run(text, folder)
            return solver
        except spice.SimulationError as error:
            reasons.append(str(error).splitlines()[0])
    raise spice.SimulationError(f"no solver setting ran {folder} clean; the first said {reasons[0]}")


def row(folder):
    """The figures of one corner, read from the logs of its ac and dc runs."""
    values = {}
    for bench, names in FIGURES.items():
        log = Path(folder) / bench / "run.out"
        try:
            text = log.read_text()
        except OSError:
            raise SimulationError(f"{log} cannot be read") from None
        values |= spice.parse(text, names, log)
    return values


def table(cell, extractor, rows, solvers=()):
    lines = [f"# {cell}, {extractor} netlist", "", "| corner | extractor | " + " | ".join(COLUMNS) + " |", "|---" * (len(COLUMNS) + 2) + "|"]
    for corner, values in rows:
        lines.append(f"| {corner} | {extractor} | " + " | ".join(f"{values[name]:.4g}" for name in COLUMNS) + " |")
    later = [f"the {bench} run at {corner} with '{solver}'" for corner, bench, solver in solvers if solver != SOLVERS[0]]
    if later:
        lines += ["", f"Every run used '{SOLVERS[0]}' but {', '.join(later)}, where the settings before it failed."]
    return "\n".join(lines) + "\n"


def prepare(cells, corner_names, extractor, kpex, root, limits):
    """Everything that can be checked before a run, so that bad input costs no output."""
    root = Path(root)
    picked = chosen_corners(corner_names, limits if limits else root / corners.LIMITS)
    kpex = Path(kpex) if kpex else root / KPEX
    kit_root()
    jobs = []
    for cell in cells:
        if cell not in CELLS:
            raise InputError(f"unknown cell '{cell}'; the cells are {', '.join(CELLS)}")
        paths = Paths(root, cell)
        if not paths.schematic.is_file():
            raise InputError(f"the schematic {paths.schematic} is missing")
        if not paths.gds.is_file():
            raise InputError(f"the layout {paths.gds} is missing; cedar-peak layout {cell} draws it")
        jobs.append((paths, choose(extractor, kpex)))
    return picked, jobs, kpex


def netlist_text(paths, extractor, kpex):
    """One cell's extracted netlist and the seconds it took."""
    start = time.monotonic()
    text = run_kpex(paths, kpex) if extractor == "kpex" else estimate(paths)
    return text, time.monotonic() - start


def main(cells, corner_names, extractor, kpex, root, limits):
    """Extract every cell at once, since klayout-pex takes one core a cell, then run the benches of every cell and
    corner in one pool, and write each cell's netlist and table together."""
    picked, jobs, kpex = prepare(cells, corner_names, extractor, kpex, root, limits)
    extracted = spice.spread(netlist_text, [(paths, chosen, kpex) for paths, chosen in jobs])

    start = time.monotonic()
    runs = []
    for (paths, chosen), (text, _) in zip(jobs, extracted):
        candidate = paths.folder / "netlist.spice"
        write_text(candidate, text)
        runs += [([deck(paths, bench, corner, candidate, chosen, solver) for solver in SOLVERS], paths.folder / corner.name / bench)
                 for corner in picked for bench in BENCHES]
    used = dict(zip((folder for _, folder in runs), spice.spread(settle, runs)))
    benches_s = time.monotonic() - start

    for (paths, chosen), (text, extraction_s) in zip(jobs, extracted):
        rows = [(corner.name, row(paths.folder / corner.name)) for corner in picked]
        solvers = [(corner.name, bench, used[paths.folder / corner.name / bench]) for corner in picked for bench in BENCHES]
        report = table(paths.cell, chosen, rows, solvers)
        write_text(paths.netlist, text)
        write_text(paths.folder / "table.md", report)
        print(report, end="")
        print(f"{paths.cell} took {extraction_s:.0f} s to extract with {chosen}, and wrote {paths.netlist} and {paths.folder / 'table.md'}")
    print(f"the benches of {len(jobs)} {'cell' if len(jobs) == 1 else 'cells'} at {len(picked)} corners took {benches_s:.0f} s")
