import json
import os
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field

import gdstk

from ..netlist import LABELLED, PORTS

PINS = {"npn13G2": ("c", "b", "e", "bn"), "rppd": ("1", "2", "bn"), "cap_cmim": ("plus", "minus"), "sg13_lv_nmos": ("d", "g", "s", "b")}
BODY = {"npn13G2": "bn", "rppd": "bn", "sg13_lv_nmos": "b"}
WIDE = ("vcc", "vee", "tail", "taild", "outp", "outn")

LAYER = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

GRID = 5
GAP = 600
VERTICAL = 400
TRACK = 500
TRACK_WIDE = 1500
SPINE = 500
SPINE_WIDE = 2000
SPACE = 500
VIA = 190
VIA_PITCH = 480
RING = 800
RING_CLEARANCE = 2000
CONTACT = 160
CONTACT_PITCH = 400
TAP_WIDTH = "0.78u"
ROW_LIMIT = 60000


class LayoutError(RuntimeError):
    pass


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


@dataclass
class Pin:
    net: str
    layer: str
    box: tuple
    access: int
    direction: str
    row: int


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
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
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
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1] if plain else ""
        if model not in PINS:
            raise LayoutError(f"{path}: {words[0]} uses {model or 'no model'}, which the layout does not draw")
        if len(plain) - 1 != len(PINS[model]):
            raise LayoutError(f"{path}: {words[0]} has {len(plain) - 1} nodes, and {model} has {len(PINS[model])}")
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if any(key.lower() == "m" for key in parameters):
            raise LayoutError(f"{path}: {words[0]} has m=; write one instance a device")
        instance = Instance(words[0], model, dict(zip(PINS[model], plain[:-1])), parameters)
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
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise LayoutError(f"cannot read the sizing record {path}: {error.strerror}") from error
    except ValueError as error:
        raise LayoutError(f"the sizing record {path} is no JSON: {error}") from error
    try:
        return {"cell": str(record["cell"]), "q1_dummies": int(record["layout"]["q1_dummies"]), "q3_dummies": int(record["layout"]["q3_dummies"])}
    except (KeyError, TypeError, ValueError) as error:
        raise LayoutError(f"the sizing record {path} lacks cell, layout.q1_dummies or layout.q3_dummies") from error


def variant(model, parameters):
    """Cell name and PCell parameters of one device variant."""

    def number(key):
        return parameters[key].rstrip("u").replace(".", "p")

    try:
        if model == "npn13G2":
            nx = int(parameters.get("Nx", "1"))
            if nx != 1:
                raise LayoutError(f"an npn13G2 with Nx={nx} is not drawn; the rows take Nx=1")
            return "npn13G2_nx1", {"Nx": nx, "le": "0.9u", "we": "0.07u"}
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
    """Which of 2 count slots hold the p side: ABBA in the left half, mirrored and swapped in the right one."""
    if count % 4 == 0:
        left = [index % 4 in (0, 3) for index in range(count)]
    else:
        left = [index % 2 == 0 for index in range(count)]
    return left + [not one for one in reversed(left)]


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
        rows, row, used = [], Row(name), 0
        for device in middle:
            size = self.width(device) + GAP
            if used and used + size > self.limit:
                rows.append(row)
                row, used = Row(f"{name}{len(rows)}"), 0
            row.middle.append(device)
            used += size
        for pair in pairs:
            size = 2 * (self.width(pair[0]) + GAP)
            if used and used + size > self.limit:
                rows.append(row)
                row, used = Row(f"{name}{len(rows)}"), 0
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

    def rows(self):
        q1 = self.groups.get("Q1", [])
        self.limit = max(ROW_LIMIT, (len(q1) + self.record["q1_dummies"]) * (self.width(q1[0]) + GAP) if q1 else 0)
        core = self.centroid("Q1", self.record["q1_dummies"])
        core += self.simple("Q2", self.groups.pop("Q2", []))
        core += self.centroid("Q3", self.record["q3_dummies"])

        def rest(test):
            return [one for group in sorted(self.groups) for one in self.groups[group] if test(one)]

        return (self.simple("mos", rest(lambda one: one.model == "sg13_lv_nmos"), taps=True)
                + self.simple("bias", rest(lambda one: one.model == "npn13G2"))
                + core
                + self.simple("passives", rest(lambda one: one.model in ("rppd", "cap_cmim") and one.side))
                + self.simple("bias_passives", rest(lambda one: one.model in ("rppd", "cap_cmim") and not one.side)))


def place(rows, facts):
    """x of every device: the middle devices centred on x = 0, pairs outward from them with the right one mirrored."""
    placed = []
    for index, row in enumerate(rows):
        widths = [facts[one.cell]["box"][2] - facts[one.cell]["box"][0] for one in row.middle]
        total = sum(widths) + GAP * max(0, len(widths) - 1)
        left = -snap(total / 2)
        for one, size in zip(row.middle, widths):
            placed.append(Placed(one, left - facts[one.cell]["box"][0], 0, False, index))
            left += size + GAP
        edge = snap(total / 2) + GAP if row.middle else GAP // 2
        for left_one, right_one in row.pairs:
            box = facts[left_one.cell]["box"]
            placed.append(Placed(left_one, -edge - box[2], 0, False, index))
            placed.append(Placed(right_one, edge + box[2], 0, True, index))
            edge += box[2] - box[0] + GAP
    return placed


def world(one, x, y):
    return (one.x - x if one.mirrored else one.x + x), one.y + y


def pins(placed, facts):
    found = []
    for one in placed:
        for name, terminal in facts[one.instance.cell]["terminals"].items():
            left, bottom, right, top = terminal["box"]
            (x0, y0), (x1, y1) = world(one, left, bottom), world(one, right, top)
            access, _ = world(one, terminal["access"], 0)
            box = (min(x0, x1), y0, max(x0, x1), y1)
            found.append(Pin(one.instance.nets[name], terminal["layer"], box, access, terminal["direction"], one.row))
    return found


class Drawing:
    def __init__(self):
        self.shapes = defaultdict(list)

    def box(self, layer, left, bottom, right, top):
        self.shapes[layer].append(tuple(snap(value) for value in (left, bottom, right, top)))

    def vias(self, layer, left, bottom, right, top, margin=60):
        """An array of vias in the box, margin in from its edges."""
        counts = [max(1, 1 + (size - 2 * margin - VIA) // VIA_PITCH) for size in (right - left, top - bottom)]
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = (left + right) / 2 + (i - (counts[0] - 1) / 2) * VIA_PITCH
                y = (bottom + top) / 2 + (j - (counts[1] - 1) / 2) * VIA_PITCH
                self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def width(net):
    return TRACK_WIDE if net in WIDE else TRACK


def mirror_key(net, placed_by_net):
    return min((name.replace("p", "", 1) if side else name, pin) for name, side, pin in placed_by_net[net])


def lanes(spans):
    """Left-edge packing: nets whose spans along x keep SPACE apart share a lane. Returns each net's lane and the lanes' widths."""
    ends, sizes, chosen = [], [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        lane = next((index for index, end in enumerate(ends) if end + SPACE <= low), len(ends))
        if lane == len(ends):
            ends.append(high)
            sizes.append(width(net))
        ends[lane], sizes[lane] = high, max(sizes[lane], width(net))
        chosen[net] = lane
    return chosen, sizes


def route(rows, placed, facts, drawing):
    """Stack channels and rows, and draw tracks, verticals and spines. Returns each net's tracks and the block's box."""
    found = pins(placed, facts)
    channels = [defaultdict(list) for _ in range(2 * len(rows))]
    for pin in found:
        channels[2 * pin.row + (pin.direction == "up")][pin.net].append(pin)

    users = defaultdict(set)
    for one in placed:
        for pin, net in one.instance.nets.items():
            if pin != BODY.get(one.instance.model) and not one.instance.dummy:
                users[net].add((one.instance.name, one.instance.side, pin))
    extent = 0
    for one in placed:
        box = facts[one.instance.cell]["box"]
        extent = max(extent, abs(one.x + box[0]), abs(one.x + box[2])) if not one.mirrored else max(extent, abs(one.x - box[0]), abs(one.x - box[2]))

    # spines in the margins
    count = Counter(net for channel in channels for net in channel)
    spined = [net for net in count if count[net] > 1 or net == "vee"]
    sides = {net: {side for _, side, _ in users[net]} for net in spined}
    left = sorted((net for net in spined if sides[net] == {"p"}), key=lambda net: mirror_key(net, users))
    right = sorted((net for net in spined if sides[net] == {"n"}), key=lambda net: mirror_key(net, users))
    shared = sorted(net for net in spined if sides[net] not in ({"p"}, {"n"}))
    spines = {}
    for column, sign in ((left + shared[0::2], -1), (right + shared[1::2], 1)):
        offset = extent + 2 * SPACE
        for net in column:
            size = SPINE_WIDE if net in WIDE else SPINE
            spines[net] = (sign * (offset + size // 2), size)
            offset += size + SPACE

    # track spans, then lanes
    row_boxes = []
    for index in range(len(rows)):
        members = [one for one in placed if one.row == index]
        row_boxes.append((min(facts[one.instance.cell]["box"][1] for one in members), max(facts[one.instance.cell]["box"][3] for one in members)))
    tracks, y = defaultdict(list), 0
    for index, channel in enumerate(channels):
        spans = {}
        for net, members in channel.items():
            xs = [pin.access for pin in members]
            if net in spines:
                x, size = spines[net]
                xs += [x - size // 2 + 250, x + size // 2 - 250]
            spans[net] = (min(xs) - 250, max(xs) + 250)
        chosen, sizes = lanes(spans)
        bases = []
        for size in sizes:
            y += SPACE
            bases.append(y + size // 2)
            y += size
        for net, lane in sorted(chosen.items()):
            tracks[net].append([index, bases[lane], spans[net][0], spans[net][1]])
        y += SPACE
        if index % 2 == 0:
            row = index // 2
            bottom, top = row_boxes[row]
            for one in placed:
                if one.row == row:
                    one.y = y - bottom
            y += top - bottom
    height = y

    found = pins(placed, facts)
    for pin in found:
        index = 2 * pin.row + (pin.direction == "up")
        track_y = next(track for track in tracks[pin.net] if track[0] == index)[1]
        middle = (pin.box[1] + pin.box[3]) // 2
        x0, x1 = pin.access - VERTICAL // 2, pin.access + VERTICAL // 2
        if pin.layer == "Metal1":
            drawing.box("Via1", pin.access - VIA // 2, middle - VIA // 2, pin.access + VIA // 2, middle + VIA // 2)
            start = middle - 100 if pin.direction == "up" else middle + 100
        else:
            start = middle
        reach = width(pin.net) // 2 - 5 if pin.net in WIDE else 145
        end = track_y + reach if pin.direction == "up" else track_y - reach
        drawing.box("Metal2", x0, min(start, end), x1, max(start, end))
        if pin.net in WIDE:
            drawing.vias("Via2", x0, track_y - width(pin.net) // 2, x1, track_y + width(pin.net) // 2)
        else:
            drawing.box("Via2", pin.access - VIA // 2, track_y - VIA // 2, pin.access + VIA // 2, track_y + VIA // 2)

    for net, runs in tracks.items():
        half = width(net) // 2
        for index, track_y, low, high in runs:
            if net in spines:
                x, size = spines[net]
                drawing.vias("Via3", x - size // 2, track_y - half, x + size // 2, track_y + half)
            drawing.box("Metal3", low, track_y - half, high, track_y + half)

    box = [-extent, 0, extent, height]
    for net, (x, size) in spines.items():
        ys = [track[1] for track in tracks[net]]
        half = width(net) // 2
        drawing.box("Metal4", x - size // 2, min(ys) - half, x + size // 2, max(ys) + half)
        box = [min(box[0], x - size // 2), 0, max(box[2], x + size // 2), height]
    return tracks, spines, box


def guard_ring(drawing, box, spines, tracks):
    """A contacted ptap ring around the block, tied to the vee spine at its bottom side."""
    outer = [box[0] - RING_CLEARANCE - RING, box[1] - RING_CLEARANCE - RING, box[2] + RING_CLEARANCE + RING, box[3] + RING_CLEARANCE + RING]
    sides = [
        (outer[0], outer[1], outer[2], outer[1] + RING),
        (outer[0], outer[3] - RING, outer[2], outer[3]),
        (outer[0], outer[1], outer[0] + RING, outer[3]),
        (outer[2] - RING, outer[1], outer[2], outer[3]),
    ]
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

    x, size = spines["vee"]
    lowest = min(track[1] for track in tracks["vee"])
    tie = (x - size // 2, outer[1], x + size // 2, outer[1] + RING)
    drawing.box("Metal4", tie[0], tie[1], tie[2], lowest)
    for metal in ("Metal2", "Metal3"):
        drawing.box(metal, *tie)
    for via in ("Via1", "Via2", "Via3"):
        drawing.vias(via, *tie)
    return outer


def label(drawing, labels, tracks, nets):
    """Text on Metal3 over the first track of each port and bench-read net; ports get a pin box as well."""
    for net in [*PORTS, *LABELLED]:
        if net not in nets:
            continue
        index, track_y, low, high = min(tracks[net], key=lambda track: track[0])
        x = snap((low + high) / 2)
        labels.append((net, "Metal3", x, track_y, net in PORTS))
        if net in PORTS:
            half = width(net) // 2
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
    rows = Planner(instances, record, facts).rows()
    placed = place(rows, facts)
    drawing, labels = Drawing(), []
    tracks, spines, box = route(rows, placed, facts, drawing)
    ring = guard_ring(drawing, box, spines, tracks)
    nets = {net for one in instances for net in one.nets.values()}
    label(drawing, labels, tracks, nets)
    return {"record": record, "instances": instances, "rows": rows, "placed": placed, "drawing": drawing, "labels": labels, "ring": ring,
            "tracks": tracks}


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
        top.add(gdstk.Reference(cells[one.instance.cell], origin, rotation=3.141592653589793 if one.mirrored else 0, x_reflection=one.mirrored))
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

    out = gdstk.Library(made["record"]["cell"], unit=1e-6, precision=1e-9)
    out.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    partial = f"{out_gds}.partial"
    out.write_gds(partial)
    os.replace(partial, out_gds)
    return made
