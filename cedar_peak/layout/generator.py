import json
import os
import re
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from ..netlist import LABELLED, PORTS

PINS = {"npn13G2": ("c", "b", "e", "bn"), "rppd": ("1", "2", "bn"), "cap_cmim": ("plus", "minus"), "sg13_lv_nmos": ("d", "g", "s", "b")}
BODY = ("bn", "b")
WIDE = ("vcc", "vee", "tail", "taild", "outp", "outn")

LAYER = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

GRID = 5
GAP = 1000
VERTICAL = 400
TRACK = 500
TRACK_WIDE = 1500
SPINE = 500
SPINE_WIDE = 2000
SPACE = 600
VIA = 190
VIA_PITCH = 480
RING = 800
RING_CLEARANCE = 2000
CONTACT = 160
CONTACT_PITCH = 400
TAP_WIDTH = "0.78u"
ROW_LIMIT = 60000


class LayoutError(Exception):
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
        for pin in BODY:
            if instance.nets.get(pin, "vee") != "vee":
                raise LayoutError(f"{path}: the body of {words[0]} is on {instance.nets[pin]}, and the substrate is vee")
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
                sides[one.side][one.name[len(one.group) + 2:]] = one
        if sides["p"].keys() != sides["n"].keys():
            raise LayoutError(f"the {name} devices of the p and n halves do not pair up: {' '.join(sorted(one.name for one in members))}")
        keys = sorted(sides["p"], key=lambda key: (len(key), key))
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
                + self.simple("resistors", rest(lambda one: one.model == "rppd" and not one.side))
                + self.simple("capacitors", rest(lambda one: one.model == "cap_cmim" and not one.side)))
