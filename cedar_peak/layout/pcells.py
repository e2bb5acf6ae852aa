import json
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

STACK_SIDE = 3
STACK_PITCH = 480
STACK_PAD = 190 + (STACK_SIDE - 1) * STACK_PITCH + 120

PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim", "sg13_lv_nmos": "nmos", "ptap1": "ptap1"}


def fail(message):
    sys.stderr.write(f"pcells: {message}\n")
    sys.exit(1)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def region(cell, layout, name):
    return pya.Region(cell.begin_shapes_rec(layer(layout, name))).merged()


def boxes(cell, layout, name):
    return sorted((polygon.bbox() for polygon in region(cell, layout, name).each()), key=lambda box: (box.bottom, box.left))


def add(cell, layout, name, left, bottom, right, top):
    cell.shapes(layer(layout, name)).insert(pya.Box(left, bottom, right, top))


def via_stack(cell, layout, x, y, lowest, highest):
    """A STACK_SIDE by STACK_SIDE array of vias from metal lowest to metal highest at (x, y), each metal a square pad around
    it. One cut of 9 ohm a level put about 30 ohm in series with the PCF capacitor, so every level takes the array."""
    half = STACK_PAD // 2
    for level in range(lowest, highest + 1):
        add(cell, layout, f"Metal{level}", x - half, y - half, x + half, y + half)
    for level in range(lowest, highest):
        for column in range(STACK_SIDE):
            for row in range(STACK_SIDE):
                middle_x = x + (2 * column - STACK_SIDE + 1) * STACK_PITCH // 2
                middle_y = y + (2 * row - STACK_SIDE + 1) * STACK_PITCH // 2
                add(cell, layout, f"Via{level}", middle_x - 95, middle_y - 95, middle_x + 95, middle_y + 95)


def terminal(layer_name, box, access, direction):
    return {"layer": layer_name, "box": [box.left, box.bottom, box.right, box.top], "access": access, "direction": direction}


def npn_terminals(cell, layout):
    # The emitter is the Metal2 pin, the base is the Metal1 pin whose contact sits in the nSD block, the collector the other.
    emitter = boxes(cell, layout, "Metal2.pin")
    strips = boxes(cell, layout, "Metal1.pin")
    blocked = region(cell, layout, "nSD.block")
    if len(emitter) != 1 or len(strips) != 2:
        fail(f"npn13G2 {cell.name} has {len(emitter)} emitter and {len(strips)} Metal1 pins; one Nx row is expected")
    base = [box for box in strips if not (pya.Region(box) & region(cell, layout, "Cont") & blocked).is_empty()]
    if len(base) != 1:
        fail(f"npn13G2 {cell.name}: no single base contact found in the nSD block")
    collector = [box for box in strips if box != base[0]][0]
    middle = emitter[0].center().x
    # The collector leaves left of the emitter and the base right of it. A rising emitter keeps right, clear of the
    # collector, and a falling one takes the middle, clear of the base.
    return {
        "c": terminal("Metal1", collector, collector.left + 300, "up"),
        "b": terminal("Metal1", base[0], base[0].right - 200, "down"),
        "e": terminal("Metal2", emitter[0], middle + 400, "up"),
    }


def rppd_terminals(cell, layout):
    # An unbent rppd has one Metal1 pin at each end of its body, the first below.
    ends = boxes(cell, layout, "Metal1.pin")
    if len(ends) != 2:
        fail(f"rppd {cell.name} has {len(ends)} Metal1 pins, not two")
    low, high = ends
    return {"1": terminal("Metal1", low, low.center().x, "down"), "2": terminal("Metal1", high, high.center().x, "up")}


def cmim_terminals(cell, layout):
    # The top plate (TopMetal1) leaves through a TopVia1 above the MIM, the bottom plate (Metal5) through a tab below; both come down to Metal2.
    bottom_plate = boxes(cell, layout, "Metal5")[0]
    plate = boxes(cell, layout, "TopMetal1")[0]
    middle = plate.center().x
    half = STACK_PAD // 2
    tab = bottom_plate.top + 300
    upper = tab + half
    add(cell, layout, "Metal5", middle - half, tab, middle + half, tab + STACK_PAD)
    add(cell, layout, "TopVia1", middle - 210, upper - 210, middle + 210, upper + 210)
    add(cell, layout, "TopMetal1", middle - 820, plate.top - 500, middle + 820, upper + 630)
    via_stack(cell, layout, middle, upper, 2, 5)
    lower = bottom_plate.bottom - 500 - half
    add(cell, layout, "Metal5", middle - half, lower - half, middle + half, bottom_plate.bottom + 100)
    via_stack(cell, layout, middle, lower, 2, 5)
    top = pya.Box(middle - half, upper - half, middle + half, upper + half)
    bottom = pya.Box(middle - half, lower - half, middle + half, lower + half)
    return {"plus": terminal("Metal2", top, middle, "up"), "minus": terminal("Metal2", bottom, middle, "down")}


def nmos_terminals(cell, layout):
    # The PCell leaves its gates apart and its Metal1 strips bare: join the gates by a poly bar with contacts above the channel,
    # the sources by a Metal1 bar below, and the drains by a Metal2 bar over the strips.
    active = boxes(cell, layout, "Activ")[0]
    gates = boxes(cell, layout, "GatPoly")
    strips = sorted((box for box in boxes(cell, layout, "Metal1") if box.bottom <= active.bottom and box.top >= active.top), key=lambda box: box.left)
    if len(strips) != len(gates) + 1:
        fail(f"nmos {cell.name} has {len(gates)} gates and {len(strips)} source and drain strips")
    add(cell, layout, "GatPoly", gates[0].left, active.top + 100, gates[-1].right, active.top + 500)
    for gate in gates:
        middle = gate.center().x
        add(cell, layout, "Cont", middle - 80, active.top + 240, middle + 80, active.top + 400)
    gate_left = active.left - 800
    add(cell, layout, "Metal1", gate_left, active.top + 190, gates[-1].center().x + 130, active.top + 450)

    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        add(cell, layout, "Metal1", strip.left, active.bottom - 600, strip.right, active.bottom)
    source_bar = pya.Box(sources[0].left - 150, active.bottom - 900, sources[-1].right + 150, active.bottom - 600)
    cell.shapes(layer(layout, "Metal1")).insert(source_bar)
    middle_y = active.center().y
    for strip in drains:
        middle = strip.center().x
        add(cell, layout, "Metal1", middle - 170, middle_y - 195, middle + 170, middle_y + 195)
        add(cell, layout, "Via1", middle - 95, middle_y - 95, middle + 95, middle_y + 95)
    add(cell, layout, "Metal2", drains[0].center().x - 250, middle_y - 250, drains[-1].center().x + 250, middle_y + 250)

    gate_bar = pya.Box(gate_left, active.top + 190, gate_left + 600, active.top + 450)
    drain_bar = pya.Box(drains[0].center().x - 250, middle_y - 250, drains[-1].center().x + 250, middle_y + 250)
    return {
        "d": terminal("Metal2", drain_bar, drains[len(drains) // 2].center().x, "up"),
        "g": terminal("Metal1", gate_bar, gate_left + 300, "up"),
        "s": terminal("Metal1", source_bar, sources[len(sources) // 2].center().x, "down"),
    }


def ptap_terminals(cell, layout):
    plate = boxes(cell, layout, "Metal1")[0]
    return {"tie": terminal("Metal1", plate, plate.center().x, "down")}


TERMINALS = {"npn13G2": npn_terminals, "rppd": rppd_terminals, "cmim": cmim_terminals, "nmos": nmos_terminals, "ptap1": ptap_terminals}


def main(spec_path, out_path):
    facts_path = out_path.rsplit(".", 1)[0] + ".json"
    if os.path.abspath(facts_path) == os.path.abspath(spec_path):
        fail(f"the facts would overwrite the device list {spec_path}; give out another name")
    try:
        with open(spec_path) as handle:
            spec = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"cannot read the device list {spec_path}: {error}")
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        fail("the kit's SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    facts = {}
    for entry in spec["cells"]:
        pcell = PCELLS.get(entry["model"])
        if pcell is None:
            fail(f"no PCell for the model {entry['model']}")
        variant = layout.create_cell(pcell, "SG13_dev", entry["parameters"])
        if variant is None:
            fail(f"the PCell {pcell} did not take {entry['parameters']}")
        cell = layout.create_cell(entry["name"])
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        terminals = TERMINALS[pcell](cell, layout)
        box = cell.bbox()
        facts[entry["name"]] = {"model": entry["model"], "box": [box.left, box.bottom, box.right, box.top], "terminals": terminals}

    for index in list(layout.each_top_cell()):
        if layout.cell(index).name not in facts:
            layout.delete_cell_rec(index)
    layout.write(out_path)
    with open(facts_path, "w") as handle:
        json.dump({"unit": "nm", "cells": facts}, handle, indent=1)


# klayout -rd spec=... -rd out=... sets these two names as globals of the script.
if not {"spec", "out"} <= globals().keys():
    fail("give -rd spec=DEVICES.json -rd out=DEVICES.gds")
main(globals()["spec"], globals()["out"])
