import dataclasses
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import corners, spice
from .density import CUT_LIMIT_MA, RATED_C, RPPD_MA_PER_UM, wire_limit_ma
from .netlist import PORTS, instance, statements
from .record import InputError, write_text
from .wiring import CheckError, read, read_kit

BENCH = Path("benches/dc.sp")
FOLDER = Path("build/currents")
# the top of the 3.3 V within 5 percent range, where the branch currents are largest
VDD = 3.465
BENCH_CELL = "pcf_stage"
# KLU solves these 20,000-element netlists in seconds, where the default sparse solver takes ten minutes a corner. A
# 0 V source in series with each terminal made KLU's operating point fail at corners that changed with the extractor's
# node order, and 1 mohm probes converged but read their current from a drop near the solver's voltage tolerance, so
# each terminal has a 1 ohm probe.
PROBE_OHM = 1.0
# The balance of each net is held to 1e-4 of its current, so the solver runs at that relative tolerance. At the
# default of 1e-3 the probes of a follower sink of the plain pair at gain_low disagreed by 0.4 uA in 1.84 mA.
# A shunt of 1e12 ohm at every node (3.5 pA a node) comes first, because without it KLU's operating point failed at
# tt and slow_hot only after about a minute of gmin and source stepping, while with it every corner converged in 11 s
# to 22 s. Which corner fails still changes with the node order, so 1e11 ohm and no shunt come next.
SOLVERS = (".options klu reltol=1e-4 rshunt=1e12", ".options klu reltol=1e-4 rshunt=1e11", ".options klu reltol=1e-4")

TERMINALS = {
    "npn13G2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
    "ptap1": ("1", "2"),
}
PROBED = {"npn13G2": ("c", "b", "e"), "sg13_lv_nmos": ("d", "s"), "rppd": ("1", "2")}
NAMES = {"c": "collector", "b": "base", "e": "emitter", "d": "drain", "s": "source", "g": "gate", "1": "terminal 1", "2": "terminal 2"}

CUT_OHM = 9.0
# The probes leave out gate, bulk and substrate currents, so a net's probed currents balance only to this much.
BALANCE_RELATIVE = 1e-4
BALANCE_A = 1e-8
# devices of one group below this mean current are left out of the reported spread
SPREAD_A = 1e-6


@dataclass(frozen=True)
class Group:
    """Devices of one model on the same nets, in an order that does not depend on how the extractor named their terminals."""

    model: str
    nets: tuple

    def describe(self):
        if self.model == "npn13G2":
            return "npn13G2 c={} b={} e={}".format(*self.nets)
        if self.model == "sg13_lv_nmos":
            return "sg13_lv_nmos g={} d/s={},{}".format(*self.nets)
        return f"{self.model} {'-'.join(self.nets)}"


def group_of(model, nets):
    if model == "npn13G2":
        return Group(model, (nets["c"], nets["b"], nets["e"]))
    if model == "sg13_lv_nmos":
        return Group(model, (nets["g"], *sorted((nets["d"], nets["s"]))))
    return Group(model, tuple(sorted((nets["1"], nets["2"]))))


def terminal_key(model, terminal, net):
    """An npn13G2 terminal by its name; the symmetric nmos and rppd terminals by their net, since the extractor may swap them."""
    return terminal if model == "npn13G2" else net


@dataclass(frozen=True)
class Branch:
    group: Group
    terminal: str

    @property
    def net(self):
        if self.group.model == "npn13G2":
            return self.group.nets["cbe".index(self.terminal)]
        return self.terminal

    def describe(self):
        if self.group.model == "npn13G2":
            return f"{NAMES[self.terminal]} of {self.group.describe()}"
        return f"{self.group.describe()} at {self.net}"


@dataclass
class Device:
    name: str
    model: str
    nodes: dict
    parameters: dict

    def net(self, terminal):
        return net_of(self.nodes[terminal])

    @property
    def nets(self):
        return {terminal: self.net(terminal) for terminal in self.nodes}

    @property
    def members(self):
        return int(self.parameters.get("ng", "1")) if self.model == "sg13_lv_nmos" else 1


def net_of(node):
    """The net of an extracted node: NET.$N.LAYER or NET.PN.LAYER, or the plain net name."""
    match = re.fullmatch(r"\\?(.+?)(?:\.(?:\$\d+|P\d+)\.\w+)?", node)
    return match.group(1)


@dataclass
class Netlist:
    path: Path
    cell: str
    devices: list
    lines: list


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"the extracted netlist {path} cannot be read ({error.strerror}); run cedar-peak extract {cell}") from None
    lines = statements(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise InputError(f"{path} holds no single .subckt with its .ends")
    words = lines[heads[0]].split()
    if len(words) < 2 or words[1] != cell or tuple(words[2:]) != PORTS:
        raise InputError(f"{path} defines '{' '.join(words[1:])}', not {cell} with the ports {' '.join(PORTS)}")

    devices, body = [], lines[heads[0] + 1:ends[0]]
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "RC":
            if len(words) != 4:
                raise InputError(f"{path}: cannot read the line '{line[:80]}'")
            spice.number(words[3])
            continue
        if kind != "X":
            raise InputError(f"{path}: cannot read the line '{line[:80]}'")
        try:
            model, nodes, parameters = instance(words, TERMINALS)
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None
        if parameters.get("m", "1") != "1":
            raise InputError(f"{path}: {words[0]} has m={parameters['m']}; the check takes one device a line")
        devices.append(Device(words[0], model, nodes, parameters))
    if not any(device.model in PROBED for device in devices):
        raise InputError(f"{path} holds no npn13G2, sg13_lv_nmos or rppd")
    return Netlist(path, cell, devices, body)


def probe_names(netlist):
    """(device, terminal) of every probe, in the order of the probe numbers."""
    return [(device.name, terminal) for device in netlist.devices if device.model in PROBED for terminal in probed(device)]


def probed(device):
    """The terminals that carry a probe. An sg13_lv_nmos keeps its probe off the side on its bulk's net, because a probe
    in series with a mirror's source degenerates it and moved the mirrored currents by 0.8%; that side carries the
    opposite of the other's current."""
    if device.model != "sg13_lv_nmos":
        return PROBED[device.model]
    found = tuple(terminal for terminal in ("d", "s") if device.net(terminal) != device.net("b"))
    return found or ("d",)


def inferred(device):
    """The terminal whose current is the opposite of the one probe of an sg13_lv_nmos, or None."""
    if device.model != "sg13_lv_nmos" or len(probed(device)) != 1:
        return None
    return "s" if probed(device) == ("d",) else "d"


def probed_subcircuit(netlist):
    """The extracted cell again, with a PROBE_OHM resistor in series with each probed terminal."""
    lines = [f".subckt {netlist.cell}_probed {' '.join(PORTS)}"]
    probes = iter(range(1, len(probe_names(netlist)) + 1))
    devices = iter(netlist.devices)
    for line in netlist.lines:
        if line[0].upper() != "X":
            lines.append(line)
            continue
        device = next(devices)
        words = line.split()
        if device.model in PROBED:
            for terminal in probed(device):
                number = next(probes)
                position = 1 + TERMINALS[device.model].index(terminal)
                lines.append(f"rprobe{number} {words[position]} probe{number} {PROBE_OHM:g}")
                words[position] = f"probe{number}"
        lines.append(" ".join(words))
    lines.append(f".ends {netlist.cell}_probed")
    return lines


def bench_circuit(cell, bench=BENCH):
    """The dc bench's circuit with the extracted cell: the stage under test probed at each port, the load plain."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise InputError(f"the bench {bench} cannot be read: {error.strerror}") from None
    lines = text.split(".control")[0].splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xdut"]]
    if len(found) != 1 or len(lines[found[0]].split()) != len(PORTS) + 2 or lines[found[0]].split()[-1] != BENCH_CELL:
        raise InputError(f"{bench} has no line 'xdut {' '.join(PORTS)} {BENCH_CELL}' to probe")
    nodes = lines[found[0]].split()[1:-1]
    circuit = [re.sub(rf"\b{BENCH_CELL}\b", cell, line) for line in lines]
    circuit[found[0]] = f"xdut {' '.join(f'dut_{port}' for port in PORTS)} {cell}_probed"
    circuit += [f"vdut_{port} {node} dut_{port} 0" for port, node in zip(PORTS, nodes)]
    return circuit


def deck(netlist, header, bench=BENCH, solver=SOLVERS[0]):
    names = probe_names(netlist)
    lines = [f"* currents of {netlist.cell}: dc bench with a probe on every device terminal", header.rstrip(), solver]
    lines += [f".include {netlist.path.resolve()}", *probed_subcircuit(netlist), *bench_circuit(netlist.cell, bench)]
    lines += [".control", "op"]
    for port in PORTS:
        lines += [f"let port_{port} = i(vdut_{port})", f'echo "port_{port} = $&port_{port}"']
    for number in range(1, len(names) + 1):
        lines += [f"let probe{number} = @r.xdut.rprobe{number}[i]", f'echo "probe{number} = $&probe{number}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(netlist, corner, folder, bench, wanted):
    """The first of the solver settings whose operating point converges; all failing is an error."""
    header = corners.header(dataclasses.replace(corner, vdd=VDD))
    failures = []
    for number, solver in enumerate(SOLVERS):
        try:
            return spice.run(deck(netlist, header, bench, solver), Path(folder) / corner.name / f"solver{number}", wanted), solver
        except spice.SimulationError as error:
            failures.append(f"'{solver}': {str(error).rsplit(': ', 1)[-1]}")
    raise spice.SimulationError(f"the operating point of {netlist.cell} at {corner.name} does not converge with {'; '.join(failures)}")


def simulate(netlist, chosen, folder, bench=BENCH):
    """Terminal currents of every device and the current into every port at each corner, in A, one ngspice run a corner."""
    return simulate_cells([(netlist, folder)], chosen, bench)[0]


def simulate_cells(runs, chosen, bench=BENCH):
    """simulate() for each (netlist, folder) of runs, with the runs of every cell and corner in one pool."""
    jobs = []
    for netlist, folder in runs:
        wanted = [f"port_{port}" for port in PORTS] + [f"probe{number}" for number in range(1, len(probe_names(netlist)) + 1)]
        jobs += [(netlist, corner, folder, bench, wanted) for corner in chosen]
    results = iter(spice.spread(operating_point, jobs))
    found = []
    for netlist, _ in runs:
        names, cell = probe_names(netlist), {}
        for corner in chosen:
            values, solver = next(results)
            terminals = {name: values[f"probe{number}"] for number, name in enumerate(names, 1)}
            cell[corner.name] = (terminals, {port: values[f"port_{port}"] for port in PORTS}, solver)
        found.append(cell)
    return found


@dataclass
class Table:
    """Branch currents into the device terminals in A at each corner, the devices (or nmos channels) of each group, and
    the largest current of one rppd body of each group with its width."""

    currents: dict = field(default_factory=dict)
    members: dict = field(default_factory=dict)
    bodies: dict = field(default_factory=dict)
    peaks: dict = field(default_factory=dict)
    spread: tuple = (0.0, None, "")
    solvers: dict = field(default_factory=dict)

    @property
    def corners(self):
        return list(self.currents)

    def add(self, corner, branch, amps):
        into = self.currents.setdefault(corner, {})
        into[branch] = into.get(branch, 0.0) + amps


def tabulate(netlist, simulated):
    """The branches of the simulated terminal currents; each net's probed currents must add up to its port current."""
    table = Table()
    for device in netlist.devices:
        if device.model in PROBED:
            group = group_of(device.model, device.nets)
            table.members[group] = table.members.get(group, 0) + device.members
    for corner, (terminals, ports, *solver) in simulated.items():
        table.solvers[corner] = solver[0] if solver else ""
        sums, scale, shares = defaultdict(float), defaultdict(float), defaultdict(list)
        for device in netlist.devices:
            if device.model not in PROBED:
                continue
            group = group_of(device.model, device.nets)
            found = [(terminal, terminals[device.name, terminal]) for terminal in probed(device)]
            if inferred(device):
                found.append((inferred(device), -found[0][1]))
            for terminal, amps in found:
                net = device.net(terminal)
                branch = Branch(group, terminal_key(device.model, terminal, net))
                table.add(corner, branch, amps)
                shares[branch].append(abs(amps) / device.members)
                sums[net] += amps
                scale[net] += abs(amps)
            if device.model == "rppd":
                if "w" not in device.parameters:
                    raise InputError(f"{netlist.path}: the rppd {device.name} has no w")
                width = spice.number(device.parameters["w"]) * 1e6
                largest = max(abs(terminals[device.name, "1"]), abs(terminals[device.name, "2"]))
                known = table.bodies.setdefault(group, [width, {}])
                known[0] = min(known[0], width)
                known[1][corner] = max(known[1].get(corner, 0.0), largest)
        for branch, found in shares.items():
            table.peaks.setdefault(corner, {})[branch] = max(found)
            mean = sum(found) / len(found)
            if mean > SPREAD_A and max(found) / mean - 1 > table.spread[0]:
                table.spread = (max(found) / mean - 1, branch, corner)
        for net in sums:
            expected = ports.get(net, 0.0)
            if abs(sums[net] - expected) > BALANCE_RELATIVE * scale[net] + BALANCE_A:
                raise CheckError(
                    f"at {corner} the probed currents of {net} add up to {sums[net] * 1e3:.6g} mA, and the port takes "
                    f"{expected * 1e3:.6g} mA; a terminal escapes the probes"
                )
    return table


@dataclass
class Element:
    kind: str
    layer: str
    net: str
    place: tuple
    size: str
    limit_ma: float
    current_ma: float = 0.0
    corner: str = ""
    branch: str = ""

    @property
    def margin(self):
        return 1.0 - ratio(self.current_ma, self.limit_ma)

    def hold(self, current_ma, limit_ma, corner, branch, size=None, place=None):
        """Keep the worst corner: the largest current against its limit."""
        if not self.corner or ratio(current_ma, limit_ma) > ratio(self.current_ma, self.limit_ma):
            self.current_ma, self.limit_ma, self.corner, self.branch = current_ma, limit_ma, corner, branch
            if size is not None:
                self.size = size
            if place is not None:
                self.place = place


class Check:
    """The current of every contact group, via group, wire and rppd body of a layout, from the branch currents."""

    def __init__(self, wiring, table):
        self.wiring, self.table = wiring, table
        self.match()
        self.prepare()

    def device_group(self, number):
        device = self.wiring.devices[number]
        nets = {}
        for terminal, contacts in device.contacts.items():
            nets[terminal] = {self.wiring.nodes[self.wiring.contacts[one].node].net for one in contacts}
        for terminal, entries in device.entries.items():
            nets[terminal] = {self.wiring.nodes[self.wiring.entries[one].node].net for one in entries}
        where = self.wiring.centre(device.box)
        for terminal, found in nets.items():
            for net in found:
                if not self.wiring.nets[net].name:
                    raise CheckError(
                        f"the {device.model} at ({where[0]:g}, {where[1]:g}) um has its {NAMES[terminal]} on {self.wiring.net_name(net)}; "
                        f"every net that carries current needs a label"
                    )
        names = {terminal: sorted(self.wiring.nets[net].name for net in found) for terminal, found in nets.items()}
        if device.model == "sg13_lv_nmos":
            both = sorted(set(names.get("s", []) + names.get("d", [])))
            if len(names.get("g", [])) != 1 or len(both) not in (1, 2):
                raise CheckError(f"the {device.model} at ({where[0]:g}, {where[1]:g}) um has its gate, source and drain on nets {names}")
            return Group(device.model, (names["g"][0], both[0], both[-1]))
        if any(len(found) != 1 for found in names.values()):
            raise CheckError(f"a terminal of the {device.model} at ({where[0]:g}, {where[1]:g}) um lies on more than one net: {names}")
        return group_of(device.model, {terminal: found[0] for terminal, found in names.items()})

    def match(self):
        """Each branch of the table onto the contact groups and emitter windows of the layout's devices of the same group."""
        wiring, table = self.wiring, self.table
        instances, counts = defaultdict(list), defaultdict(int)
        for number, device in enumerate(wiring.devices):
            if device.model in PROBED:
                group = self.device_group(number)
                instances[group].append(number)
                counts[group] += device.channels if device.model == "sg13_lv_nmos" else 1
        for group in sorted(set(table.members) | set(instances), key=lambda one: (one.model, one.nets)):
            if group not in instances:
                raise CheckError(f"the netlist's {group.describe()} has no device in the layout; extract the layout again")
            if group not in table.members:
                where = wiring.centre(wiring.devices[instances[group][0]].box)
                raise CheckError(f"the layout's {group.describe()} at ({where[0]:g}, {where[1]:g}) um has no device in the netlist")
            if counts[group] != table.members[group]:
                unit = "channels" if group.model == "sg13_lv_nmos" else "devices"
                raise CheckError(f"the netlist holds {table.members[group]} {unit} of {group.describe()} and the layout {counts[group]}")

        self.places, self.branch_of_contact = defaultdict(list), {}
        for group, numbers in instances.items():
            for number in numbers:
                device = wiring.devices[number]
                for terminal, contacts in device.contacts.items():
                    for one in contacts:
                        net = wiring.nets[wiring.nodes[wiring.contacts[one].node].net].name
                        if terminal != "g":
                            branch = Branch(group, terminal_key(group.model, terminal, net))
                            self.places[branch].append(("contact", one, wiring.contacts[one].weight))
                            self.branch_of_contact[one] = branch
                for one in device.entries.get("e", []):
                    self.places[Branch(group, "e")].append(("entry", one, 1))
        self.instances = instances
        for corner, currents in table.currents.items():
            for branch in currents:
                if branch not in self.places or not sum(weight for _, _, weight in self.places[branch]):
                    raise CheckError(f"the branch {branch.describe()} enters the layout nowhere")

    def injections(self, corner):
        """Current into each net at each contact group and emitter window, in A; a branch divides by the weights of its places."""
        contacts, entries, largest = defaultdict(float), defaultdict(float), {}
        for branch, amps in self.table.currents[corner].items():
            total = sum(weight for _, _, weight in self.places[branch])
            for kind, number, weight in self.places[branch]:
                (contacts if kind == "contact" else entries)[number] -= amps * weight / total
            net = branch.net
            if net not in largest or abs(amps) > abs(self.table.currents[corner][largest[net]]):
                largest[net] = branch
        return contacts, entries, largest

    def prepare(self):
        """Per net, its nodes and via groups; per node, the flows that meet it and the shape each lands in."""
        wiring = self.wiring
        self.net_vias = defaultdict(list)
        for number, group in enumerate(wiring.vias):
            self.net_vias[wiring.nodes[group.lower].net].append(number)
        self.flows = defaultdict(list)
        for number, group in enumerate(wiring.contacts):
            total = sum(wiring.cuts[cut].count for cut in group.cuts)
            for cut in group.cuts:
                self.flows[group.node].append(("contact", number, wiring.cuts[cut].count / total, wiring.cuts[cut].box))
        for number, entry in enumerate(wiring.entries):
            self.flows[entry.node].append(("entry", number, 1.0, (*entry.point, *entry.point)))
        for number, group in enumerate(wiring.vias):
            for cut in group.cuts:
                box = wiring.cuts[cut].box
                self.flows[group.lower].append(("down", number, 1.0 / len(group.cuts), box))
                self.flows[group.upper].append(("up", number, 1.0 / len(group.cuts), box))
        for number, net in enumerate(wiring.nets):
            for node, point in net.pins[:1]:
                self.flows[node].append(("pin", number, 1.0, (*point, *point)))
        self.shapes = {}
        for number, node in enumerate(wiring.nodes):
            landing = []
            for _, _, _, box in self.flows[number]:
                x, y = centre(box)
                landing.append(next((index for index, shape in enumerate(node.boxes) if shape[0] <= x <= shape[2] and shape[1] <= y <= shape[3]), 0))
            self.shapes[number] = (landing, bridge_tree(len(node.boxes), node.junctions), [box for _, _, _, box in self.flows[number]])

    def solve(self, corner):
        """Currents of one corner: injections, the port balance at each pin, then each net's via groups, in A."""
        wiring = self.wiring
        contacts, entries, largest = self.injections(corner)
        node_injection = numpy.zeros(len(wiring.nodes))
        for number, amps in contacts.items():
            node_injection[wiring.contacts[number].node] += amps
        for number, amps in entries.items():
            node_injection[wiring.entries[number].node] += amps
        pins, via_current = {}, numpy.zeros(len(wiring.vias))
        for number, net in enumerate(wiring.nets):
            injected = node_injection[net.nodes]
            balance, scale = injected.sum(), numpy.abs(injected).sum()
            if net.name in PORTS:
                if not net.pins and abs(balance) > BALANCE_A:
                    raise CheckError(f"the port {net.name} takes {-balance * 1e3:.6g} mA at {corner} and has no pin shape")
                if len(net.pins) > 1:
                    raise CheckError(f"the port {net.name} has {len(net.pins)} pin shapes; the check gives its current to one")
                if net.pins:
                    pins[number] = -balance
                    node_injection[net.pins[0][0]] -= balance
            elif scale and not net.name:
                raise CheckError(f"{wiring.net_name(number)} carries {scale * 5e2:.6g} mA at {corner} and has no label")
            elif abs(balance) > BALANCE_RELATIVE * scale + BALANCE_A:
                raise CheckError(f"the currents into {net.name} add up to {balance * 1e3:.6g} mA at {corner}, not zero")
            if scale:
                for via, amps in zip(self.net_vias[number], network(net.nodes, [wiring.vias[one] for one in self.net_vias[number]], node_injection)):
                    via_current[via] = amps
        return contacts, entries, pins, via_current, largest

    def elements(self):
        """Every element held at its worst corner."""
        wiring, found = self.wiring, {}
        for corner in self.table.corners:
            contacts, entries, pins, via_current, largest = self.solve(corner)

            def branch_of(net):
                return largest[net].describe() if net in largest else "none"

            for number, group in enumerate(wiring.contacts):
                count = sum(wiring.cuts[cut].count for cut in group.cuts)
                net = wiring.nets[wiring.nodes[group.node].net].name
                element = found.setdefault(("contact", number), Element(
                    "contact group", "Cont", net or wiring.net_name(wiring.nodes[group.node].net), self.box_place([wiring.cuts[cut].box for cut in group.cuts]),
                    f"{count} contacts", CUT_LIMIT_MA["Cont"] * count))
                owner = self.owner(group)
                element.hold(self.contact_current(number, corner, contacts) * 1e3, CUT_LIMIT_MA["Cont"] * count, corner, owner or branch_of(net))

            for number, group in enumerate(wiring.vias):
                count = len(group.cuts)
                net = wiring.nets[wiring.nodes[group.lower].net].name
                element = found.setdefault(("via", number), Element(
                    "via group", group.layer, net or wiring.net_name(wiring.nodes[group.lower].net), self.box_place([wiring.cuts[cut].box for cut in group.cuts]),
                    f"{count} cuts", CUT_LIMIT_MA[group.layer] * count))
                element.hold(abs(via_current[number]) * 1e3, CUT_LIMIT_MA[group.layer] * count, corner, branch_of(net))

            for number, node in enumerate(wiring.nodes):
                amounts = self.amounts(number, contacts, entries, pins, via_current)
                worst = wire(node, self.shapes[number], amounts, wiring.dbu)
                net = wiring.nets[node.net].name
                element = found.setdefault(("wire", number), Element(
                    "wire", node.layer, net or wiring.net_name(node.net), wiring.centre(node.boxes[0]), "", 1.0))
                current, limit, width, box = worst
                element.hold(current * 1e3, limit, corner, branch_of(net), f"{width:.3g} um wide", wiring.centre(box))

            for group, (width, amps) in self.table.bodies.items():
                if corner not in amps:
                    continue
                device = wiring.devices[self.instances[group][0]]
                element = found.setdefault(("body", group), Element(
                    "rppd body", "rppd", " to ".join(group.nets), wiring.centre(device.box), f"{width:g} um wide", RPPD_MA_PER_UM * width))
                element.hold(amps[corner] * 1e3, RPPD_MA_PER_UM * width, corner, f"{group.describe()}")
        return list(found.values())

    def contact_current(self, number, corner, contacts):
        """A terminal's contact group carries its even share of the branch, or the share of the group's busiest device
        where the simulation knows it, whichever is larger."""
        share = abs(contacts.get(number, 0.0))
        branch = self.branch_of_contact.get(number)
        peak = self.table.peaks.get(corner, {}).get(branch)
        if peak is None:
            return share
        return max(share, peak * self.wiring.contacts[number].weight)

    def owner(self, group):
        if group.device < 0 or group.terminal == "g":
            return ""
        device = self.wiring.devices[group.device]
        return f"{NAMES[group.terminal]} of the {device.model} at ({self.wiring.centre(device.box)[0]:g}, {self.wiring.centre(device.box)[1]:g}) um"

    def box_place(self, boxes):
        left, bottom = min(box[0] for box in boxes), min(box[1] for box in boxes)
        right, top = max(box[2] for box in boxes), max(box[3] for box in boxes)
        return self.wiring.centre((left, bottom, right, top))

    def amounts(self, node, contacts, entries, pins, via_current):
        """The current each flow of a node brings into it, in A."""
        found = []
        for kind, number, share, _ in self.flows[node]:
            if kind == "contact":
                found.append(contacts.get(number, 0.0) * share)
            elif kind == "entry":
                found.append(entries.get(number, 0.0) * share)
            elif kind == "pin":
                found.append(pins.get(number, 0.0) * share)
            elif kind == "down":
                found.append(-via_current[number] * share)
            else:
                found.append(via_current[number] * share)
        return found


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def network(nodes, groups, injection):
    """Current up through each via group, from its lower to its upper node, in A.

    A tree is solved by Kirchhoff's current law alone. A net with loops is solved as a resistor network whose branches are
    the via groups at CUT_OHM a cut and whose nodes are the merged metal polygons, taken as ideal conductors.
    """
    position = {node: index for index, node in enumerate(nodes)}
    sources = numpy.array([injection[node] for node in nodes])
    if len(groups) == len(nodes) - 1:
        return tree_currents(position, groups, sources)
    size = len(nodes)
    laplacian = numpy.zeros((size, size))
    for group in groups:
        lower, upper, conductance = position[group.lower], position[group.upper], len(group.cuts) / CUT_OHM
        laplacian[lower, lower] += conductance
        laplacian[upper, upper] += conductance
        laplacian[lower, upper] -= conductance
        laplacian[upper, lower] -= conductance
    # the first node takes the balance of rounding, as the tree's root does
    voltages = numpy.zeros(size)
    if size > 1:
        voltages[1:] = numpy.linalg.solve(laplacian[1:, 1:], sources[1:])
    return [len(group.cuts) / CUT_OHM * (voltages[position[group.lower]] - voltages[position[group.upper]]) for group in groups]


def tree_currents(position, groups, sources):
    neighbours = defaultdict(list)
    for index, group in enumerate(groups):
        lower, upper = position[group.lower], position[group.upper]
        neighbours[lower].append((upper, index, 1.0))
        neighbours[upper].append((lower, index, -1.0))
    order, parent, seen = [0], {0: None}, {0}
    for node in order:
        for other, index, sign in neighbours[node]:
            if other not in seen:
                seen.add(other)
                parent[other] = (node, index, sign)
                order.append(other)
    if len(order) != len(sources):
        raise CheckError("a net's via groups do not join all its metal")
    subtree = sources.astype(float).copy()
    currents = [0.0] * len(groups)
    for node in reversed(order[1:]):
        above, index, sign = parent[node]
        # sign is +1 when the group runs from the parent (lower) to this node (upper)
        currents[index] = -sign * subtree[node]
        subtree[above] += subtree[node]
    return currents


def bridge_tree(size, junctions):
    """The shapes of a node as clusters joined by bridges: shapes joined in a loop form one cluster, a tree gives one
    cluster a shape. Returns each shape's cluster and the bridges as (shape, shape, junction)."""
    neighbours = defaultdict(list)
    for index, (first, second, _) in enumerate(junctions):
        neighbours[first].append((second, index))
        neighbours[second].append((first, index))
    entered, low, bridges, clock = {}, {}, set(), 0
    for start in range(size):
        if start in entered:
            continue
        entered[start] = low[start] = clock
        clock += 1
        stack = [(start, None, iter(neighbours[start]))]
        while stack:
            node, via, pending = stack[-1]
            step = next(pending, None)
            if step is None:
                stack.pop()
                if stack:
                    above = stack[-1][0]
                    low[above] = min(low[above], low[node])
                    if low[node] > entered[above]:
                        bridges.add(via)
                continue
            other, index = step
            if index == via:
                continue
            if other in entered:
                low[node] = min(low[node], entered[other])
            else:
                entered[other] = low[other] = clock
                clock += 1
                stack.append((other, index, iter(neighbours[other])))
    cluster = list(range(size))

    def find(item):
        while cluster[item] != item:
            cluster[item] = cluster[cluster[item]]
            item = cluster[item]
        return item

    for index, (first, second, _) in enumerate(junctions):
        if index not in bridges:
            cluster[find(first)] = find(second)
    return [find(shape) for shape in range(size)], [(junctions[index], index) for index in sorted(bridges)], junctions


def wire(node, shapes, amounts, dbu):
    """The worst shape or junction of a node as (current A, limit mA, width um, box).

    Flows are the contacts, cuts and pin that land in a shape and the currents of the bridges to the next clusters, found
    by Kirchhoff's current law over the bridge tree. A shape on no loop carries, at each cross-section along its longer
    side, the running sum of the flows before it, where a flow spreads evenly over its extent along that side. A shape on a
    loop carries at most half the sum of the magnitudes of its cluster's flows: a cross-section parts the flows in two
    sets, and the current through it is the sum of either set. A shape is held to its limit at its own narrower side, and
    a junction that neck() calls a cross-section to the limit at its longer side.
    """
    landing, (cluster, bridges, junctions), extents = shapes
    flows, magnitude = defaultdict(float), defaultdict(float)
    members = defaultdict(int)
    for shape in range(len(node.boxes)):
        members[cluster[shape]] += 1
    placed = defaultdict(list)
    for shape, amps, extent in zip(landing, amounts, extents):
        flows[cluster[shape]] += amps
        magnitude[cluster[shape]] += abs(amps)
        placed[shape].append((extent, amps))

    neighbours = defaultdict(list)
    for (first, second, _), index in bridges:
        neighbours[cluster[first]].append((cluster[second], index))
        neighbours[cluster[second]].append((cluster[first], index))
    root = cluster[0]
    order, parent = [root], {root: None}
    for item in order:
        for other, index in neighbours[item]:
            if other not in parent:
                parent[other] = (item, index)
                order.append(other)
    subtree, through = dict(flows), {}
    for item in reversed(order[1:]):
        above, index = parent[item]
        first, second, meeting = junctions[index]
        child = first if cluster[first] == item else second
        placed[child].append((meeting, -subtree.get(item, 0.0)))
        placed[second if child == first else first].append((meeting, subtree.get(item, 0.0)))
        through[index] = abs(subtree.get(item, 0.0))
        subtree[above] = subtree.get(above, 0.0) + subtree.get(item, 0.0)
        magnitude[item] += through[index]
        magnitude[above] += through[index]

    worst = None
    layer = node.layer
    for index, box in enumerate(node.boxes):
        width = min(box[2] - box[0], box[3] - box[1]) * dbu
        if members[cluster[index]] == 1:
            current = section(box, placed[index])
        else:
            current = magnitude[cluster[index]] / 2
        worst = heavier(worst, (current, wire_limit_ma(layer, width), width, box))
    for index, (first, second, meeting) in enumerate(junctions):
        width = max(meeting[2] - meeting[0], meeting[3] - meeting[1]) * dbu
        if not neck(meeting, node.boxes[first], node.boxes[second]):
            continue
        current = through[index] if index in through else magnitude[cluster[first]] / 2
        worst = heavier(worst, (current, wire_limit_ma(layer, width), width, meeting))
    return worst


def neck(meeting, first, second):
    """Whether the junction of two shapes is a cross-section of its own: a shared edge, or an overlap narrower than both
    shapes. A wider overlap lies inside both shapes, whose running sums already pass through it."""
    if meeting[0] == meeting[2] or meeting[1] == meeting[3]:
        return True
    longer = max(meeting[2] - meeting[0], meeting[3] - meeting[1])
    return all(longer < min(box[2] - box[0], box[3] - box[1]) for box in (first, second))


def section(box, placed):
    """The largest current through a cross-section of a box along its longer side, from flows given as (extent, A)."""
    if not placed:
        return 0.0
    axis = 0 if box[2] - box[0] >= box[3] - box[1] else 1
    low, high = box[axis], box[axis + 2]
    starts = numpy.array([min(max(extent[axis], low), high) for extent, _ in placed], dtype=float)
    stops = numpy.array([min(max(extent[axis + 2], low), high) for extent, _ in placed], dtype=float)
    amps = numpy.array([amount for _, amount in placed])
    places = numpy.unique(numpy.concatenate((starts, stops)))[:, None]
    length = stops - starts
    spread = length > 0
    fraction = numpy.where(spread, numpy.clip((places - starts) / numpy.where(spread, length, 1.0), 0.0, 1.0), 0.0)
    # a point flow counts just after its place and not just before it
    after = numpy.where(spread, fraction, places >= starts) @ amps
    before = numpy.where(spread, fraction, places > starts) @ amps
    return float(max(numpy.abs(after).max(), numpy.abs(before).max()))


def heavier(worst, candidate):
    if worst is None or ratio(candidate[0] * 1e3, candidate[1]) > ratio(worst[0] * 1e3, worst[1]):
        return candidate
    return worst


def ratio(current_ma, limit_ma):
    if limit_ma > 0:
        return current_ma / limit_ma
    return math.inf if current_ma > 0 else 0.0


def branch_rows(table):
    """Each branch at its largest current over the corners, as (branch, devices, mA, corner)."""
    rows = {}
    for corner, currents in table.currents.items():
        for branch, amps in currents.items():
            if branch not in rows or abs(amps * 1e3) > abs(rows[branch][2]):
                rows[branch] = (branch, table.members[branch.group], amps * 1e3, corner)
    return sorted(rows.values(), key=lambda row: -abs(row[2]))


def element_row(element):
    x, y = element.place
    margin = element.margin * 100
    return (
        f"| {element.kind} | {element.layer} | {element.net} | ({x:g}, {y:g}) | {element.size} | {element.current_ma:.4g} "
        f"| {element.limit_ma:.4g} | {margin:.1f} | {element.corner} | {element.branch} |"
    )


def spread_line(table):
    fraction, branch, corner = table.spread
    if branch is None:
        return "Each group has one device or devices of equal current."
    return (
        f"The devices of one group share its current evenly in the wires and vias, and a contact group takes the current of "
        f"the group's busiest device; that one carries up to {fraction * 100:.2g}% more than the mean, in the "
        f"{branch.describe()} at {corner}."
    )


def solver_line(table):
    used = {corner: solver for corner, solver in table.solvers.items() if solver}
    if not used:
        return "The operating points came with the branch currents."
    parts = ", ".join(f"{corner} with '{solver}'" for corner, solver in used.items())
    return f"The operating points converged at {parts}, each the first of {', '.join(repr(one) for one in SOLVERS)} to converge."


def report(cell, netlist_path, gds_path, table, elements, kit, hottest):
    heading = "| element | layer | net | place um | size | current mA | limit mA | margin % | corner | branch |\n|---|---|---|---|---|---|---|---|---|---|"
    ordered = sorted(elements, key=lambda one: (one.margin, one.kind, one.place))
    carrying = [one for one in ordered if one.current_ma > 0]
    idle = len(ordered) - len(carrying)
    failing = [one for one in ordered if one.current_ma > one.limit_ma]
    least = ordered[0]
    lines = [
        f"# Current density of {cell}",
        "",
        f"The check holds every contact group, via group, wire and rppd body of {gds_path} to the current-density limits of the "
        f"SG13G2 Process Specification, Sections 2.15 and 2.8, with the branch currents of {netlist_path} in the dc bench at "
        f"vdd = {VDD:g} V at the corners {', '.join(table.corners)}.",
        "",
        f"The limits are given for 11 years at {RATED_C} C, and the corners reach {hottest:g} C.",
        "",
        "## Least margin",
        "",
        f"The least margin of {cell} is {least.margin * 100:.1f}% at ({least.place[0]:g}, {least.place[1]:g}) um, the {least.kind} "
        f"of {least.net} on {least.layer}, at {least.corner}. {len(failing)} of {len(ordered)} elements exceed their limits.",
        "",
        "## Violations",
        "",
    ]
    lines += [heading, *map(element_row, failing)] if failing else ["None."]
    lines += ["", "## Branches", "", "Each branch is held at its largest current over the corners; a positive current flows from the net into the terminals.", ""]
    lines += ["| branch | devices | current mA | corner |", "|---|---|---|---|"]
    for branch, members, current, corner in branch_rows(table):
        lines.append(f"| {branch.describe()} | {members} | {current:.4g} | {corner} |")
    lines += ["", "## Elements", "", f"Every element that carries current, least margin first. {idle} more carry no current at any corner.", ""]
    lines += [heading, *map(element_row, carrying)]
    lines += [
        "",
        "## Rules",
        "",
        f"A contact bar one contact wide counts as its length over the contact pitch of {kit.contact_pitch_um:g} um, rounded down. "
        f"The pitch is Cnt_a plus Cnt_b, and the cut sizes are Cnt_a, V1_a, Vn_a, TV1_a and TV2_a of {kit.rules}.",
        "A terminal's current divides over its contact groups by the channels beside each, which gives each npn13G2 and rppd "
        "terminal one share and an nmos end strip half the share of an inner strip.",
        f"Via groups are the cuts of one layer between the same two merged metal polygons. A net with loops is solved as a "
        f"network of {CUT_OHM:g} ohm a cut with ideal metal, and a tree by Kirchhoff's current law.",
        "A drawn shape on no loop of shapes carries the running sum of the flows along its longer side, each flow spread over "
        "its own extent there. Shapes joined in a loop carry at most half the sum of the magnitudes of their flows. A shape "
        "wholly covered by another of the same metal carries nothing of its own. A wire is held to its limit at the narrower "
        "side of each shape, and at the longer side of each junction between shapes that is a shared edge or an overlap "
        "narrower than both shapes.",
        "A wire or via group names the largest branch of its net at its corner; a contact group names its own terminal.",
        spread_line(table),
        solver_line(table),
        "",
    ]
    return "\n".join(lines), failing


def check(requests, limits=corners.LIMITS, folder=FOLDER, bench=BENCH):
    """Run the check of each (cell, netlist, layout) of requests; returns each cell's report text and failing elements,
    and writes each report to folder/cell/report.md."""
    kit = read_kit()
    chosen = list(corners.signoff_corners(limits).values())
    cells = [(cell, netlist_path, gds_path, read_netlist(netlist_path, cell), read(gds_path, kit)) for cell, netlist_path, gds_path in requests]
    simulated = simulate_cells([(netlist, Path(folder) / cell) for cell, _, _, netlist, _ in cells], chosen, bench)
    hottest = max(corner.temp for corner in chosen)
    done = []
    for (cell, netlist_path, gds_path, netlist, wiring), found in zip(cells, simulated):
        table = tabulate(netlist, found)
        elements = Check(wiring, table).elements()
        text, failing = report(cell, netlist_path, gds_path, table, elements, kit, hottest)
        write_text(Path(folder) / cell / "report.md", text)
        done.append((text, failing))
    return done


def violation(failing):
    worst = failing[0]
    x, y = worst.place
    return (
        f"{len(failing)} {'violation' if len(failing) == 1 else 'violations'} of the current limits; the worst is the {worst.kind} of {worst.net} on {worst.layer} at "
        f"({x:g}, {y:g}) um, {worst.current_ma:.4g} mA against {worst.limit_ma:.4g} mA at {worst.corner}, branch {worst.branch}"
    )
