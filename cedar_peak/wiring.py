import json
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .record import InputError
from .spice import kit_root

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}
CUT_RULES = {"Via1": "V1_a", "Via2": "Vn_a", "Via3": "Vn_a", "Via4": "Vn_a", "TopVia1": "TV1_a", "TopVia2": "TV2_a"}
DEVICE_LAYERS = ("Cont", "Activ", "GatPoly", "EmWind")
DEVICE_CELLS = {"npn13G2_": "npn13G2", "rppd_": "rppd", "nmos_": "sg13_lv_nmos", "cmim_": "cap_cmim", "ptap1_": "ptap1"}
TEXT = 25
PIN = 2
BUCKET = 2000


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    layers: dict
    cut_size_um: dict
    contact_um: float
    contact_pitch_um: float
    rules: str


def read_kit():
    """Layer numbers from the kit's layer properties, cut sizes and the contact pitch from its DRC rule table."""
    tech = kit_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    properties, rules = tech / "sg13g2.lyp", tech / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        text = properties.read_text()
        table = json.loads(rules.read_text())["drc_rules"]
    except OSError as error:
        raise InputError(f"cannot read the kit's {error.filename}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise InputError(f"{rules} holds no drc_rules table") from None
    found = {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)}
    wanted = {name: f"{name}.drawing" for name in (*METALS, *VIAS, *DEVICE_LAYERS)} | {"nSD.block": "nSD.block"}
    missing = sorted(key for key in wanted.values() if key not in found)
    if missing:
        raise InputError(f"{properties} does not name the layers {', '.join(missing)}")
    layers = {name: found[key] for name, key in wanted.items()}
    try:
        sizes = {via: float(table[rule]) for via, rule in CUT_RULES.items()}
        contact, space = float(table["Cnt_a"]), float(table["Cnt_b"])
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{rules} lacks a valid cut rule {error}") from None
    sizes["Cont"] = contact
    return Kit(layers, sizes, contact, contact + space, str(rules))


@dataclass
class Node:
    """Drawn rectangles of one metal that touch one another: one merged polygon."""

    layer: str
    boxes: list
    net: int = -1
    junctions: list = field(default_factory=list)


@dataclass
class Cut:
    layer: str
    box: tuple
    count: int


@dataclass
class ViaGroup:
    """The cuts of one layer between the same two nodes; with ideal nodes they share the current equally."""

    layer: str
    lower: int
    upper: int
    cuts: list


@dataclass
class ContactGroup:
    node: int
    cuts: list
    device: int = -1
    terminal: str = ""
    weight: int = 0


@dataclass
class Entry:
    """Where an npn13G2 emitter meets its Metal1 through the emitter window, with no contact between."""

    node: int
    point: tuple
    device: int
    terminal: str = "e"


@dataclass
class Device:
    model: str
    cell: str
    box: tuple
    contacts: dict = field(default_factory=dict)
    entries: dict = field(default_factory=dict)
    channels: int = 0


@dataclass
class Net:
    name: str
    nodes: list
    pins: list = field(default_factory=list)


@dataclass
class Wiring:
    dbu: float
    nodes: list
    cuts: list
    vias: list
    contacts: list
    entries: list
    devices: list
    nets: list

    def um(self, x, y):
        return round(x * self.dbu, 3), round(y * self.dbu, 3)

    def centre(self, box):
        return self.um((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def net_name(self, net):
        found = self.nets[net]
        if found.name:
            return found.name
        node = self.nodes[found.nodes[0]]
        x, y = self.centre(node.boxes[0])
        return f"the unlabelled net of the {node.layer} at ({x:g}, {y:g}) um"


class Index:
    """Boxes by square buckets of the layout grid, for point and overlap look-ups."""

    def __init__(self, boxes):
        self.boxes = boxes
        self.buckets = defaultdict(list)
        for number, (left, bottom, right, top) in enumerate(boxes):
            for column in range(left // BUCKET, right // BUCKET + 1):
                for row in range(bottom // BUCKET, top // BUCKET + 1):
                    self.buckets[column, row].append(number)

    def at(self, x, y):
        return [number for number in self.buckets.get((math.floor(x) // BUCKET, math.floor(y) // BUCKET), ())
                if self.boxes[number][0] <= x <= self.boxes[number][2] and self.boxes[number][1] <= y <= self.boxes[number][3]]

    def near(self, box):
        found = set()
        for column in range(box[0] // BUCKET, box[2] // BUCKET + 1):
            for row in range(box[1] // BUCKET, box[3] // BUCKET + 1):
                found.update(self.buckets.get((column, row), ()))
        return sorted(found)


class Union:
    def __init__(self, size):
        self.parent = list(range(size))

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def junction(first, second):
    """The overlap or shared edge of two boxes, or None when they meet at a corner or not at all."""
    across = min(first[2], second[2]) - max(first[0], second[0])
    up = min(first[3], second[3]) - max(first[1], second[1])
    if across < 0 or up < 0 or (across == 0 and up == 0):
        return None
    return (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))


def uncovered(boxes):
    """The boxes that no other box holds wholly; of equal boxes the first stays."""
    index = Index(boxes)
    kept = []
    for number, box in enumerate(boxes):
        holders = [other for other in index.near(box) if other != number and covers(boxes[other], box)]
        if not any(boxes[other] != box or other < number for other in holders):
            kept.append(box)
    return kept


def covers(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


def box_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


def centre_of(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


class Reader:
    def __init__(self, path, kit):
        try:
            import klayout.db as db
        except ImportError:
            raise InputError("the klayout Python module is missing; install the klayout package") from None
        self.db, self.kit = db, kit
        path = Path(path)
        if not path.is_file():
            raise InputError(f"the layout {path} is missing; run cedar-peak layout")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise InputError(f"cannot read the layout {path}: {str(error).splitlines()[0]}") from None
        tops = list(self.layout.top_cells())
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.metal_index = {}

    def place(self, x, y):
        return f"({x * self.dbu:g}, {y * self.dbu:g}) um"

    def region(self, cell, name, merged=True):
        layer, datatype = self.kit.layers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return self.db.Region()
        region = self.db.Region(cell.begin_shapes_rec(index))
        if merged:
            return region.merged()
        region.merged_semantics = False
        return region

    def rectangles(self, region, name):
        found = []
        for polygon in region.each():
            pieces = [polygon] if polygon.is_box() else polygon.decompose_trapezoids()
            for piece in pieces:
                if not piece.is_box():
                    raise CheckError(f"the {name} shape at {self.place(*centre_of(box_tuple(piece.bbox())))} is not Manhattan; the check takes rectangles")
                found.append(box_tuple(piece.bbox()))
        return found

    def cut_count(self, name, box):
        """Single contacts in a cut: 1 for a cut of the kit's size; a contact bar one contact wide counts as its length over
        the contact pitch, rounded down. Any other shape fails."""
        width, height = (box[2] - box[0]) * self.dbu, (box[3] - box[1]) * self.dbu
        size = self.kit.cut_size_um[name]
        short, long = sorted((width, height))
        if abs(short - size) < 1e-6 and abs(long - size) < 1e-6:
            return 1
        if name == "Cont" and abs(short - size) < 1e-6 and long >= self.kit.contact_pitch_um - 1e-6:
            return int(math.floor(long / self.kit.contact_pitch_um + 1e-9))
        raise CheckError(
            f"the {name} shape of {width:g} x {height:g} um at {self.place(*centre_of(box))} is neither a single cut of "
            f"{size:g} um nor a contact bar; the check cannot count its cuts"
        )

    def read(self):
        # metal nodes
        self.nodes, self.node_of = [], {}
        for metal in METALS:
            self.metal(metal)

        # cuts of one layer that overlap merge into one shape first, so a cut drawn twice counts once
        self.cuts = []
        for name in ("Cont", *VIAS):
            for polygon in self.region(self.top, name).each():
                box = box_tuple(polygon.bbox())
                if not polygon.is_box():
                    raise CheckError(f"the {name} shape at {self.place(*centre_of(box))} is no rectangle; the check cannot count its cuts")
                self.cuts.append(Cut(name, box, self.cut_count(name, box)))

        # via groups
        vias = {}
        for number, cut in enumerate(self.cuts):
            if cut.layer != "Cont":
                lower, upper = (self.node_at(metal, centre_of(cut.box), f"a {cut.layer} cut") for metal in VIAS[cut.layer])
                vias.setdefault((cut.layer, lower, upper), ViaGroup(cut.layer, lower, upper, [])).cuts.append(number)
        self.vias = list(vias.values())

        # device terminals
        self.devices, self.contacts, self.entries, self.claimed = [], [], [], set()
        contacts = [number for number, cut in enumerate(self.cuts) if cut.layer == "Cont"]
        self.contact_index = (Index([self.cuts[number].box for number in contacts]), contacts)
        for instance in self.top.each_inst():
            cell = self.layout.cell(instance.cell_index)
            model = next((model for prefix, model in DEVICE_CELLS.items() if cell.name.startswith(prefix)), None)
            if model is not None:
                for transform in instance.cell_inst.each_cplx_trans():
                    self.device(model, cell, transform)
        # contacts of taps and rings
        spare = defaultdict(list)
        for number in contacts:
            if number not in self.claimed:
                spare[self.node_at("Metal1", centre_of(self.cuts[number].box), "a contact")].append(number)
        self.contacts += [ContactGroup(node, members) for node, members in spare.items()]

        nets = self.connect()
        return Wiring(self.dbu, self.nodes, self.cuts, self.vias, self.contacts, self.entries, self.devices, nets)

    def metal(self, metal):
        """Nodes of one metal: its drawn rectangles joined where they overlap or share an edge."""
        boxes = uncovered(self.rectangles(self.region(self.top, metal, merged=False), metal))
        index = Index(boxes)
        union = Union(len(boxes))
        meetings = []
        for number, box in enumerate(boxes):
            for other in index.near(box):
                meeting = junction(box, boxes[other]) if other > number else None
                if meeting:
                    union.join(number, other)
                    meetings.append((number, other, meeting))
        members = defaultdict(list)
        for number in range(len(boxes)):
            members[union.find(number)].append(number)
        local = {}
        for group in members.values():
            for place, number in enumerate(group):
                local[number] = (len(self.nodes), place)
                self.node_of[metal, number] = len(self.nodes)
            self.nodes.append(Node(metal, [boxes[number] for number in group]))
        for first, second, meeting in meetings:
            node, one = local[first]
            self.nodes[node].junctions.append((one, local[second][1], meeting))
        self.metal_index[metal] = index

    def node_at(self, metal, point, what):
        found = self.metal_index[metal].at(*point)
        if not found:
            raise CheckError(f"{what} at {self.place(*point)} has no {metal} over or under it")
        return self.node_of[metal, found[0]]

    def device(self, model, cell, transform):
        """One placed device: its terminals' contact groups, named from the kit's PCell shapes in the cell's own coordinates."""
        regions = {name: self.region(cell, name) for name in (*DEVICE_LAYERS, "nSD.block")}
        local = {name: [box_tuple(polygon.bbox()) for polygon in region.each()] for name, region in regions.items()}
        channels = [box_tuple(polygon.bbox()) for polygon in (regions["GatPoly"] & regions["Activ"]).each()]

        def within(shape, name):
            point = self.db.Point(round(centre_of(shape)[0]), round(centre_of(shape)[1]))
            return any(polygon.inside(point) for polygon in regions[name].each())

        box = box_tuple(cell.bbox().transformed(transform))
        device = Device(model, cell.name, box)
        number = len(self.devices)
        self.devices.append(device)
        where = self.place(*centre_of(box))

        def world(point):
            moved = transform * self.db.Point(round(point[0]), round(point[1]))
            return moved.x, moved.y

        def claim(terminal, shapes, weight):
            index, numbers = self.contact_index
            members = []
            for shape in shapes:
                found = index.at(*world(centre_of(shape)))
                if not found:
                    raise CheckError(f"a contact of the {model} at {where} is missing from the layout's contacts")
                members.append(numbers[found[0]])
            nodes = {self.node_at("Metal1", centre_of(self.cuts[one].box), f"the {terminal} contact of the {model} at {where}") for one in members}
            if len(nodes) != 1:
                raise CheckError(f"the {terminal} contacts of the {model} at {where} lie under {len(nodes)} Metal1 shapes, not one")
            self.claimed.update(members)
            device.contacts.setdefault(terminal, []).append(len(self.contacts))
            self.contacts.append(ContactGroup(nodes.pop(), members, number, terminal, weight))

        contacts = local["Cont"]
        if model == "npn13G2":
            base = [one for one in contacts if within(one, "nSD.block")]
            collector = [one for one in contacts if one not in base]
            if not base or not collector or not local["EmWind"]:
                raise CheckError(f"the {model} at {where} lacks a collector contact, a base contact in its nSD block or an emitter window")
            claim("c", collector, 1)
            claim("b", base, 1)
            for window in local["EmWind"]:
                point = world(centre_of(window))
                device.entries.setdefault("e", []).append(len(self.entries))
                self.entries.append(Entry(self.node_at("Metal1", point, f"the emitter window of the {model} at {where}"), point, number))
        elif model == "rppd":
            ys = [centre_of(one)[1] for one in contacts]
            middle = (min(ys, default=0) + max(ys, default=0)) / 2
            low = [one for one, y in zip(contacts, ys) if y < middle]
            high = [one for one, y in zip(contacts, ys) if y >= middle]
            if not low or not high:
                raise CheckError(f"the contacts of the {model} at {where} do not form two heads")
            claim("1", low, 1)
            claim("2", high, 1)
        elif model == "sg13_lv_nmos":
            gates = [one for one in contacts if within(one, "GatPoly")]
            diffusion = [one for one in contacts if one not in gates and within(one, "Activ")]
            strips = []
            for contact in sorted(diffusion):
                if strips and contact[0] < strips[-1][-1][2]:
                    strips[-1].append(contact)
                else:
                    strips.append([contact])
            if len(strips) < 2 or not channels:
                raise CheckError(f"the {model} at {where} has {len(strips)} source and drain strips and {len(channels)} channels")
            # A strip between two gates carries two fingers' current and an end strip one, so each strip takes its share
            # by the channels beside it.
            middles = [(strip[0][0] + strip[0][2]) / 2 for strip in strips]
            weights = [0] * len(strips)
            for channel in channels:
                x = (channel[0] + channel[2]) / 2
                left = [index for index, middle in enumerate(middles) if middle < x]
                right = [index for index, middle in enumerate(middles) if middle > x]
                if not left or not right:
                    raise CheckError(f"a channel of the {model} at {where} has no contact strip on one side")
                weights[left[-1]] += 1
                weights[right[0]] += 1
            device.channels = len(channels)
            for index, strip in enumerate(strips):
                claim("s" if index % 2 == 0 else "d", strip, weights[index])
            for gate in gates:
                claim("g", [gate], 0)

    def connect(self):
        """Nets of nodes joined by vias, named by the texts on their metal; port texts also mark the pin shape."""
        union = Union(len(self.nodes))
        for group in self.vias:
            union.join(group.lower, group.upper)
        roots = sorted({union.find(number) for number in range(len(self.nodes))})
        net_of_root = {root: number for number, root in enumerate(roots)}
        nets = [Net("", []) for _ in roots]
        for number, node in enumerate(self.nodes):
            node.net = net_of_root[union.find(number)]
            nets[node.net].nodes.append(number)

        names = defaultdict(set)
        for metal in METALS:
            layer, _ = self.kit.layers[metal]
            for datatype in (TEXT, PIN):
                index = self.layout.find_layer(layer, datatype)
                if index is None:
                    continue
                pins = [box_tuple(shape.box) for shape in self.top.shapes(index).each() if shape.is_box()]
                for shape in self.top.shapes(index).each():
                    if not shape.is_text():
                        continue
                    text = shape.text
                    found = self.metal_index[metal].at(text.x, text.y)
                    if not found:
                        raise CheckError(f"the label {text.string} at {self.place(text.x, text.y)} lies on no {metal} shape")
                    node = self.node_of[metal, found[0]]
                    names[self.nodes[node].net].add(text.string)
                    if datatype == PIN:
                        boxes = [box for box in pins if box[0] <= text.x <= box[2] and box[1] <= text.y <= box[3]]
                        point = centre_of(boxes[0]) if boxes else (text.x, text.y)
                        pin_nodes = self.metal_index[metal].at(*point)
                        nets[self.nodes[node].net].pins.append((self.node_of[metal, pin_nodes[0]] if pin_nodes else node, point))
        for number, found in names.items():
            if len(found) > 1:
                node = self.nodes[nets[number].nodes[0]]
                raise CheckError(f"the labels {' and '.join(sorted(found))} lie on one net, at the {node.layer} at {self.place(*centre_of(node.boxes[0]))}")
            nets[number].name = found.pop()
        pieces = defaultdict(list)
        for net in nets:
            if net.name:
                pieces[net.name].append(net)
        for name, found in pieces.items():
            if len(found) > 1:
                places = [self.place(*centre_of(self.nodes[net.nodes[0]].boxes[0])) for net in found]
                raise CheckError(f"the net {name} is drawn in {len(found)} unconnected pieces, at {' and '.join(places)}")
        return nets


def read(path, kit=None):
    return Reader(path, kit or read_kit()).read()
