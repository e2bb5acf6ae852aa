import datetime
import json
import math
import os
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field

import gdstk

from ..density import CUT_LIMIT_MA, MARGIN, WIRE_LIMIT
from ..netlist import PORTS, instance as kit_instance, statements
from ..record import InputError, load

PINS = {"npn13G2": ("c", "b", "e", "bn"), "rppd": ("1", "2", "bn"), "cap_cmim": ("plus", "minus"), "sg13_lv_nmos": ("d", "g", "s", "b")}
BODY = {"npn13G2": "bn", "rppd": "bn", "sg13_lv_nmos": "b"}
WIDE = ("vcc", "vee", "tail", "taild", "outp", "outn")
SUPPLIES = ("vcc", "vee")
EMITTER_DOWN = ("Q1", "Q2", "QK")
# The cascode's collector rises at its middle into the gap under the Q3 row, where only nets of its own half fall.
COLLECTOR_MIDDLE = ("Q2",)
BAR_INSET = 100

LAYER = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

GRID = 5
CUT_LAYERS = ("Via1", "Via2", "Via3")
CUT_SPACE = 220
CUT_BUCKET = 2000
GAP = 600
VERTICAL = 380
TRACK = 680
TRACK_WIDE = 1500
SPINE = 500
SPINE_WIDE = 2000
SPACE = 300
SPACE_SIGNAL = 1000
ROW_SPACE = 1000
M2_SPACE = 210
M2_SPACE_WIDE = 240
M4_SPACE = 240
WIDE_METAL = 390
VIA = 190
VIA_PITCH = 480
RING = 800
RING_CLEARANCE = 1000
FINGER_CLEARANCE = 600
# The fingers are placed from the device boxes, which hold the N+ Activ, so a box within this reach of a tie keeps its
# Activ within the 20 um of LU.b with half a micron to spare.
TIE_REACH = 19500
N_ACTIV = ("npn13G2", "sg13_lv_nmos")
CONTACT = 160
CONTACT_PITCH = 400
TAP_WIDTH = "0.78u"
ROW_LIMIT = 60000
ENCLOSURE = 60
EDGE = 5
EMITTER_UP = 500
NX_MOST = 10

CUT_LIMIT = CUT_LIMIT_MA["Via1"]
METAL1_NARROW = WIRE_LIMIT["Metal1"][1]
METAL1_LIMIT = WIRE_LIMIT["Metal1"][2]
METAL_LIMIT = WIRE_LIMIT["Metal2"][2]
SIGNAL_CUTS = 2
SIGNAL_TERMINALS = ("e", "b", "plus", "minus")
HEAD_ROWS = 2
NUDGES = 40

# rows of the offset-cancellation loop
CORRECTION = "QK"
AMPLIFIER = "QE"
LOOP_DUMMIES = 2
FILTER_MIDDLE = ("CF",)
FILTER_SIDES = (("RS",), ("RF",))
TOP_SIDES = (("RA", "RL"), ("QF",), ("RFC",), ("RFS",), ("QFS",))
LOOP = ("RF", "CF", "QE", "RA", "RL", "RFC", "QF", "RFS", "QFS", "MFS", "QK", "QES", "MES", "QKS", "MKS")


class LayoutError(RuntimeError):
    pass


class Crossing(LayoutError):
    def __init__(self, message, index, gap, stuck):
        super().__init__(message)
        self.index, self.gap, self.stuck = index, gap, stuck


@dataclass
class Instance:
    name: str
    model: str
    nets: dict
    parameters: dict
    group: str = ""
    side: str = ""
    cell: str = ""
    dummy: bool = False
    flipped: bool = False
    lift: int = 0
    strapped: tuple = ()


@dataclass
class Placed:
    instance: Instance
    x: int
    y: int
    mirrored: bool
    row: int


@dataclass
class Row:
    name: str
    middle: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    inner: int = 0
    nudges: dict = field(default_factory=dict)


@dataclass
class Pin:
    net: str
    layer: str
    box: tuple
    access: int
    direction: str
    row: int
    tie: int = None
    terminal: str = ""
    run: str = ""
    current: float = 0.0
    width: int = VERTICAL
    cuts: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    sense: int = 0


def snap(value):
    return int(round(value / GRID)) * GRID


def microns(nm):
    return f"{nm / 1000:.6g}u"


def read_netlist(path):
    """The instances of the netlist's one subcircuit, with their group and side from the name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise LayoutError(f"cannot read the netlist {path}: {error.strerror}") from error
    lines = statements(text)
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise LayoutError(f"{path} holds no single .subckt with its .ends")
    if tuple(heads[0][2:]) != PORTS:
        raise LayoutError(f"{path} has the ports {' '.join(heads[0][2:])}, not {' '.join(PORTS)}")

    found = []
    for line in lines:
        if line.startswith("."):
            continue
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise LayoutError(f"{path}: {words[0]} is no subcircuit instance of a kit device")
        try:
            model, nets, parameters = kit_instance(words, PINS)
        except ValueError as error:
            raise LayoutError(f"{path}: {error}") from None
        if any(key.lower() == "m" for key in parameters):
            raise LayoutError(f"{path}: {words[0]} has m=; write one instance a device")
        instance = Instance(words[0], model, nets, parameters)
        match = re.fullmatch(r"X([A-Z][A-Z0-9]*?)([pn]?)(\d*)", words[0])
        instance.group, instance.side = (match.group(1), match.group(2)) if match else (words[0][1:], "")
        if instance.nets.get(BODY.get(model), "vee") != "vee":
            raise LayoutError(f"{path}: the body of {words[0]} is on {instance.nets[BODY[model]]}, and the substrate is vee")
        found.append(instance)
    if not found:
        raise LayoutError(f"{path} holds no device")
    return found


def read_record(path):
    try:
        record = load(path)
    except InputError as error:
        raise LayoutError(str(error)) from error
    return {
        "cell": record["cell"], "q1_dummies": record["layout"]["q1_dummies"], "q3_dummies": record["layout"]["q3_dummies"],
        "currents": branch_currents(record),
    }


def branch_currents(record):
    """Typical dc current of one device of each group, in mA, from the record. The loop's sources mirror the ibias
    reference, so each carries ibias times its width over the mirror's."""
    try:
        tail, follower, loop = record["tail_ma"], record["follower_ma"], record["loop"]

        def mirrored(part):
            return record["ibias_ua"] / 1000 * sunk_width(part) / sunk_width(record["mirror"])

        correction, amplifier = mirrored(loop["correction"]["mos"]), mirrored(loop["amplifier"]["mos"])
        feed = mirrored(loop["follower"]["mos"])
        # Each half's correction transistors draw their share of the correction tail through Q2 and Rc.
        side = tail / 2 + correction / 2
        return {
            "Q1": tail / 2 / record["q1"]["count"], "Q2": side / record["q2"]["count"], "RC": side,
            "Q3": follower / record["q3"]["count"], "RS": follower, "QS": follower / record["sink"]["cascode"]["count"],
            "MS": follower / record["sink"]["mos"]["count"], "QT": tail / record["tail"]["cascode"]["count"],
            "MT": tail / record["tail"]["mos"]["count"], "MR": record["ibias_ua"] / 1000,
            "QK": correction / 2 / loop["correction"]["count"], "QKS": correction / loop["correction"]["cascode"]["count"],
            "MKS": correction / loop["correction"]["mos"]["count"],
            "QE": amplifier / 2 / loop["amplifier"]["count"], "RA": amplifier / 2, "RL": amplifier / 2,
            "QES": amplifier / loop["amplifier"]["cascode"]["count"], "MES": amplifier / loop["amplifier"]["mos"]["count"],
            "QF": feed / loop["follower"]["count"], "RFC": feed, "RFS": feed, "QFS": feed / loop["follower"]["cascode"]["count"],
            "MFS": feed / loop["follower"]["mos"]["count"],
        }
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise LayoutError(f"the record gives no branch currents: {error!r}") from error


def sunk_width(part):
    """The whole channel width of a group of mirror transistors, in um."""
    return part["finger_w_um"] * part["fingers"] * part["count"]


def terminal_current(instance, terminal, currents):
    """The dc current through one terminal; bases, gates, taps and bias devices carry too little to size anything."""
    if terminal in ("b", "g", "tie", "bn") or instance.dummy:
        return 0.0
    return currents.get(instance.group, 0.0)


def sense(instance, terminal):
    """+1 where the dc current enters the device at this terminal, -1 where it leaves."""
    if instance.model == "npn13G2":
        return -1 if terminal == "e" else 1
    if instance.model == "sg13_lv_nmos":
        return -1 if terminal == "s" else 1
    if instance.model == "rppd":
        return 1 if terminal == "1" else -1
    return 0


def lengthwise(current, box, cuts):
    """The largest current along a strip whose contact bar, BAR_INSET in from each end, feeds it evenly and whose cuts
    take it: the share of the bar beyond the cuts on either side."""
    low, high = box[0] + BAR_INSET, box[2] - BAR_INSET
    first, last = min(cut[0] for cut in cuts), max(cut[2] for cut in cuts)
    beyond = max(high - max(last, low), min(first, high) - low, 0)
    return current * beyond / (high - low)


def needed(current, limit):
    """Width in nm that carries the current with the margin."""
    return 10 * -(-int(current * MARGIN / limit * 1000) // 10)


def cut_count(current, least=1):
    return max(least, -(-round(current * MARGIN * 1000) // round(CUT_LIMIT * 1000)))


def fitting(size, margin=ENCLOSURE):
    """How many cuts fit side by side in a metal of this size, margin in from its edges."""
    return max(0, 1 + (size - 2 * margin - VIA) // VIA_PITCH)


def span(count):
    return VIA + (count - 1) * VIA_PITCH + 2 * ENCLOSURE


def variant(model, parameters):
    """Cell name and PCell parameters of one device variant."""

    def number(key):
        return parameters[key].rstrip("u").replace(".", "p")

    try:
        if model == "npn13G2":
            nx = int(parameters.get("Nx", "1"))
            if not 1 <= nx <= NX_MOST:
                raise LayoutError(f"an npn13G2 with Nx={nx} is not drawn; the kit's model holds Nx from 1 to {NX_MOST}")
            return f"npn13G2_nx{nx}", {"Nx": nx, "le": "0.9u", "we": "0.07u"}
        if model == "rppd":
            if int(parameters.get("b", "0")) != 0:
                raise LayoutError("a bent rppd is not drawn; give b=0 and more segments")
            return f"rppd_w{number('w')}_l{number('l')}", {"w": parameters["w"], "l": parameters["l"], "b": 0}
        if model == "cap_cmim":
            return f"cmim_w{number('w')}_l{number('l')}", {"w": parameters["w"], "l": parameters["l"]}
        if model == "sg13_lv_nmos":
            ng = int(parameters.get("ng", "1"))
            return f"nmos_w{number('w')}_l{number('l')}_ng{ng}", {"w": parameters["w"], "l": parameters["l"], "ng": ng}
        if model == "ptap1":
            return f"ptap1_w{number('w')}_l{number('l')}", {"w": parameters["w"], "l": parameters["l"]}
    except KeyError as error:
        raise LayoutError(f"a {model} lacks the parameter {error}") from error
    except ValueError as error:
        raise LayoutError(f"a {model} has a parameter that is no number: {error}") from error
    raise LayoutError(f"no PCell for {model}")


def devices(instances):
    """The PCell list: each instance's cell variant, and a substrate tap as tall as the widest nmos finger."""
    cells = {}
    for instance in instances:
        instance.cell, parameters = variant(instance.model, instance.parameters)
        cells[instance.cell] = {"name": instance.cell, "model": instance.model, "parameters": parameters}
    mos = [instance for instance in instances if instance.model == "sg13_lv_nmos"]
    if mos:
        finger = max(float(one.parameters["w"].rstrip("u")) / int(one.parameters.get("ng", "1")) for one in mos)
        name, parameters = variant("ptap1", {"w": TAP_WIDTH, "l": microns(snap(finger * 1000))})
        cells[name] = {"name": name, "model": "ptap1", "parameters": parameters}
    return list(cells.values())


def spec(netlist_path):
    return {"cells": devices(read_netlist(netlist_path))}


def centroid_order(count):
    """Which of 2 count slots hold the p side: ABBA in blocks of a quarter of the left half, mirrored and swapped in the right one."""
    if count % 4 == 0:
        left = [not count // 4 <= index < 3 * count // 4 for index in range(count)]
    else:
        left = [index % 2 == 0 for index in range(count)]
    return left + [not one for one in reversed(left)]


def common_centroid(count):
    """Whether a centroid row of count pairs puts the p and n sides at the same mean slot."""
    order = centroid_order(count)
    sides = {side: [slot for slot, p in enumerate(order) if p == side] for side in (True, False)}
    return sum(sides[True]) * len(sides[False]) == sum(sides[False]) * len(sides[True])


class Planner:
    def __init__(self, instances, record, facts):
        self.record, self.facts = record, facts
        self.groups = defaultdict(list)
        for instance in instances:
            self.groups[instance.group].append(instance)
        self.taps = 0
        self.tap_cell = next((name for name, fact in facts.items() if fact["model"] == "ptap1"), None)

    def width(self, instance):
        box = self.facts[instance.cell]["box"]
        return box[2] - box[0]

    def tap(self):
        self.taps += 1
        return Instance(f"tap{self.taps}", "ptap1", {"tie": "vee"}, {}, "tap", "", self.tap_cell, True)

    def dummy(self, like, index):
        nets = {"c": "vee", "b": "vee", "e": "vee", "bn": "vee"}
        return Instance(f"dummy_{like.group}_{index}", like.model, nets, dict(like.parameters), like.group, "", like.cell, True)

    def halves(self, members, name):
        """Pairs of p and n devices of the same index, and the devices of neither half."""
        sides = {"p": {}, "n": {}}
        for one in members:
            if one.side:
                sides[one.side][one.group, one.name[len(one.group) + 2:]] = one
        if sides["p"].keys() != sides["n"].keys() or len(sides["p"]) + len(sides["n"]) != sum(bool(one.side) for one in members):
            raise LayoutError(f"the {name} devices of the p and n halves do not pair up: {' '.join(sorted(one.name for one in members))}")
        keys = sorted(sides["p"], key=lambda key: (key[0], len(key[1]), key[1]))
        return [(sides["p"][key], sides["n"][key]) for key in keys], [one for one in members if not one.side]

    def centroid(self, group, dummies):
        members = self.groups.pop(group, [])
        if not members:
            return []
        pairs, rest = self.halves(members, group)
        if rest:
            raise LayoutError(f"the {group} row takes only p and n devices, not {' '.join(one.name for one in rest)}")
        if dummies % 2:
            raise LayoutError(f"{group} takes its dummies in pairs, one each end, not {dummies}")
        count = len(pairs)
        order, slots = centroid_order(count), [None] * (2 * count)
        for p, n in pairs:
            slot = [k for k in range(count) if slots[k] is None][0]
            slots[slot], slots[2 * count - 1 - slot] = (p, n) if order[slot] else (n, p)
        outward = [(slots[count - 1 - k], slots[count + k]) for k in range(count)]
        ends = [(self.dummy(pairs[0][0], 2 * k), self.dummy(pairs[0][0], 2 * k + 1)) for k in range(dummies // 2)]
        return [Row(group, [], outward + ends)]

    def simple(self, name, members, taps=False):
        if not members:
            return []
        pairs, middle = self.halves(members, name)
        # loop pairs outermost
        pairs.sort(key=lambda pair: pair[0].group in LOOP)
        # room for the taps
        extra = self.facts[self.tap_cell]["box"][2] - self.facts[self.tap_cell]["box"][0] + GAP if taps else 0
        rows, row, used = [], Row(name), extra
        for device in middle:
            size = self.width(device) + GAP + extra
            if used > extra and used + size > self.limit:
                rows.append(row)
                row, used = Row(f"{name}{len(rows)}"), extra
            row.middle.append(device)
            used += size
        for pair in pairs:
            size = 2 * (self.width(pair[0]) + GAP + extra)
            if used > extra and used + size > self.limit:
                rows.append(row)
                row, used = Row(f"{name}{len(rows)}"), extra
            row.pairs.append(pair)
            used += size
        rows.append(row)
        if taps:
            for row in rows:
                middle = [self.tap()]
                for device in row.middle:
                    middle += [device, self.tap()]
                row.middle = middle
                row.pairs = [one for pair in row.pairs for one in (pair, (self.tap(), self.tap()))]
        return rows

    def beside_q2(self):
        """Side passives on a collector or emitter net of Q2: the load resistors between vcc and its collectors, and the
        rest as pairs for the ends of the Q2 row."""
        q2 = self.groups.get("Q2", [])
        nets = {one.nets[pin] for one in q2 for pin in ("c", "e")} - set(SUPPLIES)
        collectors = {one.nets["c"] for one in q2}
        chosen = [one for group in sorted(self.groups) if group not in ("Q1", "Q2", "Q3") for one in self.groups[group]
                  if one.side and one.model in ("rppd", "cap_cmim") and nets & set(one.nets.values())]
        for one in chosen:
            self.groups[one.group].remove(one)
        pairs, _ = self.halves(chosen, "Q2 row")
        loads = [pair for pair in pairs if pair[0].model == "rppd" and pair[0].nets["1"] == "vcc" and pair[0].nets["2"] in collectors]
        return loads, [pair for pair in pairs if pair not in loads]

    def take(self, groups):
        return [one for group in groups for one in self.groups.pop(group, [])]

    def chain(self, members):
        """Resistors in the order of their series strings, each string from the segment whose first node ends it. Every
        second segment is drawn upside down and lifted into the box of the upright ones, so that two neighbours meet at
        the same end, and a node that no other device uses is strapped there in Metal1 instead of routed."""
        left = list(members)
        ordered = []
        while left:
            ends = {one.nets["2"] for one in left}
            start = next((one for one in left if one.nets["1"] not in ends), left[0])
            string = [start]
            left.remove(start)
            while True:
                following = [one for one in left if one.nets["1"] == string[-1].nets["2"]]
                if len(following) != 1:
                    break
                string.append(following[0])
                left.remove(following[0])

            # every second segment upside down
            for index, one in enumerate(string):
                if index % 2:
                    box = self.facts[one.cell]["box"]
                    one.flipped, one.lift = True, box[1] + box[3]

            # straps of the inner nodes
            for first, second in zip(string, string[1:]):
                net = first.nets["2"]
                if self.uses[net] == 2 and first.cell == second.cell:
                    first.strapped += ("2",)
                    second.strapped += ("1",)
                    self.straps.append((net, first.name, second.name))
            ordered += string
        return ordered

    def chained_pairs(self, members, name):
        pairs, middle = self.halves(members, name)
        if middle:
            raise LayoutError(f"the {name} takes only p and n devices, not {' '.join(one.name for one in middle)}")
        resistors = [pair for pair in pairs if pair[0].model == "rppd"]
        order = {one.name: index for index, one in enumerate(self.chain([pair[0] for pair in resistors]))}
        self.chain([pair[1] for pair in resistors])
        return sorted(resistors, key=lambda pair: order[pair[0].name]) + [pair for pair in pairs if pair[0].model != "rppd"]

    def extent(self, row):
        """Half the width of a row as place() lays it out."""
        total = sum(self.width(one) for one in row.middle) + GAP * max(0, len(row.middle) - 1)
        edge = (snap(total / 2) + GAP if row.middle else GAP // 2) + row.inner
        return edge + sum(self.width(pair[0]) + GAP for pair in row.pairs) - GAP

    def rows(self):
        self.uses = Counter(net for members in self.groups.values() for one in members for pin, net in one.nets.items()
                            if pin != BODY.get(one.model))
        self.straps = []
        loads, ends = self.beside_q2()
        core = self.centroid("Q1", self.record["q1_dummies"])
        # The correction pair takes the ends of the Q1 row: its collectors rise into the gap of c1p and c1n beside those
        # of Q1, and its emitters and bases fall into the gap below, where their source and followers rise.
        correction = self.centroid(CORRECTION, LOOP_DUMMIES)
        if core and correction:
            core[0].pairs += correction[0].pairs
        else:
            core += correction
        # Q2 takes the centroid order of Q3 with no dummies, so with equal counts each Q2 sits under the Q3 of its half.
        q2 = self.centroid("Q2", 0) or [Row("Q2")]
        q2[0].pairs += ends
        q3 = self.centroid("Q3", self.record["q3_dummies"])
        # The load resistors sit upside down beside the Q3 row's axis, their vcc heads up with the Q3 collectors and their
        # collector heads down in the gap of the Q2 collectors; the Q2 row leaves the same room at its axis.
        if loads and q3:
            for pair in loads:
                for one in pair:
                    one.flipped = True
            q3[0].pairs = loads + q3[0].pairs
            q2[0].inner = sum(self.width(pair[0]) + GAP for pair in loads)
        elif loads:
            q2[0].pairs += loads
        core += q2 if q2[0].pairs else []
        core += q3
        amplifier = self.centroid(AMPLIFIER, LOOP_DUMMIES)
        self.limit = max([ROW_LIMIT] + [self.extent(row) * 2 for row in core + amplifier])

        # The filter capacitor sits on the axis of the row over Q3, with the sink resistors beside it and each chain's
        # filter string outward from them, its output end innermost. The outputs stay in the gap under the row, and the
        # filter nodes rise into the one over it, where the amplifier's bases fall.
        filters = self.take(FILTER_MIDDLE)
        beside = [pair for groups in FILTER_SIDES for pair in self.chained_pairs(self.take(groups), "filter row")]

        # bias passives, loads and followers on top
        top = Row("top")
        for group in sorted(self.groups):
            members = self.groups[group]
            if members and not any(one.side for one in members) and all(one.model in ("rppd", "cap_cmim") for one in members):
                top.middle += self.chain(self.groups.pop(group)) if members[0].model == "rppd" else self.groups.pop(group)
        for groups in TOP_SIDES:
            top.pairs += self.chained_pairs(self.take(groups), "top row")
        passives = [group for group in sorted(self.groups) if self.groups[group] and self.groups[group][0].model in ("rppd", "cap_cmim")]
        top.pairs += self.chained_pairs(self.take(passives), "top row")

        def rest(test):
            return [one for group in sorted(self.groups) for one in self.groups[group] if test(one)]

        return (self.simple("mos", rest(lambda one: one.model == "sg13_lv_nmos"), taps=True)
                + self.simple("bias", rest(lambda one: one.model == "npn13G2"))
                + core
                + ([Row("filter", filters, beside)] if filters or beside else [])
                + amplifier
                + ([top] if top.middle or top.pairs else []))


def place(rows, facts):
    """x of every device: the middle devices centred on x = 0, pairs outward from them with the right one mirrored."""
    placed = []
    for index, row in enumerate(rows):
        widths = [facts[one.cell]["box"][2] - facts[one.cell]["box"][0] for one in row.middle]
        total = sum(widths) + GAP * max(0, len(widths) - 1)
        left = -snap(total / 2)
        for one, size in zip(row.middle, widths):
            placed.append(Placed(one, left - facts[one.cell]["box"][0], one.lift, False, index))
            left += size + GAP
        edge = (snap(total / 2) + GAP if row.middle else GAP // 2) + row.inner
        for pair, (left_one, right_one) in enumerate(row.pairs):
            edge += row.nudges.get(pair, 0)
            box = facts[left_one.cell]["box"]
            placed.append(Placed(left_one, -edge - box[2], left_one.lift, False, index))
            placed.append(Placed(right_one, edge + box[2], right_one.lift, True, index))
            edge += box[2] - box[0] + GAP
    return placed


def nudge(rows, placed, facts, crossing):
    """Move a pair of the rows beside a gap whose verticals cross one via pitch outward, with the pairs beyond it: the one
    whose falling vertical meets a rising one of a net that must lie under it, or else the rising one's. False when the
    crossing is between middle devices, which do not move."""
    under, rising, falling = constraints(crossing.gap)
    stuck = set(crossing.stuck)

    # the verticals that meet
    candidates = []
    for net in crossing.stuck:
        for other in sorted(under[net] & stuck):
            for access, size in falling[net]:
                for other_access, other_size in rising[other]:
                    if abs(access - other_access) < (size + other_size) // 2 + spacing(size, other_size):
                        candidates += [(crossing.index, access), (crossing.index - 1, other_access)]

    # the first of them on a pair
    for index, access in candidates:
        for one in placed:
            if one.row != index or one.instance.dummy:
                continue
            box = facts[one.instance.cell]["box"]
            low, high = sorted((one.x - box[0], one.x - box[2]) if one.mirrored else (one.x + box[0], one.x + box[2]))
            pairs = [k for k, pair in enumerate(rows[index].pairs) if one.instance in pair]
            if low <= access <= high and pairs:
                rows[index].nudges[pairs[0]] = rows[index].nudges.get(pairs[0], 0) + VIA_PITCH
                return True
    return False


def world(one, x, y):
    return (one.x - x if one.mirrored else one.x + x), (one.y - y if one.instance.flipped else one.y + y)


def world_box(one, box):
    (x0, y0), (x1, y1) = world(one, box[0], box[1]), world(one, box[2], box[3])
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def height_range(one, facts):
    """The bottom and top of a placed device's box, relative to the origin of its row."""
    box = facts[one.instance.cell]["box"]
    lift = one.instance.lift
    return (lift - box[3], lift - box[1]) if one.instance.flipped else (lift + box[1], lift + box[3])


def window(instance, name, terminal, terminals, emitter_half):
    """The x range of a Metal1 terminal, in the cell's own frame, where its cuts may sit clear of the emitter's vertical."""
    left, _, right, _ = terminal["box"]
    if instance.model != "npn13G2":
        return left, right
    if name == "c" and instance.group not in EMITTER_DOWN:
        return left, min(right, EMITTER_UP - emitter_half - M2_SPACE_WIDE)
    if name == "b" and instance.group in EMITTER_DOWN:
        return max(left, emitter_half + M2_SPACE_WIDE), right
    return left, right


def cut_array(instance, name, terminal, count, low, high):
    """Via1 cuts of a Metal1 terminal in the cell's own frame, then rows outward, away from the device, on a Metal1 pad.

    A resistor head or a source bar takes as many columns as it holds, for the least resistance, and a head that carries
    current takes HEAD_ROWS rows, since its cuts are in series with the resistor. An npn terminal keeps one
    column at its usual access, where the verticals of the rows above and below are planned around it, and takes two from
    the outer end of its strip only when it needs more than two cuts.
    """
    columns = fitting(high - low)
    if columns < 1:
        raise LayoutError(f"{instance.name} has no room for a cut on its terminal {name}")
    middle = (low + high) // 2
    if instance.model == "npn13G2":
        columns = 1 if count <= 2 else min(2, columns)
        middle = terminal["access"] if columns == 1 else low + span(columns) // 2
        if name == "c" and instance.group in COLLECTOR_MIDDLE and columns == 1:
            middle = (low + high) // 2
    elif instance.model not in ("rppd", "sg13_lv_nmos") or name == "g":
        columns = min(columns, count)
    rows = -(-count // columns)
    if instance.model == "rppd" and count > 1:
        rows = max(rows, HEAD_ROWS)
    _, bottom, _, top = terminal["box"]
    step = VIA_PITCH if terminal["direction"] == "up" else -VIA_PITCH
    first = (bottom + top) // 2
    cuts = []
    for row in range(rows):
        for column in range(columns):
            x = middle + (column - (columns - 1) / 2) * VIA_PITCH
            y = first + row * step
            cuts.append((snap(x - VIA / 2), snap(y - VIA / 2), snap(x + VIA / 2), snap(y + VIA / 2)))
    pads = []
    if rows > 1:
        xs = [cut[0] for cut in cuts] + [cut[2] for cut in cuts]
        ys = [cut[1] for cut in cuts] + [cut[3] for cut in cuts]
        pads.append((min(xs) - ENCLOSURE, min(min(ys) - ENCLOSURE, bottom), max(xs) + ENCLOSURE, max(max(ys) + ENCLOSURE, top)))
    return cuts, pads


def pins(placed, facts, currents=None, signal=(), rows_at=None):
    """Each terminal to route, with its current, its vertical's width and the Via1 cuts of a Metal1 terminal.

    A vertical is as wide as its current needs, its Via1 cuts need, and the Via2 cuts need where it meets its track, whose
    rows rows_at gives for the net. A dummy npn leaves by its collector alone, with its base and emitter tied to it in Metal2.
    """
    rows_at = rows_at or (lambda net: 1)

    def vertical(net, current, name=""):
        count = cut_count(current, SIGNAL_CUTS if net in signal and name in SIGNAL_TERMINALS else 1)
        return max(VERTICAL, needed(current, METAL_LIMIT), span(-(-count // max(1, rows_at(net)))))

    found = []
    for one in placed:
        terminals = facts[one.instance.cell]["terminals"]
        tied = one.instance.dummy and one.instance.model == "npn13G2"
        flows = {name: terminal_current(one.instance, name, currents or {}) for name in terminals}
        emitter_half = vertical(one.instance.nets["e"], flows["e"], "e") // 2 if "e" in terminals else 0
        for name, terminal in terminals.items():
            if (tied and name != "c") or name in one.instance.strapped:
                continue
            net = one.instance.nets[name]
            current = flows[name]
            least = SIGNAL_CUTS if net in signal and name in SIGNAL_TERMINALS else 1
            left, bottom, right, top = terminal["box"]
            direction = "down" if name == "e" and one.instance.group in EMITTER_DOWN else terminal["direction"]
            if one.instance.flipped:
                direction = {"up": "down", "down": "up"}[direction]
            cuts, pads = [], []
            if terminal["layer"] == "Metal1":
                low, high = window(one.instance, name, terminal, terminals, emitter_half)
                cuts, pads = cut_array(one.instance, name, terminal, cut_count(current, least), low, high)
                # The kit's contact bar spans the collector strip, so the share of the current that enters beyond the
                # cuts runs along the strip, which is widened outward where a narrow strip cannot carry it.
                if one.instance.model == "npn13G2" and name == "c" and current > 0:
                    along = lengthwise(current, terminal["box"], cuts)
                    grow = needed(along, METAL1_LIMIT) - (top - bottom)
                    if along * MARGIN > METAL1_NARROW and grow > 0:
                        pads.append((left, bottom, right, top + grow) if terminal["direction"] == "up" else (left, bottom - grow, right, top))
                xs = [cut[0] for cut in cuts] + [cut[2] for cut in cuts]
                local, size = (min(xs) + max(xs)) // 2, max(xs) - min(xs) + 2 * ENCLOSURE
            elif name == "e":
                local, size = (0 if direction == "down" else EMITTER_UP), 0
            else:
                local, size = terminal["access"], 0
            size = max(size, vertical(net, current, name))
            if tied:
                local, size, cuts, pads = terminal["access"], VERTICAL, [], []

            box = world_box(one, (left, bottom, right, top))
            access, _ = world(one, local, 0)

            tie = world(one, 0, (terminals["b"]["box"][1] + terminals["b"]["box"][3]) // 2)[1] if tied else None
            found.append(Pin(net, terminal["layer"], box, access, direction, one.row, tie, name, net, current, size,
                             [world_box(one, cut) for cut in cuts], [world_box(one, pad) for pad in pads], sense(one.instance, name)))
    return found


class Drawing:
    def __init__(self):
        self.shapes = defaultdict(list)
        self.cuts = defaultdict(list)

    def box(self, layer, left, bottom, right, top):
        shape = tuple(snap(value) for value in (left, bottom, right, top))
        if layer in CUT_LAYERS:
            # Two arrays of one net can overlap where two of its verticals meet one track; a cut closer than the cut
            # spacing to one drawn before would merge with it or break the spacing rule, and the metal joins them anyway.
            bucket = (shape[0] // CUT_BUCKET, shape[1] // CUT_BUCKET)
            near = [other for dx in (-1, 0, 1) for dy in (-1, 0, 1) for other in self.cuts[layer, bucket[0] + dx, bucket[1] + dy]]
            if any(other[0] < shape[2] + CUT_SPACE and shape[0] < other[2] + CUT_SPACE and other[1] < shape[3] + CUT_SPACE
                   and shape[1] < other[3] + CUT_SPACE for other in near):
                return
            self.cuts[(layer, *bucket)].append(shape)
        self.shapes[layer].append(shape)

    def vias(self, layer, left, bottom, right, top, margin=ENCLOSURE, margin_y=None):
        """An array of vias in the box, margin in from its sides and margin_y from its top and bottom."""
        counts = [max(1, fitting(size, edge)) for size, edge in ((right - left, margin), (top - bottom, margin if margin_y is None else margin_y))]
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = (left + right) / 2 + (i - (counts[0] - 1) / 2) * VIA_PITCH
                y = (bottom + top) / 2 + (j - (counts[1] - 1) / 2) * VIA_PITCH
                self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def width(run, currents=None):
    """A track's width: the base width of its net, or what its current needs on Metal3."""
    base = TRACK_WIDE if run.split(":")[0] in WIDE else TRACK
    return max(base, needed((currents or {}).get(run, 0.0), METAL_LIMIT))


def spine_width(run, currents=None):
    """A spine's width: the base width of its net, or what its current needs on Metal4 and in the Via3 cuts that take it
    to each of its tracks, as many rows as the track's width holds."""
    current = (currents or {}).get(run, 0.0)
    base = SPINE_WIDE if run.split(":")[0] in WIDE else SPINE
    rows = max(1, fitting(width(run, currents), EDGE))
    return max(base, needed(current, METAL_LIMIT), span(-(-cut_count(current) // rows)))


def mirror_key(net, placed_by_net):
    return min((name.replace("p", "", 1) if side else name, pin) for name, side, pin in placed_by_net[net])


def constraints(gap):
    """For each net of a gap, the nets whose tracks must lie below its own.

    A vertical rises from the row below to its track and another falls from the row above to its own; where two of
    different nets share an x, the rising one's track must be the lower one or the two would overlap in Metal2.
    """
    rising = {net: [(pin.access, pin.width) for pin in members if pin.direction == "up"] for net, members in gap.items()}
    falling = {net: [(pin.access, pin.width) for pin in members if pin.direction == "down"] for net, members in gap.items()}
    under = {}
    for net in gap:
        under[net] = {
            other for other in gap
            if other != net and any(abs(a - b) < (size + other_size) // 2 + spacing(size, other_size) for a, size in rising[other] for b, other_size in falling[net])
        }
    return under, rising, falling


def spacing(size, other):
    return M2_SPACE_WIDE if max(size, other) > WIDE_METAL else M2_SPACE


def order(gap, index):
    """The nets of a gap bottom up: those of the row below first, then those of both rows, then those of the row above."""
    under, rising, falling = constraints(gap)
    done, chosen = set(), []
    while len(chosen) < len(gap):
        ready = [net for net in gap if net not in done and under[net] <= done]
        if not ready:
            stuck = sorted(net for net in gap if net not in done and under[net] - done)
            raise Crossing(f"the verticals of {' and '.join(stuck)} cross in gap {index}; no order of their tracks parts them", index, gap, stuck)
        net = min(ready, key=lambda one: (0 if not falling[one] else 2 if not rising[one] else 1, one))
        done.add(net)
        chosen.append(net)
    return chosen, under


def lanes(nets, spans, under, signal):
    """Left-edge packing in the given order: each net takes the lowest lane above the nets it must clear where its run keeps
    its spacing to the runs already there. Returns each net's lane and the nets of each lane."""
    chosen, members = {}, []
    for net in nets:
        low, high = spans[net]
        first = max((chosen[other] + 1 for other in under[net]), default=0)

        def fits(other):
            space = SPACE_SIGNAL if net in signal or other in signal else SPACE
            return spans[other][0] >= high + space or low >= spans[other][1] + space

        lane = next((index for index in range(first, len(members)) if all(fits(other) for other in members[index])), len(members))
        if lane == len(members):
            members.append([])
        members[lane].append(net)
        chosen[net] = lane
    return chosen, members


def reaching(run, spines):
    """The spines a run's tracks tie to: its own, or both side spines of a split net for the run that joins them."""
    return [name for name in (run, f"{run}:left", f"{run}:right") if name in spines]


def feed(gaps, signal):
    """One-sided runs of two neighbouring gaps where one gap holds a single MIM terminal: that terminal already stacks up to
    Metal4, so it leaves its gap and the run's spine starts on it. Returns run: terminal."""
    fed = {}
    for run in sorted(signal):
        used = [index for index, gap in enumerate(gaps) if run in gap]
        if len(used) != 2 or used[1] - used[0] != 1:
            continue
        for index in used:
            members = gaps[index][run]
            if len(members) == 1 and members[0].terminal in ("plus", "minus"):
                fed[run] = members[0]
                del gaps[index][run]
                break
    return fed


def place_spines(gaps, signal, sides, users, extent, fed, currents=None, blocked=(), twins=None):
    """Metal4 spines of the runs that use more than one gap. The two halves of a split supply take one in each side margin
    and a fed run starts on its capacitor's stack. The others go where their Metal4 keeps its spacing to the spines placed
    before them and to blocked Metal4 over the gaps and rows they span: a one-sided net that crosses one row as near its
    outermost pin as that allows, the others as near the middle of their pins, and a net of the n half mirrors its twin of
    the p half where it can. Levels count gap g as 2 g and row r as 2 r + 1."""
    used = defaultdict(list)
    for index, gap in enumerate(gaps):
        for run in gap:
            used[run].append(index)
    split = {run.split(":")[0] for run in used if ":" in run}
    spined = [run for run in used if ":" in run or (run not in split and (len(used[run]) > 1 or run == "vee"))]
    spines = {run: (pin.access, spine_width(run, currents)) for run, pin in fed.items()}
    occupied = list(blocked)
    for run, pin in fed.items():
        x, size = spines[run]
        occupied.append((x - size // 2, x + size // 2, *sorted((2 * pin.row + 1, 2 * used[run][0]))))

    # split supplies in the margins
    margin = [run for run in spined if run not in spines and (":" in run or run == "vee")]
    for column, sign in (([run for run in margin if run.endswith(":left") or run == "vee"], -1), ([run for run in margin if run.endswith(":right")], 1)):
        offset = extent + 2 * SPACE
        for run in sorted(column):
            size = spine_width(run, currents)
            spines[run] = (sign * (offset + size // 2), size)
            occupied.append((spines[run][0] - size // 2, spines[run][0] + size // 2, 0, 2 * len(gaps)))
            offset += size + SPACE

    def key(run):
        return mirror_key(run, users), sides[run] != {"p"}

    # the others inside, p before n
    for run in sorted((run for run in spined if run not in spines), key=key):
        size = spine_width(run, currents)
        first, last = 2 * min(used[run]), 2 * max(used[run])
        accesses = sorted(pin.access for index in used[run] for pin in gaps[index][run])
        if run in signal and last - first == 2:
            preferred = accesses[0] if sides[run] == {"p"} else accesses[-1]
        else:
            preferred = accesses[len(accesses) // 2]
        if (twins or {}).get(run) in spines:
            preferred = -spines[twins[run]][0]
        x = free_x(preferred, size, first, last, occupied)
        spines[run] = (x, size)
        occupied.append((x - size // 2, x + size // 2, first, last))
    return spines


def free_x(preferred, size, first, last, occupied):
    """The x nearest the preferred one where a spine of this size over these levels clears the occupied Metal4."""
    reach = size // 2 + M4_SPACE + GRID
    walls = [(GRID * math.floor((low - reach) / GRID), GRID * math.ceil((high + reach) / GRID))
             for low, high, lowest, highest in occupied if lowest <= last and first <= highest]
    candidates = [snap(preferred)] + [edge for wall in walls for edge in wall]
    good = [x for x in candidates if not any(low < x < high for low, high in walls)]
    return min(good, key=lambda x: (abs(x - preferred), x))


def spine_extent(spine, spines, tracks, anchors):
    ys = [track[1] for run in tracks if spine in reaching(run, spines) for track in tracks[run]] + anchors.get(spine, [])
    if not ys:
        raise LayoutError(f"the spine {spine} ties to no track")
    return min(ys), max(ys)


def check_metal4(spines, tracks, anchors, placed, facts, currents=None):
    """Spines of different nets, and the Metal4 of the MIM capacitors' terminals, must keep their spacing."""
    shapes = []
    for spine, (x, size) in spines.items():
        low, high = spine_extent(spine, spines, tracks, anchors)
        net = spine.split(":")[0]
        end = max([width(run, currents) for run in tracks if spine in reaching(run, spines)], default=width(net)) // 2
        shapes.append((net, x - size // 2, low - end, x + size // 2, high + end))
    for pin in pins([one for one in placed if one.instance.model == "cap_cmim"], facts):
        shapes.append((pin.net, *pin.box))
    for index, (net, *box) in enumerate(shapes):
        for other, *near in shapes[index + 1:]:
            if net != other and box[0] < near[2] + M4_SPACE and near[0] < box[2] + M4_SPACE and box[1] < near[3] + M4_SPACE and near[1] < box[3] + M4_SPACE:
                raise LayoutError(f"the Metal4 of {net} and {other} come within {M4_SPACE} nm of each other")


def twins(placed, sides):
    """Each one-sided net and the net that the same terminal of the same device of the other half is on."""
    by_key = {(one.instance.group, one.instance.side, one.instance.name[len(one.instance.group) + 2:]): one.instance for one in placed if one.instance.side}
    found = {}
    for (group, side, index), instance in by_key.items():
        other = by_key.get((group, "n", index)) if side == "p" else None
        for pin, net in instance.nets.items():
            if other and sides.get(net) == {"p"} and sides.get(other.nets[pin]) == {"n"}:
                found[net], found[other.nets[pin]] = other.nets[pin], net
    return found


def across(rows, found, sides):
    """Rows whose emitters on one net of both halves lie together, with no other emitter between them: that net runs over
    the row in Metal3, straight on those emitters, and one vertical on the axis takes it to the gap beside the row where
    the net has pins, or else towards its other pins. Returns row: (net, y, xs, reach) and the pins left to route."""
    runs = {}
    for index in range(len(rows)):
        emitters = [pin for pin in found if pin.row == index and pin.terminal == "e"]
        for net in sorted({pin.net for pin in emitters}):
            own = [pin for pin in emitters if pin.net == net]
            xs = sorted(pin.access for pin in own)
            between = [pin for pin in emitters if pin.net != net and xs[0] <= pin.access <= xs[-1]]
            if len(own) > 1 and {"p", "n"} <= sides[net] and not between:
                box = own[0].box
                reach = min(pin.box[3] - pin.box[1] for pin in own) // 2 - ENCLOSURE
                current = sum(pin.current for pin in own)
                runs[index] = (net, (box[1] + box[3]) // 2, xs, reach, current)
                break
    found = [pin for pin in found if not (pin.terminal == "e" and pin.row in runs and pin.net == runs[pin.row][0])]
    for index, (net, y, xs, _, current) in runs.items():
        below = any(pin.net == net and pin.row + (pin.direction == "up") == index for pin in found)
        above = any(pin.net == net and pin.row + (pin.direction == "up") == index + 1 for pin in found)
        downward = below or (not above and any(pin.net == net and pin.row < index for pin in found))
        size = max(VERTICAL, needed(current, METAL_LIMIT))
        found.append(Pin(net, "Metal2", (-size // 2, y - 250, size // 2, y + 250), 0, "down" if downward else "up", index, None, "axis", net, current, size))
    return {index: run[:4] for index, run in runs.items()}, found


def split_supplies(found):
    """Supplies split into a left and a right run, whole in the gap that draws the most current, where the port is."""
    for net in SUPPLIES:
        drawn = defaultdict(float)
        for pin in found:
            if pin.net == net:
                drawn[pin.row + (pin.direction == "up")] += pin.current
        whole = max(sorted(drawn), key=lambda index: drawn[index]) if drawn else None
        for pin in found:
            if pin.net == net and len(drawn) > 1 and pin.row + (pin.direction == "up") != whole:
                pin.run = f"{net}:{'left' if pin.access < 0 else 'right'}"
    return found


def run_currents(found):
    """The largest current that any wire of a run carries. A run in one gap is one bar, so the largest sum of its pins'
    currents from either end is exact. A run over several gaps is held to all its pins' current for a supply, and to half
    of it elsewhere, where as much flows in as out."""
    members, total = defaultdict(list), defaultdict(float)
    for pin in found:
        members[pin.run].append(pin)
        total[pin.run] += pin.current
        if pin.run != pin.net:
            total[pin.net] += pin.current
    flows = {}
    for run, value in total.items():
        net = run.split(":")[0]
        pins_of = members.get(run, [])
        if net not in SUPPLIES and pins_of and len({pin.row + (pin.direction == "up") for pin in pins_of}) == 1:
            running, largest = 0.0, 0.0
            for pin in sorted(pins_of, key=lambda one: one.access):
                running += pin.sense * pin.current
                largest = max(largest, abs(running))
            flows[run] = largest
        else:
            flows[run] = value if net in SUPPLIES else value / 2
    return flows


def route(rows, placed, facts, drawing, currents=None):
    """Stack gaps and rows, and draw tracks, verticals and spines. Returns each net's tracks, the spines and the block's box.

    A gap lies between two rows and takes the rising terminals of the row below and the falling ones of the row above,
    so a net of two neighbouring rows stays in the one gap between them.
    """
    users = defaultdict(set)
    for one in placed:
        for pin, net in one.instance.nets.items():
            if pin != BODY.get(one.instance.model) and not one.instance.dummy:
                users[net].add((one.instance.name, one.instance.side, pin))
    # A net's half is that of its devices outside the loop, if it has any: each filter string senses the output of the
    # other half through half a megohm, and the output stays a net of the half that drives it.
    groups = {one.instance.name: one.instance.group for one in placed}
    main = {net: {member for member in members if groups[member[0]] not in LOOP} for net, members in users.items()}
    sides = {net: {side for _, side, _ in (main.get(net) or users[net])} for net in set(users) | {"vee"}}
    signal = {net for net, found_sides in sides.items() if found_sides in ({"p"}, {"n"})}
    # The loop's own nets carry its slow correction alone, so they take the plain spacing of the bias nets.
    fast = {net for net in signal if main.get(net)}
    # currents of the runs first, then the verticals that their tracks' widths call for
    _, found = across(rows, split_supplies(pins(placed, facts, currents, signal)), sides)
    flows = run_currents(found)

    def rows_at(net):
        return fitting(min(width(run, flows) for run in flows if run.split(":")[0] == net), EDGE) if net in flows else 1

    overs, found = across(rows, split_supplies(pins(placed, facts, currents, signal, rows_at)), sides)

    gaps = [defaultdict(list) for _ in range(len(rows) + 1)]
    for pin in found:
        gaps[pin.row + (pin.direction == "up")][pin.run].append(pin)
    extent = 0
    for one in placed:
        box = facts[one.instance.cell]["box"]
        extent = max(extent, abs(one.x + box[0]), abs(one.x + box[2])) if not one.mirrored else max(extent, abs(one.x - box[0]), abs(one.x - box[2]))
    fed = feed(gaps, signal)
    stacks = [(pin.box[0], pin.box[2], 2 * pin.row + 1, 2 * pin.row + 1) for pin in pins([one for one in placed if one.instance.model == "cap_cmim"], facts)]
    spines = place_spines(gaps, signal, sides, users, extent, fed, flows, stacks, twins(placed, sides))

    # lanes of each gap, then the row above it
    row_boxes = []
    for index in range(len(rows)):
        members = [one for one in placed if one.row == index]
        row_boxes.append((min(height_range(one, facts)[0] for one in members), max(height_range(one, facts)[1] for one in members)))
    tracks, y, shift = defaultdict(list), 0, {}
    for index, gap in enumerate(gaps):
        spans = {}
        for run, members in gap.items():
            xs = [edge for pin in members for edge in (pin.access - pin.width // 2 + 250, pin.access + pin.width // 2 - 250)]
            for spine in reaching(run, spines):
                x, size = spines[spine]
                xs += [x - size // 2 + 250, x + size // 2 - 250]
            spans[run] = (min(xs) - 250, max(xs) + 250)
        runs, under = order(gap, index)
        chosen, stacked = lanes(runs, spans, under, fast)
        start, bases = y, []
        for lane, members in enumerate(stacked):
            near = fast & set(members) or (lane and fast & set(stacked[lane - 1]))
            y += SPACE_SIGNAL if lane and near else SPACE
            size = max(width(run, flows) for run in members)
            bases.append(y + size // 2)
            y += size
        y = max(y + SPACE, start + ROW_SPACE)
        for run, lane in sorted(chosen.items()):
            tracks[run].append([index, bases[lane], spans[run][0], spans[run][1]])
        if index < len(rows):
            bottom, top = row_boxes[index]
            shift[index] = y - bottom
            for one in placed:
                if one.row == index:
                    one.y = y - bottom + one.instance.lift
            y += top - bottom
    height = y
    anchors = {run: [(pin.box[1] + pin.box[3]) // 2 + shift[pin.row]] for run, pin in fed.items()}
    check_metal4(spines, tracks, anchors, placed, facts, flows)

    for index, (net, over_y, xs, reach) in overs.items():
        over_y += shift[index]
        half = width(net, flows) // 2
        axis = max(VERTICAL, needed(flows.get(net, 0.0), METAL_LIMIT)) // 2
        low, high = min(xs[0], 0) - 500, max(xs[-1], 0) + 500
        tracks[net].append([len(gaps) + index, over_y, low, high])
        for x in xs:
            drawing.vias("Via2", x - 500, over_y - min(half, reach), x + 500, over_y + min(half, reach))
        drawing.vias("Via2", -axis, over_y - half, axis, over_y + half)
        drawing.box("Metal2", -axis, over_y - half - 100, axis, over_y + half + 100)
        drawing.box("Metal3", low, over_y - half, high, over_y + half)

    verticals = defaultdict(list)
    for pin in found:
        if any(pin is one for one in fed.values()):
            continue
        lift = shift[pin.row]
        pin.box = (pin.box[0], pin.box[1] + lift, pin.box[2], pin.box[3] + lift)
        if pin.tie is not None:
            pin.tie += lift
        index = pin.row + (pin.direction == "up")
        track_y = next(track for track in tracks[pin.run] if track[0] == index)[1]
        half_track = width(pin.run, flows) // 2
        middle = (pin.box[1] + pin.box[3]) // 2
        x0, x1 = pin.access - pin.width // 2, pin.access + pin.width // 2
        start = middle
        if pin.cuts:
            cuts = [(left, bottom + lift, right, top + lift) for left, bottom, right, top in pin.cuts]
            for cut in cuts:
                drawing.box("Via1", *cut)
            for left, bottom, right, top in pin.pads:
                drawing.box("Metal1", left, bottom + lift, right, top + lift)
            start = min(cut[1] for cut in cuts) - 5 if pin.direction == "up" else max(cut[3] for cut in cuts) + 5
        if pin.tie is not None:
            drawing.box("Via1", pin.access - VIA // 2, middle - VIA // 2, pin.access + VIA // 2, middle + VIA // 2)
            drawing.box("Via1", pin.access - VIA // 2, pin.tie - VIA // 2, pin.access + VIA // 2, pin.tie + VIA // 2)
            start = pin.tie - 100
        # The track's cuts sit EDGE in from its sides, where the track's length gives the endcap, so the vertical runs to its far side.
        end = track_y + half_track if pin.direction == "up" else track_y - half_track
        drawing.box("Metal2", x0, min(start, end), x1, max(start, end))
        drawing.vias("Via2", x0, track_y - half_track, x1, track_y + half_track, margin_y=EDGE)
        verticals[index, pin.run].append((x0, x1, track_y - half_track, track_y + half_track))

    # join close verticals of one run
    for members in verticals.values():
        members.sort()
        for (_, right, bottom, top), (left, _, _, _) in zip(members, members[1:]):
            if right < left < right + M2_SPACE_WIDE:
                drawing.box("Metal2", right, bottom, left, top)

    for run, runs in tracks.items():
        half = width(run, flows) // 2
        for index, track_y, low, high in runs:
            if index >= len(gaps):
                continue
            for spine in reaching(run, spines):
                x, size = spines[spine]
                drawing.vias("Via3", x - size // 2, track_y - half, x + size // 2, track_y + half, margin_y=EDGE)
            drawing.box("Metal3", low, track_y - half, high, track_y + half)

    box = [-extent, 0, extent, height]
    for spine, (x, size) in spines.items():
        low, high = spine_extent(spine, spines, tracks, anchors)
        end = max(width(run, flows) for run in tracks if spine in reaching(run, spines)) // 2
        drawing.box("Metal4", x - size // 2, low - end, x + size // 2, high + end)
        box = [min(box[0], x - size // 2), 0, max(box[2], x + size // 2), height]
    return tracks, spines, box, anchors, flows, found


def farthest(box, tie):
    """The distance from the farthest corner of a box to the nearest point of a tie's box."""
    x_far = max(tie[0] - box[0], box[2] - tie[2], 0)
    y_far = max(tie[1] - box[1], box[3] - tie[3], 0)
    return math.hypot(x_far, y_far)


def free_gaps(obstacles, low, high, clearance):
    """The ranges of y between low and high that no obstacle comes within clearance of."""
    gaps, edge = [], low
    for bottom, top in sorted(obstacles):
        if bottom - clearance > edge:
            gaps.append((edge, bottom - clearance))
        edge = max(edge, top + clearance)
    if high > edge:
        gaps.append((edge, high))
    return gaps


def fingers(outer, placed, facts, drawing):
    """Centres of the ring's fingers: contacted ptap strips across the block, in the gaps between rows, wherever the box
    of a device with N+ Activ lies beyond the reach of the ring's bottom and top sides and of every tap."""
    sides = [(outer[0], outer[1], outer[2], outer[1] + RING), (outer[0], outer[3] - RING, outer[2], outer[3])]
    taps = [world_box(one, facts[one.instance.cell]["box"]) for one in placed if facts[one.instance.cell]["model"] == "ptap1"]
    boxes = sorted((world_box(one, facts[one.instance.cell]["box"]), one.instance.name) for one in placed
                   if facts[one.instance.cell]["model"] in N_ACTIV)
    left = [(box, name) for box, name in boxes if min(farthest(box, tie) for tie in sides + taps) > TIE_REACH]

    # the centres the gaps allow
    obstacles = [(box[1], box[3]) for box in [world_box(one, facts[one.instance.cell]["box"]) for one in placed] + drawing.shapes["Metal1"]]
    margin = FINGER_CLEARANCE + 100 + RING // 2
    allowed = [(snap(bottom + margin + GRID), snap(top - margin - GRID)) for bottom, top in free_gaps(obstacles, outer[1] + RING, outer[3] - RING, 0)
               if top - bottom >= 2 * margin + 2 * GRID]

    # fewest fingers, each as high as the lowest box left allows
    centres = []
    for box, name in sorted(left, key=lambda item: item[0][1]):
        if any(farthest(box, (outer[0], centre - RING // 2, outer[2], centre + RING // 2)) <= TIE_REACH for centre in centres):
            continue
        low, high = box[3] - TIE_REACH - RING // 2, box[1] + TIE_REACH + RING // 2
        fits = [min(top, high) for bottom, top in allowed if min(top, high) >= max(bottom, low)]
        if not fits:
            raise LayoutError(f"no gap between rows lies within {TIE_REACH / 1000:g} um of {name} for a finger of the guard ring")
        centres.append(max(fits))
    return centres


def guard_ring(drawing, box, spines, tracks, anchors, placed, facts):
    """A contacted ptap ring around the block with fingers across it, tied to each vee spine at its bottom side."""
    outer = [box[0] - RING_CLEARANCE - RING, box[1] - RING_CLEARANCE - RING, box[2] + RING_CLEARANCE + RING, box[3] + RING_CLEARANCE + RING]
    sides = [
        (outer[0], outer[1], outer[2], outer[1] + RING),
        (outer[0], outer[3] - RING, outer[2], outer[3]),
        (outer[0], outer[1], outer[0] + RING, outer[3]),
        (outer[2] - RING, outer[1], outer[2], outer[3]),
    ]
    across = fingers(outer, placed, facts, drawing)
    for centre in across:
        sides.append((outer[0], centre - RING // 2, outer[2], centre + RING // 2))
    for side in sides:
        drawing.box("Activ", *side)
        drawing.box("Metal1", *side)
        drawing.box("pSD", side[0] - 100, side[1] - 100, side[2] + 100, side[3] + 100)
    half = CONTACT // 2
    for y in (outer[1] + RING // 2, outer[3] - RING // 2):
        x = outer[0] + RING // 2
        while x <= outer[2] - RING // 2:
            drawing.box("Cont", x - half, y - half, x + half, y + half)
            x += CONTACT_PITCH
    for x in (outer[0] + RING // 2, outer[2] - RING // 2):
        y = outer[1] + RING // 2 + CONTACT_PITCH
        while y <= outer[3] - RING // 2 - CONTACT_PITCH:
            drawing.box("Cont", x - half, y - half, x + half, y + half)
            y += CONTACT_PITCH
    for y in across:
        x = outer[0] + RING + CONTACT_PITCH
        while x <= outer[2] - RING - CONTACT_PITCH:
            drawing.box("Cont", x - half, y - half, x + half, y + half)
            x += CONTACT_PITCH

    for spine in reaching("vee", spines):
        x, size = spines[spine]
        lowest, _ = spine_extent(spine, spines, tracks, anchors)
        tie = (x - size // 2, outer[1], x + size // 2, outer[1] + RING)
        drawing.box("Metal4", tie[0], tie[1], tie[2], lowest)
        for metal in ("Metal2", "Metal3"):
            drawing.box(metal, *tie)
        for via in ("Via1", "Via2", "Via3"):
            drawing.vias(via, *tie)
    return outer, across


def straps(links, placed, facts, drawing):
    """Metal1 straps between the heads that the strings join; returns net: the middle of its strap, for the label."""
    at = {one.instance.name: one for one in placed}
    found = {}
    for net, first, second in links:
        heads = [world_box(at[name], facts[at[name].instance.cell]["terminals"][terminal]["box"]) for name, terminal in ((first, "2"), (second, "1"))]
        box = (min(head[0] for head in heads), max(head[1] for head in heads), max(head[2] for head in heads), min(head[3] for head in heads))
        drawing.box("Metal1", *box)
        found[net] = (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))
    return found


def label(drawing, labels, tracks, nets, flows=None, strapped=None):
    """Text on Metal3 over the first track of every net, or on Metal1 over the strap of a net that has none, so that
    benches and the current check can name it; ports get a pin box as well."""
    for net in [*PORTS, *sorted(nets - set(PORTS))]:
        if net not in nets:
            continue
        if net not in tracks and net in (strapped or {}):
            labels.append((net, "Metal1", *strapped[net], False))
            continue
        if net not in tracks:
            raise LayoutError(f"the net {net} has no track to carry its label")
        index, track_y, low, high = min(tracks[net], key=lambda track: track[0])
        x = snap((low + high) / 2)
        labels.append((net, "Metal3", x, track_y, net in PORTS))
        if net in PORTS:
            half = width(net, flows) // 2
            drawing.box(("pin", "Metal3"), x - 250, track_y - half, x + 250, track_y + half)


def layout(record_path, netlist_path, devices_json):
    """The placements, shapes and labels of the cell, before any GDS is written."""
    record = read_record(record_path)
    instances = read_netlist(netlist_path)
    try:
        with open(devices_json) as handle:
            facts = json.load(handle)["cells"]
    except OSError as error:
        raise LayoutError(f"cannot read the device cells' facts {devices_json}: {error.strerror}") from error
    except (ValueError, KeyError) as error:
        raise LayoutError(f"the device cells' facts {devices_json} are garbled: {error}") from error
    for instance in instances:
        instance.cell, _ = variant(instance.model, instance.parameters)
        if instance.cell not in facts:
            raise LayoutError(f"{devices_json} has no cell {instance.cell} for {instance.name}; run the PCell step again")
    planner = Planner(instances, record, facts)
    rows = planner.rows()
    for _ in range(NUDGES):
        placed = place(rows, facts)
        drawing, labels = Drawing(), []
        try:
            tracks, spines, box, anchors, flows, routed = route(rows, placed, facts, drawing, record["currents"])
            break
        except Crossing as crossing:
            if not nudge(rows, placed, facts, crossing):
                raise
    else:
        raise LayoutError(f"the verticals still cross after {NUDGES} pairs were moved outward")
    strapped = straps(planner.straps, placed, facts, drawing)
    ring, across = guard_ring(drawing, box, spines, tracks, anchors, placed, facts)
    nets = {net for one in instances for net in one.nets.values()}
    label(drawing, labels, tracks, nets, flows, strapped)
    return {"record": record, "instances": instances, "rows": rows, "placed": placed, "drawing": drawing, "labels": labels, "ring": ring, "fingers": across,
            "tracks": tracks, "spines": spines, "flows": flows, "facts": facts, "pins": routed}


def build(record_path, netlist_path, devices_gds, devices_json, out_gds):
    made = layout(record_path, netlist_path, devices_json)
    try:
        library = gdstk.read_gds(devices_gds)
    except Exception as error:
        raise LayoutError(f"cannot read the device cells {devices_gds}: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    top = gdstk.Cell(made["record"]["cell"])
    for one in made["placed"]:
        if one.instance.cell not in cells:
            raise LayoutError(f"{devices_gds} has no cell {one.instance.cell}")
        origin = (one.x / 1000, one.y / 1000)
        # gdstk reflects y first and then rotates: a mirror in x is a reflection and a half turn, a flip in y the
        # reflection alone, and both the half turn alone.
        turned = one.mirrored != one.instance.flipped
        top.add(gdstk.Reference(cells[one.instance.cell], origin, rotation=math.pi if one.mirrored else 0, x_reflection=turned))
    for layer, boxes in made["drawing"].shapes.items():
        number, datatype = PIN[layer[1]] if isinstance(layer, tuple) else LAYER[layer]
        for left, bottom, right, top_y in boxes:
            top.add(gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top_y / 1000), layer=number, datatype=datatype))
    for net, metal, x, y, port in made["labels"]:
        number, texttype = TEXT[metal]
        top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=texttype))
        if port:
            number, texttype = PIN[metal]
            top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=texttype))

    # gdstk gives the dependencies in no fixed order and stamps the stream with the time, so the cells go by name and
    # the stamp is fixed, which keeps the stream of one build like the next.
    out = gdstk.Library(made["record"]["cell"], unit=1e-6, precision=1e-9)
    out.add(top, *sorted(top.dependencies(True), key=lambda cell: cell.name))
    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    partial = f"{out_gds}.partial"
    out.write_gds(partial, timestamp=datetime.datetime(1970, 1, 1))
    os.replace(partial, out_gds)
    return made
