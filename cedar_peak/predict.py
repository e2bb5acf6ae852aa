import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, devices, model, netlist, nodal, record
from .record import InputError
from .spice import SimulationError, number, run, spread

BENCH = Path("benches/ac.sp")
PENDING = Path("signoff/pending")
LIMIT_PCT = 20.0
PEAKING_FLOOR_DB = 1.0
CELL = "pcf_stage"
PLAIN = "cdp_stage"

HALVES = ({"in": "inp", "c1": "c1p", "c2": "c2p", "out": "outn"}, {"in": "inn", "c1": "c1n", "c2": "c2n", "out": "outp"})
GROUPS = {"q1": ("c1", "in", "tail"), "q2": ("c2", "vcas", "c1"), "q3": ("vcc", "c2", "out"), "qk": ("c1", "fo", "ce")}
# The nodal model also places the follower sink's cascode, behind its series rppd on the output.
NODAL_GROUPS = GROUPS | {"qs": ("sink", "vb", "sinkd")}
# A stage without the offset loop has no correction pair, and a netlist without a follower sink of its own no cascode qs.
OPTIONAL = ("qk", "qs")
LOOP_NETS = ({"fo": "fop"}, {"fo": "fon"})
SINK_NETS = ({"sink": "sinkp", "sinkd": "sinkdp"}, {"sink": "sinkn", "sinkd": "sinkdn"})
# The nodal model places the wiring of the follower sink's node too, which swings with the output.
NODAL_HALVES = tuple(nets | {"sink": sink["sink"]} for nets, sink in zip(HALVES, SINK_NETS))
VARIANTS = ("C", "2C", "0")
MODELS = ("nodal", "paper")
MODEL_NAMES = {"nodal": "nodal model", "paper": "equations (2) to (7)"}


class StudyError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    parameters: dict


@dataclass
class Cell:
    name: str
    ports: list
    instances: list
    wiring: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


@dataclass
class Comparison:
    model: str
    where: str
    variant: str
    simulated: model.Response
    predicted: model.Response
    poles: list

    @property
    def bw_error_pct(self):
        return abs(self.predicted.bw_ghz - self.simulated.bw_ghz) / self.simulated.bw_ghz * 100

    @property
    def peaking_error_pct(self):
        return abs(self.predicted.peaking_db - self.simulated.peaking_db) / max(self.simulated.peaking_db, PEAKING_FLOOR_DB) * 100

    @property
    def key(self):
        return f"miss:predict:{self.model}:{self.where}:{self.variant}"

    def misses(self):
        """True past either limit, and also where a response has no -3 dB frequency to compare."""
        errors = (self.bw_error_pct, self.peaking_error_pct)
        return not all(math.isfinite(error) and error <= LIMIT_PCT for error in errors)


def base(net):
    """The net that a piece of an extracted net belongs to."""
    return net.split("__")[0]


def piece(net, halves=NODAL_HALVES, half=0):
    """(role, piece) of a net of the half, with the piece empty for the net's main node, or None for any other net."""
    found = {name: role for role, name in halves[half].items()}.get(base(net))
    if found is None:
        return None
    return found, net[len(base(net)) + 2 :] if "__" in net else ""


def nodal_wiring(cell):
    """The wiring of the first half's nets on their pieces, for the nodal model.

    A capacitor to a net of the other half sees the sum of the two half-circuit voltages. With its mirror image,
    which this half does not hold, it puts twice its value to ground at its own end and half its value negatively
    between that end and the main node of the other end's net, so each one counts so here.
    """
    resistors = []
    for first, second, ohm in cell.resistors:
        ends = [piece(net) for net in (first, second)]
        if ends[0] is not None and ends[1] is not None:
            if ends[0][0] != ends[1][0]:
                raise InputError(f"{cell.name}: a wire resistor joins {first} to {second}, two nets of the half circuit")
            resistors.append((ends[0], ends[1], ohm))
    capacitors = []
    for first, second, farad in cell.wiring:
        own = [piece(net) for net in (first, second)]
        other = [piece(net, half=1) for net in (first, second)]
        if own[0] is not None and own[1] is not None:
            capacitors.append((own[0], own[1], farad))
            continue
        for index in (0, 1):
            if own[index] is None:
                continue
            mirror = other[1 - index]
            if mirror is None:
                capacitors.append((own[index], None, farad))
            else:
                capacitors += [(own[index], None, 2 * farad), (own[index], (mirror[0], ""), -farad / 2)]
    return nodal.Wiring(tuple(resistors), tuple(capacitors))


def read_cell(text, name):
    """The instances, wiring capacitors and wire resistors of one subcircuit of a schematic or an extracted netlist."""
    lines = netlist.statements(text)
    start = next((index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise InputError(f"the netlist holds no subcircuit {name}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise InputError(f"the subcircuit {name} has no .ends")
    cell = Cell(name, lines[start].split()[2:], [])
    for line in lines[start + 1 : end]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise InputError(f"{name}: instance line '{line}' has no nets and model")
            parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
            cell.instances.append(Instance(words[0].lower(), [net.lower() for net in plain[:-1]], plain[-1].lower(), parameters))
        elif kind == "c" and len(words) >= 4:
            cell.wiring.append((words[1].lower(), words[2].lower(), number(words[3])))
        elif kind == "r" and len(words) >= 4:
            cell.resistors.append((words[1].lower(), words[2].lower(), number(words[3])))
        else:
            raise InputError(f"{name}: cannot read the line '{line}'")
    return cell


def group(cell, name):
    """The npn13G2 instances of one group of both halves, as (half, instance)."""
    found = []
    for half, nets in enumerate(HALVES):
        named = nets | LOOP_NETS[half] | SINK_NETS[half]
        wanted = [named.get(role, role) for role in NODAL_GROUPS[name]]
        for instance in cell.instances:
            if instance.model == "npn13g2" and [base(net) for net in instance.nets[:3]] == wanted:
                found.append((half, instance))
    counts = [sum(1 for half, _ in found if half == side) for side in (0, 1)]
    if name in OPTIONAL and counts == [0, 0]:
        return found
    if counts[0] == 0 or counts[0] != counts[1]:
        raise InputError(f"{cell.name}: {name.upper()} has {counts[0]} and {counts[1]} instances in the two halves")
    sizes = {instance.parameters.get("nx", "1") for _, instance in found}
    if len(sizes) != 1:
        raise InputError(f"{cell.name}: the instances of {name.upper()} have different Nx")
    return found


def feedback(cell):
    """The cap_cmim instances from each output back to the Q2 emitters of the same half."""
    found = []
    for half, nets in enumerate(HALVES):
        for instance in cell.instances:
            if instance.model == "cap_cmim" and {base(net) for net in instance.nets[:2]} == {nets["out"], nets["c1"]}:
                found.append((half, instance))
    return found


def resistors_at(cell, net, used=()):
    return [instance for instance in cell.instances if instance.model == "rppd" and instance.name not in used and base(net) in map(base, instance.nets[:2])]


def far_end(instance, net):
    return instance.nets[1] if base(instance.nets[0]) == base(net) else instance.nets[0]


def rppd_path(cell, start, end):
    """The rppd segments from net start to net end, in order, where every net between joins exactly two of them."""
    found = []
    for first in resistors_at(cell, start):
        chain, net = [first], far_end(first, start)
        while base(net) != base(end):
            step = resistors_at(cell, net, {instance.name for instance in chain})
            if len(step) != 1:
                break
            chain.append(step[0])
            net = far_end(step[0], net)
        else:
            found.append(chain)
    if len(found) != 1:
        raise InputError(f"{cell.name}: no single rppd path from {start} to {end}")
    return found[0]


def load_chain(cell, half):
    """The rppd segments of Rc from the c2 net of the half to vcc, in order."""
    return rppd_path(cell, HALVES[half]["c2"], "vcc")


@dataclass
class HalfCaps:
    ground: dict
    between: dict

    def pair(self, first, second):
        return self.between.get(frozenset((first, second)), 0.0)


def half_caps(cell):
    """Wiring capacitance of the differential half circuit, the two halves averaged, as the paper's model takes it.

    A capacitor from a node of one half to a node of the other sees the sum of the two
    half-circuit voltages. Taken with its mirror image, it puts twice its value to ground at each
    end and its value negatively between them.
    """
    roles = {net: (half, role) for half, nets in enumerate(HALVES) for role, net in nets.items()}
    ground = {role: 0.0 for role in HALVES[0]}
    between = {}
    for first, second, farad in cell.wiring:
        ends = [roles.get(base(net)) for net in (first, second)]
        if ends[0] is None and ends[1] is None:
            continue
        if ends[0] is None or ends[1] is None:
            half, role = ends[0] or ends[1]
            ground[role] += farad / 2
            continue
        (half_a, role_a), (half_b, role_b) = ends
        if half_a == half_b:
            key = frozenset((role_a, role_b))
            between[key] = between.get(key, 0.0) + farad / 2
        elif role_a == role_b:
            ground[role_a] += 2 * farad
        else:
            ground[role_a] += farad
            ground[role_b] += farad
            key = frozenset((role_a, role_b))
            between[key] = between.get(key, 0.0) - farad / 2
    return HalfCaps(ground, between)


def testbench(path=BENCH):
    """The circuit of the ac bench, without its control section and title."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"bench {path} cannot be read: {error.strerror}") from None
    body = text.split("\n", 1)[1] if "\n" in text else ""
    circuit = body.split(".control")[0]
    if not re.search(r"^xdut\s", circuit, re.M | re.I):
        raise InputError(f"bench {path} has no xdut instance")
    return circuit


def source_ohm(circuit):
    match = re.search(r"^rsourcep\s+\S+\s+\S+\s+(\S+)", circuit, re.M | re.I)
    if not match:
        raise InputError("the ac bench has no rsourcep, so the source resistance is unknown")
    return number(match.group(1))


def load_farad(circuit):
    match = re.search(r"^cloadp\s+\S+\s+\S+\s+(\S+)", circuit, re.M | re.I)
    if not match:
        raise InputError("the ac bench has no cloadp, so the load stage's own load is unknown")
    return number(match.group(1))


def node(circuit, cell, net):
    """The name of a net of the instance xdut as ngspice reads it from the bench's top level."""
    words = next(line.split() for line in circuit.splitlines() if line.lower().startswith("xdut "))
    ports = dict(zip(cell.ports, words[1:-1]))
    return ports[net] if net in ports else f"xdut.{net}"


def bias_deck(header, cells_path, circuit, cell, transistors, capacitors, rc_near):
    lines = [f"* operating point of {cell.name}", header, f".include {cells_path}", circuit, ".control", "op"]
    for index, (_, _, instance) in enumerate(transistors):
        collector, _, emitter = instance.nets[:3]
        lines.append(f"let ic{index} = @q.xdut.{instance.name}.qnpn13g2[ic]")
        lines.append(f"let ib{index} = @q.xdut.{instance.name}.qnpn13g2[ib]")
        lines.append(f"let vce{index} = v({node(circuit, cell, collector)}) - v({node(circuit, cell, emitter)})")
        lines.append(f"print ic{index} ib{index} vce{index}")
        lines += devices.probes(f"xdut.{instance.name}", f"n{index}")
    for index, (_, instance) in enumerate(capacitors):
        lines.append(f"let cap{index} = @c.xdut.{instance.name}.c1[capacitance]")
        lines.append(f"print cap{index}")
    for half, nets in enumerate(HALVES):
        lines.append(f"let vrc{half} = v({node(circuit, cell, 'vcc')}) - v({node(circuit, cell, nets['c2'])})")
        lines.append(f"print vrc{half}")
    lines.append(f"let vrcnear = v({node(circuit, cell, 'vcc')}) - v({node(circuit, cell, rc_near)})")
    lines += ["print vrcnear", ".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(header, cells_path, circuit):
    return "\n".join(
        [
            "* response of the stage, as the ac bench sweeps it",
            header,
            f".include {cells_path}",
            circuit,
            *gain_sweep("v(outp) - v(outn)"),
        ]
    )


def gain_sweep(voltage):
    """The control section that sweeps the ac bench's grid and writes the gain of voltage to gain.txt."""
    return [
        ".control",
        f"ac dec {model.POINTS_PER_DECADE} {model.START_HZ:g} {model.STOP_HZ:g}",
        f"let gain = db({voltage})",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata gain.txt gain",
        "echo done = 1",
        ".endc",
        ".end",
        "",
    ]


def read_gain(path):
    try:
        rows = Path(path).read_text().split("\n")[1:]
        table = [[float(word) for word in row.split()] for row in rows if row.strip()]
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: the gain table cannot be read: {error}") from None
    if not table or any(len(row) != 2 for row in table):
        raise SimulationError(f"{path}: the gain table does not have two columns")
    return [row[0] for row in table], [row[1] for row in table]


def simulate(header, cells_path, circuit, folder):
    """The ac bench's figures of the netlist, from ngspice."""
    run(ac_deck(header, cells_path, circuit), folder, ("done",))
    try:
        return model.figures(*read_gain(Path(folder) / "gain.txt"))
    except ValueError as error:
        raise SimulationError(f"{folder}: {error}") from None


@dataclass
class OperatingPoint:
    """What the operating point of the stage in its bench gives the two models.

    devices holds the bias of each group for the paper's characterisation, and transistors the nodal model's mean
    instance of each group with its count in one half.
    """

    devices: dict
    counts: dict
    rc_ohm: float
    feedback_farad: float
    transistors: dict
    rc_near_ohm: float


def operating_point(header, cells_path, circuit, cell, folder):
    transistors = [(name, half, instance) for name in NODAL_GROUPS for half, instance in group(cell, name)]
    capacitors = feedback(cell)
    names = [f"{quantity}{index}" for index in range(len(transistors)) for quantity in ("ic", "ib", "vce")]
    names += [name for index in range(len(transistors)) for name in devices.probe_names(f"n{index}")]
    names += [f"cap{index}" for index in range(len(capacitors))] + ["vrc0", "vrc1", "vrcnear"]
    rc_near = resistor_pieces(cell)["rc"][1]
    values = run(bias_deck(header, cells_path, circuit, cell, transistors, capacitors, rc_near), folder, tuple(names))

    found, counts, placed = {}, {}, {}
    for name in NODAL_GROUPS:
        indices = [index for index, entry in enumerate(transistors) if entry[0] == name]
        if not indices:
            continue
        placed[name] = (nodal.mean(devices.intrinsic(values, f"n{index}") for index in indices), len(indices) // 2, terminals(cell, name))
        if name not in GROUPS:
            continue
        collector = sum(values[f"ic{index}"] for index in indices) / len(indices)
        vce = sum(values[f"vce{index}"] for index in indices) / len(indices)
        nx = int(number(transistors[indices[0]][2].parameters.get("nx", "1")))
        found[name] = devices.Bias(collector, vce, nx)
        counts[name] = len(indices) // 2

    # Rc carries the Q2 collector currents and the Q3 base currents of its half.
    load_current = [0.0, 0.0]
    for index, (name, half, _) in enumerate(transistors):
        if name == "q2":
            load_current[half] += values[f"ic{index}"]
        elif name == "q3":
            load_current[half] += values[f"ib{index}"]
    rc_ohm = sum(values[f"vrc{half}"] / load_current[half] for half in (0, 1)) / 2
    feedback_farad = sum(values[f"cap{index}"] for index in range(len(capacitors))) / 2
    return OperatingPoint(found, counts, rc_ohm, feedback_farad, placed, values["vrcnear"] / load_current[0])


def terminals(cell, name):
    """The pieces of the collector, base and emitter of a group's instances in the first half, None at an ac ground."""
    found = set()
    for half, instance in group(cell, name):
        if half == 0:
            found.add(tuple(where and piece(net) for where, net in zip(nodal.TERMINALS[name], instance.nets[:3])))
    if len(found) != 1:
        raise InputError(f"{cell.name}: the instances of {name.upper()} in one half sit on different pieces of their nets")
    return found.pop()


def feedback_pieces(cell):
    """The pieces of the output and of c1 where the first half's C sits."""
    found = {tuple(sorted((piece(net) for net in instance.nets[:2]), key=lambda where: where[0] != "out")) for half, instance in feedback(cell) if half == 0}
    if len(found) > 1:
        raise InputError(f"{cell.name}: the capacitors C of one half sit on different pieces of their nets")
    return found.pop() if found else (("out", ""), ("c1", ""))


@dataclass(frozen=True)
class Resistors:
    """The rppd strings of the first half that the models place, each as a branch of the nodal model.

    rc_seen_farad is the load resistor's capacitance seen at c2 with vcc grounded, which the paper's C_C takes.
    """

    rc: nodal.Branch
    rc_seen_farad: float
    sink: nodal.Branch | None
    strings: tuple


def ends(chain, start):
    """The piece of start that the first segment touches, and the piece at the far end of the last."""
    near = next(net for net in chain[0].nets[:2] if base(net) == base(start))
    net = near
    for instance in chain:
        net = far_end(instance, net)
    return near, net


def resistor_pieces(cell):
    """The strings to characterise: Rc from c2 to vcc, the follower sink's from the output to its cascode, and the
    first segment of every other string on the output, each as (segments, near piece, far piece)."""
    nets = HALVES[0]
    rc = load_chain(cell, 0)
    pieces = {"rc": (rc, *ends(rc, nets["c2"]))}
    sink = []
    if any(half == 0 for half, _ in group(cell, "qs")):
        sink = rppd_path(cell, nets["out"], SINK_NETS[0]["sink"])
        pieces["sink"] = (sink, *ends(sink, nets["out"]))
    taken = {instance.name for instance in sink}
    others = [instance for instance in resistors_at(cell, nets["out"]) if instance.name not in taken]
    for index, instance in enumerate(others):
        pieces[f"string{index}"] = ([instance], *ends([instance], nets["out"]))
    return pieces


def resistor_deck(header, pieces):
    """Each string alone, driven at its near end and then at its far end, with the substrate grounded.

    The pieces of an extracted net are joined into one node, so that a string's own resistance and capacitance come
    out without its wires, which the nodal model takes from the wiring.
    """
    lines = ["* the rppd strings that the models place", header]
    for key, (chain, near, far) in pieces.items():
        lines += [f"vnear_{key} {key}_{base(near)} 0 dc 0 ac 0", f"vfar_{key} {key}_{base(far)} 0 dc 0 ac 0"]
        for instance in chain:
            words = " ".join(f"{name}={value}" for name, value in instance.parameters.items())
            lines.append(f"x{key}_{instance.name} {key}_{base(instance.nets[0])} {key}_{base(instance.nets[1])} 0 rppd {words}")
    sweep = f"ac lin 1 {devices.LOW_HZ:g} {devices.LOW_HZ:g}"
    lines += [".control"]
    for drive, sides in (("near", ("near", "far")), ("far", ("far", "near"))):
        lines += [f"alter vnear_{key} acmag = {int(drive == 'near')}" for key in pieces]
        lines += [f"alter vfar_{key} acmag = {int(drive == 'far')}" for key in pieces]
        lines.append(sweep)
        for key in pieces:
            lines += [f"let {key}_{drive}_{side} = -i(v{side}_{key})" for side in sides]
            lines.append(f"print {' '.join(f'{key}_{drive}_{side}' for side in sides)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pi_of(values, key, where):
    omega = 2 * math.pi * devices.LOW_HZ
    own_near, across, own_far, back = (complex(values[f"{key}_{name}"]) for name in ("near_near", "near_far", "far_far", "far_near"))
    if not across.real < 0:
        raise SimulationError(f"{where}: the rppd string {key} conducts nothing between its ends")
    return nodal.Pi(-1 / across.real, (own_near.imag + across.imag) / omega, (own_far.imag + back.imag) / omega)


def resistors(header, cell, folder):
    pieces = resistor_pieces(cell)
    names = tuple(f"{key}_{drive}_{end}" for key in pieces for drive in ("near", "far") for end in ("near", "far"))
    values = run(resistor_deck(header, pieces), folder, names)
    found = {}
    for key, (_, near, far) in pieces.items():
        found[key] = nodal.Branch(pi_of(values, key, folder), piece(near), piece(far) if key == "sink" else None)
    seen = complex(values["rc_near_near"]).imag / (2 * math.pi * devices.LOW_HZ)
    strings = tuple(found[key] for key in pieces if key.startswith("string"))
    return Resistors(found["rc"], seen, found.get("sink"), strings)


def parameters(source, characterised, counts, rc_ohm, rc_farad, feedback_farad, caps):
    """The half circuit of the model from the devices, the load resistor and the wiring."""
    q1, q2, q3 = (characterised[name].scaled(counts[name]) for name in ("q1", "q2", "q3"))
    correction = characterised["qk"].scaled(counts["qk"]) if "qk" in characterised else None
    correction_farad = correction.c_mu + correction.c_cs if correction else 0.0
    input_ground = caps.ground["in"] + caps.pair("in", "c2") + caps.pair("in", "out")
    input_miller = caps.pair("in", "c1")
    c_pi1 = q1.c_pi + input_ground
    c_mu1 = q1.c_mu + input_miller
    load_input = c_pi1 + 2 * c_mu1
    load_ohm = q1.r_pi + q1.r_b
    # Q2 collector to emitter wiring is put to ground at both ends.
    emitter_collector = caps.pair("c1", "c2")
    return model.Parameters(
        R_S=source,
        r_b1=q1.r_b,
        r_pi1=q1.r_pi,
        C_pi1=c_pi1,
        C_mu1=c_mu1,
        g_m1=q1.gm,
        r_o1=q1.r_o,
        C_P1=q1.c_cs + correction_farad + caps.ground["c1"] + emitter_collector,
        g_m2=q2.gm,
        r_pi2=q2.r_pi,
        C_pi2=q2.c_pi,
        r_o2=q2.r_o,
        R_C=rc_ohm,
        C_C=q2.c_mu + q2.c_cs + q3.c_mu + rc_farad + caps.ground["c2"] + emitter_collector + caps.pair("in", "c2"),
        g_m3=q3.gm,
        r_pi3=q3.r_pi,
        C_pi3=q3.c_pi + caps.pair("c2", "out"),
        R_L=1 / (1 / q3.r_o + 1 / load_ohm),
        C_L=load_input + caps.ground["out"] + caps.pair("in", "out"),
        C=feedback_farad + caps.pair("c1", "out"),
    )


def call(function, *arguments):
    return function(*arguments)


def detail_jobs(header, bias, cell, folder):
    """The runs that characterise the devices at the bias for the paper and the rppd strings, as jobs for call()."""
    jobs = [(devices.characterise, bias.devices[name], header, Path(folder) / name) for name in GROUPS if name in bias.devices]
    return jobs + [(resistors, header, cell, Path(folder) / "rppd")]


def assemble(circuit, cell, bias, details, feedback_farad):
    """The paper's parameters from the details that detail_jobs() gave."""
    names = [name for name in GROUPS if name in bias.devices]
    characterised = dict(zip(names, details[: len(names)]))
    seen = details[len(names)].rc_seen_farad
    return parameters(source_ohm(circuit), characterised, bias.counts, bias.rc_ohm, seen, feedback_farad, half_caps(cell))


def nodal_stage(circuit, cell, bias, details, feedback_farad):
    """The nodal model's half circuit from the operating point, the rppd strings and the wiring of the first half."""
    found = details[-1]
    return nodal.Stage(
        source_ohm=source_ohm(circuit),
        load_farad=load_farad(circuit),
        groups=bias.transistors,
        rc_ohm=bias.rc_near_ohm,
        rc=found.rc,
        feedback_farad=feedback_farad,
        feedback_at=feedback_pieces(cell),
        sink=found.sink,
        strings=found.strings,
        wiring=nodal_wiring(cell),
    )


def compare(where, variant, simulated, circuit, cell, bias, details, feedback_farad):
    """The nodal model and the paper's equations against one simulated response, in the order of MODELS."""
    placed = nodal.predict(nodal_stage(circuit, cell, bias, details, feedback_farad))
    paper = assemble(circuit, cell, bias, details, feedback_farad)
    return [
        Comparison("nodal", where, variant, simulated, placed.response, nodal.shown(placed)),
        Comparison("paper", where, variant, simulated, model.predict(paper), model.poles(paper)),
    ]


def bench(netlist_path, header_path, folder):
    """The model bench: both models against ngspice on one netlist at one corner."""
    netlist_path, folder = Path(netlist_path).resolve(), Path(folder)
    try:
        header = Path(header_path).read_text()
        cell = read_cell(netlist_path.read_text(), CELL)
    except OSError as error:
        raise InputError(f"{error.filename} cannot be read: {error.strerror}") from None
    circuit = testbench()
    bias, simulated = spread(
        call,
        [
            (operating_point, header, netlist_path, circuit, cell, folder / "op"),
            (simulate, header, netlist_path, circuit, folder / "ac"),
        ],
    )
    details = spread(call, detail_jobs(header, bias, cell, folder))
    return compare("bench", "C", simulated, circuit, cell, bias, details, bias.feedback_farad)


def doubled(text):
    """The schematic with every feedback capacitor repeated, which doubles C exactly."""
    lines, count = [], 0
    for line in text.splitlines():
        lines.append(line)
        if re.match(r"^XC[pn]\s", line):
            words = line.split()
            lines.append(" ".join([words[0] + "twin"] + words[1:]))
            count += 1
    if count != 2:
        raise InputError(f"the schematic has {count} feedback capacitors, not one a side")
    return "\n".join(lines) + "\n"


def study(records, folder):
    """Both models against ngspice on the schematic at the nine pairings, at C, twice C and without C."""
    folder = Path(folder)
    staged = record.load(Path(records) / f"{CELL}.json")
    plain = record.load(Path(records) / f"{PLAIN}.json")
    if staged["cell"] != CELL or plain["cell"] != PLAIN:
        raise InputError(f"the records in {records} are not {CELL} and {PLAIN}")
    texts = {
        "C": netlist.render(staged, "cedar-peak predict"),
        "2C": doubled(netlist.render(staged, "cedar-peak predict")),
        "0": netlist.render(plain, "cedar-peak predict"),
    }
    paths = {}
    for variant, text in texts.items():
        paths[variant] = (folder / f"cells_{variant}.spice").resolve()
        record.write_text(paths[variant], text)
    circuit = testbench()
    circuits = {"C": circuit, "2C": circuit, "0": re.sub(rf"\b{CELL}\b", PLAIN, circuit)}
    cells = {variant: read_cell(texts[variant], PLAIN if variant == "0" else CELL) for variant in VARIANTS}
    headers = {name: corners.header(corner) for name, corner in corners.pairings().items()}

    # The bias is that of pcf_stage for all three, since C carries no dc.
    first = []
    for name, header in headers.items():
        first.append((operating_point, header, paths["C"], circuit, cells["C"], folder / name / "op"))
        first += [(simulate, header, paths[variant], circuits[variant], folder / name / f"ac_{variant}") for variant in VARIANTS]
    done = iter(spread(call, first))
    biases, simulated = {}, {}
    for name in headers:
        biases[name] = next(done)
        for variant in VARIANTS:
            simulated[name, variant] = next(done)

    second = []
    for name, header in headers.items():
        second += detail_jobs(header, biases[name], cells["C"], folder / name)
    done = iter(spread(call, second))
    comparisons = []
    for name in headers:
        details = [next(done) for _ in range(len(biases[name].devices) + 1)]
        for variant in VARIANTS:
            feedback_farad = {"C": 1.0, "2C": 2.0, "0": 0.0}[variant] * biases[name].feedback_farad
            comparisons += compare(name, variant, simulated[name, variant], circuits[variant], cells[variant], biases[name], details, feedback_farad)
    return comparisons


def schematic_models(corner_name, folder):
    """Both models' inputs for the committed schematic of pcf_stage at one corner, with what made them.

    Returns the paper's parameters, the nodal model's half circuit, the header, the schematic's path and the bench.
    """
    folder = Path(folder)
    header = corners.header(corners.find(corner_name))
    schematic = Path("cells") / f"{CELL}.spice"
    cell = read_cell(schematic.read_text(), CELL)
    circuit = testbench()
    bias = operating_point(header, schematic.resolve(), circuit, cell, folder / "op")
    details = spread(call, detail_jobs(header, bias, cell, folder))
    paper = assemble(circuit, cell, bias, details, bias.feedback_farad)
    placed = nodal_stage(circuit, cell, bias, details, bias.feedback_farad)
    return paper, placed, header, schematic.resolve(), circuit


def pending_keys(path=PENDING):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"pending list {path} cannot be read: {error.strerror}") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def judge(comparisons, listed):
    """Misses that signoff/pending lacks, and rows of this study there that no longer miss."""
    misses = {comparison.key for comparison in comparisons if comparison.misses()}
    ours = {key for key in listed if key.startswith("miss:predict:")}
    return sorted(misses - ours), sorted(ours - misses)


def worst(comparisons):
    """The comparisons with the largest bandwidth error and the largest peaking error."""
    if not comparisons:
        raise InputError("there is no comparison to judge")
    return max(comparisons, key=lambda entry: entry.bw_error_pct), max(comparisons, key=lambda entry: entry.peaking_error_pct)


def result(entry):
    return "miss" if entry.misses() else "within 20%"


def table(comparisons):
    """One row per pairing and C, with the nodal model's figures and the paper's beside them."""
    rows = {}
    for entry in comparisons:
        if entry.model not in MODELS:
            raise InputError(f"unknown model '{entry.model}'")
        rows.setdefault((entry.where, entry.variant), {})[entry.model] = entry
    lines = [
        "| pairing | C | bw ngspice GHz | bw nodal GHz | error % | bw paper GHz | error % | peaking ngspice dB | peaking nodal dB | error % "
        "| peaking paper dB | error % | nodal | paper |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (where, variant), entries in rows.items():
        if set(entries) != set(MODELS):
            raise InputError(f"{where}, {variant} lacks the figures of one model")
        nodal_entry, paper_entry = entries["nodal"], entries["paper"]
        simulated = nodal_entry.simulated
        lines.append(
            f"| {where} | {variant} | {simulated.bw_ghz:.2f} | {nodal_entry.predicted.bw_ghz:.2f} | {nodal_entry.bw_error_pct:.1f} "
            f"| {paper_entry.predicted.bw_ghz:.2f} | {paper_entry.bw_error_pct:.1f} | {simulated.peaking_db:.2f} "
            f"| {nodal_entry.predicted.peaking_db:.2f} | {nodal_entry.peaking_error_pct:.1f} | {paper_entry.predicted.peaking_db:.2f} "
            f"| {paper_entry.peaking_error_pct:.1f} | {result(nodal_entry)} | {result(paper_entry)} |"
        )
    return "\n".join(lines) + "\n"


def report(comparisons):
    """The study's table, each model's largest errors and poles, as build/predict/study.md holds them."""
    text = table(comparisons)
    for name in MODELS:
        own = [entry for entry in comparisons if entry.model == name]
        bandwidth, peaking = worst(own)
        text += f"\nLargest bandwidth error of the {MODEL_NAMES[name]} {bandwidth.bw_error_pct:.1f}% at {bandwidth.where}, {bandwidth.variant}.\n"
        text += f"Largest peaking error of the {MODEL_NAMES[name]} {peaking.peaking_error_pct:.1f}% at {peaking.where}, {peaking.variant}.\n"
    for name in MODELS:
        text += f"\nPoles of the {MODEL_NAMES[name]}:\n\n"
        text += "".join(f"- {entry.where}, {entry.variant}: {describe_poles(entry.poles)}\n" for entry in comparisons if entry.model == name)
    return text


def describe_poles(poles):
    """Each pole, or each pair once, as frequency in GHz and quality factor; one in the right half plane as unstable."""
    words = []
    for pole in poles:
        if pole.imag < 0:
            continue
        hertz = abs(pole) / (2 * math.pi) / 1e9
        if pole.real >= 0:
            words.append(f"{hertz:.1f} GHz unstable")
        elif pole.imag > 0:
            words.append(f"{hertz:.1f} GHz Q={abs(pole) / (-2 * pole.real):.2f}")
        else:
            words.append(f"{hertz:.1f} GHz")
    return ", ".join(words)
