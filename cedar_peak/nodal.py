import math
from dataclasses import dataclass, field, fields

import numpy
import scipy.linalg

from . import model
from .record import InputError

GROUND = "0"

# what the model reads of each instance, by ngspice's names
OPERATING = ("gm", "go", "gpi", "gmu", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
CARD = ("re", "rbx", "rcx", "rci", "rbp", "rs", "cbeo", "cbco", "tnom")
EXPONENTS = {"re": "xre", "rbx": "xrbx", "rcx": "xrcx", "rci": "xrci", "rbp": "xrbp", "rs": "xrs"}
KELVIN = 273.15

# A pole with a zero this close to it, relative to its size, is a doublet of a branch that hardly reaches the output,
# such as a substrate network's, and is left out of the printout. A pole in the right half plane is always printed.
DOUBLET = 0.01


@dataclass(frozen=True)
class Transistor:
    """One npn13G2 instance as the nodal model places it.

    gm and go are the derivatives of the transfer current by V(bi, ei) and V(bi, ci), so go is negative under the
    Early effect. The resistances are the card's at the junction's own temperature, and rsub and csub belong to the
    kit's subcircuit, between the VBIC substrate node and the bulk pin.
    """

    gm: float
    go: float
    gpi: float
    gmu: float
    gx: float
    cbe: float
    cbex: float
    cbc: float
    cbcx: float
    cbep: float
    cbcp: float
    re: float
    rbx: float
    rcx: float
    rci: float
    rbp: float
    rs: float
    cbeo: float
    cbco: float
    rsub: float
    csub: float

    def __post_init__(self):
        for entry in fields(self):
            value = getattr(self, entry.name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise InputError(f"the npn13G2 value {entry.name} is {value!r}, not a finite number")
        for name in ("gm", "gx", "gpi", "re", "rbx", "rcx", "rci", "rbp", "rs", "rsub"):
            if getattr(self, name) <= 0:
                raise InputError(f"the npn13G2 value {name} must be greater than zero, not {getattr(self, name):.4g}")
        for name in ("gmu", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "cbeo", "cbco", "csub"):
            if getattr(self, name) < 0:
                raise InputError(f"the npn13G2 value {name} must not be negative, not {getattr(self, name):.4g}")


def transistor(operating, card, kelvin, rsub, csub):
    """A Transistor from the printed operating point and card of one instance at its junction temperature.

    ngspice evaluates the card's resistances at the junction's temperature, which self-heating lifts above the
    corner's, so the thermal node's rise belongs in kelvin.
    """
    missing = [name for name in OPERATING if name not in operating] + [name for name in (*CARD, *EXPONENTS.values()) if name not in card]
    if missing:
        raise InputError(f"the npn13G2 values lack {', '.join(missing)}")
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise InputError(f"the junction temperature must be above 0 K, not {kelvin!r}")
    ratio = kelvin / (card["tnom"] + KELVIN)
    resistances = {name: card[name] * ratio ** card[exponent] for name, exponent in EXPONENTS.items()}
    values = {name: operating[name] for name in OPERATING} | resistances
    return Transistor(**values, cbeo=card["cbeo"], cbco=card["cbco"], rsub=rsub, csub=csub)


def mean(transistors):
    """The instance whose every value is the mean of the given instances'."""
    transistors = list(transistors)
    if not transistors:
        raise InputError("a group of no npn13G2 has no mean")
    return Transistor(**{entry.name: sum(getattr(one, entry.name) for one in transistors) / len(transistors) for entry in fields(Transistor)})


@dataclass(frozen=True)
class Pi:
    """An rppd, or a string of them, as its resistance with its own capacitance to the substrate at each end."""

    ohm: float
    near_farad: float
    far_farad: float

    def __post_init__(self):
        if not (math.isfinite(self.ohm) and self.ohm > 0):
            raise InputError(f"a resistor of the model needs a resistance above zero, not {self.ohm!r}")
        if not all(math.isfinite(value) and value >= 0 for value in (self.near_farad, self.far_farad)):
            raise InputError(f"a resistor of the model needs end capacitances of zero or more, not {self.near_farad!r} and {self.far_farad!r}")


def finite(first, second):
    """The finite generalised eigenvalues of (first, second) in rad/s, with second taken in units of UNIT_RAD."""
    alpha, beta = scipy.linalg.eigvals(first, second * model.UNIT_RAD, homogeneous_eigvals=True)
    kept = numpy.abs(beta) > 1e-9 * numpy.abs(alpha)
    return sorted((complex(value) * model.UNIT_RAD for value in alpha[kept] / beta[kept]), key=abs)


@dataclass
class Network:
    """A linear circuit as conductance and capacitance matrices over named nodes, with node 0 as ground."""

    nodes: list = field(default_factory=list)
    elements: list = field(default_factory=list)

    def index(self, node):
        if node == GROUND:
            return None
        if node not in self.nodes:
            self.nodes.append(node)
        return self.nodes.index(node)

    def conductance(self, first, second, siemens):
        self.elements.append(("g", (first, second), siemens))

    def resistor(self, first, second, ohm):
        if not (math.isfinite(ohm) and ohm > 0):
            raise InputError(f"the resistor between {first} and {second} must be greater than zero ohm, not {ohm!r}")
        self.conductance(first, second, 1 / ohm)

    def capacitor(self, first, second, farad):
        if farad:
            self.elements.append(("c", (first, second), farad))

    def transconductance(self, source, sink, plus, minus, siemens):
        """A current of siemens times V(plus, minus) that leaves node source and enters node sink, as SPICE's G."""
        self.elements.append(("vccs", (source, sink, plus, minus), siemens))

    def matrices(self):
        for _, nodes, _ in self.elements:
            for node in nodes:
                self.index(node)
        size = len(self.nodes)
        conductance, capacitance = numpy.zeros((size, size)), numpy.zeros((size, size))
        for kind, nodes, value in self.elements:
            if not math.isfinite(value):
                raise InputError(f"the model's element between {' and '.join(nodes)} has the value {value!r}")
            indices = [self.index(node) for node in nodes]
            if kind == "vccs":
                rows, columns = indices[:2], indices[2:]
            else:
                rows = columns = indices
            matrix = capacitance if kind == "c" else conductance
            for row, row_sign in zip(rows, (1, -1)):
                for column, column_sign in zip(columns, (1, -1)):
                    if row is not None and column is not None:
                        matrix[row, column] += row_sign * column_sign * value
        return conductance, capacitance

    def reduced(self, drive):
        """The matrices with the node that an ideal source drives taken out, and that node's columns."""
        conductance, capacitance = self.matrices()
        if drive not in self.nodes:
            raise InputError(f"the model has no node {drive} to drive")
        driven = self.nodes.index(drive)
        keep = [index for index in range(len(self.nodes)) if index != driven]
        inner = numpy.ix_(keep, keep)
        column = numpy.ix_(keep, [driven])
        return conductance[inner], capacitance[inner], conductance[column][:, 0], capacitance[column][:, 0], keep

    def transfer(self, drive, probe, hertz):
        """V(probe) over the voltage of an ideal source at node drive, at each frequency."""
        conductance, capacitance, drive_g, drive_c, keep = self.reduced(drive)
        if probe not in self.nodes:
            raise InputError(f"the model has no node {probe} to read")
        row = keep.index(self.nodes.index(probe))
        found = []
        for value in numpy.asarray(hertz, dtype=float):
            omega = 2j * math.pi * value
            found.append(numpy.linalg.solve(conductance + omega * capacitance, -(drive_g + omega * drive_c))[row])
        return numpy.array(found)

    def poles(self, drive):
        """The finite generalised eigenvalues of (-G, C) in rad/s, with the driven node held by its source."""
        conductance, capacitance, _, _, _ = self.reduced(drive)
        return finite(-conductance, capacitance)

    def zeros(self, drive, probe):
        """The finite zeros of V(probe) over the source at node drive in rad/s, from the pencil of the bordered system."""
        conductance, capacitance, drive_g, drive_c, keep = self.reduced(drive)
        if probe not in self.nodes:
            raise InputError(f"the model has no node {probe} to read")
        size = len(keep)
        constant, slope = numpy.zeros((size + 1, size + 1)), numpy.zeros((size + 1, size + 1))
        constant[:size, :size], constant[:size, size] = conductance, drive_g
        constant[size, keep.index(self.nodes.index(probe))] = 1
        slope[:size, :size], slope[:size, size] = capacitance, drive_c
        return finite(-constant, slope)

    def spice(self):
        """The elements as linear ngspice lines."""
        lines = []
        for number, (kind, nodes, value) in enumerate(self.elements):
            if kind == "g":
                lines.append(f"g{number} {nodes[0]} {nodes[1]} {nodes[0]} {nodes[1]} {value:.12g}")
            elif kind == "c":
                lines.append(f"c{number} {nodes[0]} {nodes[1]} {value:.12g}")
            else:
                lines.append(f"g{number} {' '.join(nodes)} {value:.12g}")
        return lines


def place(network, name, collector, base, emitter, device, count=1):
    """count instances of one npn13G2 in parallel between the three nodes, with their substrate on ground."""
    inner = {part: f"{name}.{part}" for part in ("cx", "ci", "bx", "bi", "ei", "bp", "si", "s")}

    def resistor(first, second, ohm):
        network.conductance(first, second, count / ohm)

    def capacitor(first, second, farad):
        network.capacitor(first, second, count * farad)

    resistor(collector, inner["cx"], device.rcx)
    resistor(inner["cx"], inner["ci"], device.rci)
    resistor(base, inner["bx"], device.rbx)
    network.conductance(inner["bx"], inner["bi"], count * device.gx)
    resistor(emitter, inner["ei"], device.re)
    resistor(inner["bp"], inner["cx"], device.rbp)
    resistor(inner["s"], inner["si"], device.rs)
    resistor(inner["s"], GROUND, device.rsub)
    capacitor(inner["s"], GROUND, device.csub)
    network.conductance(inner["bi"], inner["ei"], count * device.gpi)
    capacitor(inner["bi"], inner["ei"], device.cbe)
    capacitor(inner["bx"], inner["ei"], device.cbex)
    network.conductance(inner["bi"], inner["ci"], count * device.gmu)
    capacitor(inner["bi"], inner["ci"], device.cbc)
    capacitor(inner["bi"], inner["cx"], device.cbcx)
    capacitor(inner["bx"], inner["bp"], device.cbep)
    capacitor(inner["si"], inner["bp"], device.cbcp)
    network.transconductance(inner["ci"], inner["ei"], inner["bi"], inner["ei"], count * device.gm)
    network.transconductance(inner["ci"], inner["ei"], inner["bi"], inner["ci"], count * device.go)
    capacitor(base, emitter, device.cbeo)
    capacitor(base, collector, device.cbco)


@dataclass(frozen=True)
class Wiring:
    """Extracted wiring on the pieces of the half circuit's nets, each piece a (role, piece) pair.

    The piece is empty for a net's main node, where the npn13G2 terminals sit. A capacitor whose second end is None
    goes to ground.
    """

    resistors: tuple = ()
    capacitors: tuple = ()


@dataclass(frozen=True)
class Branch:
    """An rppd string as its pi, from a piece of a net of the half circuit to another piece, or to a node of its own
    where far is None."""

    pi: Pi
    near: tuple
    far: tuple = None


@dataclass(frozen=True)
class Stage:
    """The half circuit of the stage as the nodal model places it.

    groups maps q1, q2, q3 and, where the cell has them, qk (the offset loop's correction pair) and qs (the follower
    sink's cascode) to the mean instance, the count in one half and the pieces of its collector, base and emitter,
    None for an ac ground. rc is the load resistor from its piece on c2 to vcc, whose resistance rc_ohm comes from
    the operating point, wire and common supply included. lumped_load, where given, stands for the load stage as
    its resistance and capacitance to ground, as equations (2) to (7) take it, and the error split uses it.
    """

    source_ohm: float
    load_farad: float
    groups: dict
    rc_ohm: float
    rc: Branch
    feedback_farad: float
    feedback_at: tuple
    sink: Branch
    strings: tuple
    wiring: Wiring
    lumped_load: Pi = None


# the pieces of each group's collector, base and emitter in a schematic, where every net is its main node
TERMINALS = {
    "q1": (("c1", ""), ("in", ""), None),
    "q2": (("c2", ""), None, ("c1", "")),
    "q3": (None, ("c2", ""), ("out", "")),
    "qk": (("c1", ""), None, None),
    "qs": (("sink", ""), None, None),
}


def half(network, stage, tag, start, end):
    """One half of one stage from its input node start to its output node end, the other nodes named after tag."""
    main = {"in": start, "out": end}

    def node(where):
        if where is None:
            return GROUND
        role, part = where
        if not part:
            return main.get(role, f"{tag}.{role}")
        return f"{tag}.{role}.{part}"

    groups = stage.groups
    for name in ("q1", "q2", "q3"):
        if name not in groups:
            raise InputError(f"the nodal model needs {name.upper()}")
    for name, (device, count, terminals) in groups.items():
        if name not in TERMINALS:
            raise InputError(f"the nodal model has no place for a group {name}")
        place(network, f"{tag}.{name}", *(node(where) for where in terminals), device, count)

    network.resistor(node(stage.rc.near), GROUND, stage.rc_ohm)
    network.capacitor(node(stage.rc.near), GROUND, stage.rc.pi.near_farad)
    network.capacitor(node(stage.feedback_at[0]), node(stage.feedback_at[1]), stage.feedback_farad)
    branches = ([stage.sink] if stage.sink is not None else []) + list(stage.strings)
    for index, branch in enumerate(branches):
        far = node(branch.far) if branch.far is not None else f"{tag}.string{index}"
        network.resistor(node(branch.near), far, branch.pi.ohm)
        network.capacitor(node(branch.near), GROUND, branch.pi.near_farad)
        network.capacitor(far, GROUND, branch.pi.far_farad)

    for first, second, ohm in stage.wiring.resistors:
        network.resistor(node(first), node(second), ohm)
    for first, second, farad in stage.wiring.capacitors:
        network.capacitor(node(first), node(second), farad)


def build(stage):
    """The stage under test and its identical-stage load, driven through the source resistance."""
    if not (math.isfinite(stage.source_ohm) and stage.source_ohm > 0):
        raise InputError(f"the source resistance must be greater than zero, not {stage.source_ohm!r}")
    network = Network()
    network.resistor("source", "in", stage.source_ohm)
    half(network, stage, "dut", "in", "out")
    if stage.lumped_load is not None:
        network.resistor("out", GROUND, stage.lumped_load.ohm)
        network.capacitor("out", GROUND, stage.lumped_load.near_farad)
        return network
    half(network, stage, "load", "out", "load.out")
    network.capacitor("load.out", GROUND, stage.load_farad)
    return network


@dataclass(frozen=True)
class Prediction:
    response: model.Response
    poles: list
    zeros: list


def predict(stage):
    """Gain, -3 dB frequency and peaking of the nodal model on the ac bench's grid, with its poles and zeros."""
    network = build(stage)
    hertz = model.frequencies()
    gain = 20 * numpy.log10(numpy.abs(network.transfer("source", "out", hertz)))
    return Prediction(model.figures(hertz, gain), network.poles("source"), network.zeros("source", "out"))


def shown(prediction):
    """The poles worth printing: every unstable one, and those under the top of the sweep that no zero cancels."""
    top = 2 * math.pi * model.STOP_HZ
    zeros, kept = list(prediction.zeros), []
    for pole in prediction.poles:
        match = next((zero for zero in zeros if abs(zero - pole) <= DOUBLET * abs(pole)), None)
        if match is not None:
            zeros.remove(match)
        if pole.real >= 0 or (match is None and abs(pole) <= top):
            kept.append(pole)
    return kept
