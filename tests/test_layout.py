import json
import math
import os
import shutil
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from cedar_peak import rules
from cedar_peak.layout import LayoutError, build_cell, generator
from cedar_peak.netlist import LABELLED, PORTS

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("pcf_stage", "cdp_stage")
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4"}
TEXT_TYPES = (2, 25)


@pytest.fixture(scope="module", params=CELLS)
def built(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    (folder / "cells").mkdir()
    for suffix in (".json", ".spice"):
        shutil.copy(ROOT / "cells" / f"{request.param}{suffix}", folder / "cells")
    path = build_cell(request.param, root=folder)
    top = gdstk.read_gds(str(path)).top_level()
    assert len(top) == 1
    netlist = folder / "cells" / f"{request.param}.spice"
    made = generator.layout(folder / "cells" / f"{request.param}.json", netlist, folder / "build" / "layout" / request.param / "devices.json")
    return {"folder": folder, "top": top[0], "made": made, "instances": generator.read_netlist(netlist), "cell": request.param}


def own(top, layer, datatype=0):
    return [polygon for polygon in top.polygons if polygon.layer == layer and polygon.datatype == datatype]


def test_every_net_is_labelled_on_metal(built):
    top = built["top"]
    nets = {net for instance in built["instances"] for net in instance.nets.values()}
    wanted = sorted(nets)
    found = {}
    for label in top.labels:
        if label.layer in METALS and label.texttype in TEXT_TYPES:
            metal = own(top, label.layer)
            if any(gdstk.inside([label.origin], polygon)[0] for polygon in metal):
                found.setdefault(label.text, set()).add(label.layer)
    assert [net for net in wanted if net not in found] == []
    assert set(found) == set(wanted)


def test_labelled_names_are_nets_of_the_schematic(built):
    nets = {net for instance in built["instances"] for net in instance.nets.values()}
    assert [net for net in LABELLED if net not in nets] == []


def test_guard_ring_is_closed(built):
    ring = gdstk.boolean(own(built["top"], 1), [], "or")
    assert len(ring) >= 1
    (left, bottom), (right, top) = built["top"].bounding_box()
    outside = gdstk.rectangle((left - 1, bottom - 1), (right + 1, top + 1))
    pieces = gdstk.boolean(outside, ring, "not")
    # A closed ring leaves the frame outside it and the fields between its fingers, and the fields hold every device.
    frame = max(pieces, key=lambda piece: piece.area())
    fields = [piece for piece in pieces if piece is not frame]
    assert len(fields) == 1 + len(built["made"]["fingers"])
    corners = [corner for field in fields for corner in field.bounding_box()]
    inner_left, inner_bottom = min(x for x, _ in corners), min(y for _, y in corners)
    inner_right, inner_top = max(x for x, _ in corners), max(y for _, y in corners)
    for reference in built["top"].references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        assert inner_left < x0 and x1 < inner_right and inner_bottom < y0 and y1 < inner_top


def test_guard_ring_is_contacted_on_every_side(built):
    top = built["top"]
    active, select, metal = (own(top, layer) for layer in (1, 14, 8))
    contacts = [polygon for polygon in own(top, 6)]
    assert contacts
    for contact in contacts:
        corners = contact.points.tolist()
        for layer in (active, select, metal):
            assert any(all(gdstk.inside(corners, polygon)) for polygon in layer)
    (left, bottom), (right, top_y) = gdstk.boolean(active, [], "or")[0].bounding_box()
    sides = Counter()
    for contact in contacts:
        (x0, y0), (x1, y1) = contact.bounding_box()
        sides["left"] += x0 - left < 1
        sides["right"] += right - x1 < 1
        sides["bottom"] += y0 - bottom < 1
        sides["top"] += top_y - y1 < 1
    assert len(sides) == 4 and min(sides.values()) > 10
    for along, low, high in ((lambda c: c[0][0], left, right), (lambda c: c[0][1], bottom, top_y)):
        positions = sorted({round(along(contact.bounding_box()), 3) for contact in contacts})
        assert max(b - a for a, b in zip(positions, positions[1:])) < 1.0


def test_the_built_layout_keeps_the_own_rules(built):
    result = rules.check(built["cell"], built["folder"] / "build" / "gds" / f"{built['cell']}.gds")
    assert not result.violations
    assert 0 < result.farthest_um <= generator.TIE_REACH / 1000


@pytest.mark.parametrize("box, tie, far", [((0, 0, 10, 10), (20, 0, 30, 10), 20), ((0, 0, 10, 10), (-30, 20, -20, 30), math.hypot(30, 20)),
                                           ((0, 0, 10, 10), (2, 2, 4, 4), math.hypot(6, 6))])
def test_farthest_takes_the_far_corner(box, tie, far):
    assert generator.farthest(box, tie) == pytest.approx(far)


def test_free_gaps_lie_between_obstacles_in_any_order():
    assert generator.free_gaps([(50, 60), (10, 20), (15, 30)], 0, 100, 2) == [(0, 8), (32, 48), (62, 100)]


def placed_box(name, model, left, bottom, right, top):
    instance = generator.Instance(name, model, {}, {}, cell=name)
    return generator.Placed(instance, left, bottom, False, 0), {"model": model, "box": [0, 0, right - left, top - bottom]}


def test_a_row_beyond_the_ring_gets_a_finger_in_the_gap_nearest_above():
    made = [placed_box("low", "npn13G2", 0, 30000, 5000, 35000), placed_box("high", "npn13G2", 0, 60000, 5000, 65000)]
    placed, facts = [one for one, _ in made], {one.instance.cell: fact for one, fact in made}
    outer = [-10000, 0, 20000, 95000]
    centres = generator.fingers(outer, placed, facts, generator.Drawing())
    # the gap between the rows takes the one finger, as high as the lower row allows
    assert centres == [30000 + generator.TIE_REACH + generator.RING // 2]
    assert all(min(generator.farthest(one_box, side) for side in [(outer[0], c - 400, outer[2], c + 400) for c in centres]) <= generator.TIE_REACH
               for one_box in [(0, 30000, 5000, 35000), (0, 60000, 5000, 65000)])


def test_a_row_with_no_gap_in_reach_raises():
    made = [placed_box("wall", "rppd", 0, 1000, 5000, 90000), placed_box("q", "npn13G2", 6000, 40000, 9000, 45000)]
    placed, facts = [one for one, _ in made], {one.instance.cell: fact for one, fact in made}
    with pytest.raises(LayoutError, match="no gap between rows lies within 19.5 um of q"):
        generator.fingers([-10000, 0, 20000, 95000], placed, facts, generator.Drawing())


def test_npn_count_is_the_netlist_and_the_dummies(built):
    record = json.loads((built["folder"] / "cells" / f"{built['cell']}.json").read_text())["layout"]
    drawn = sum(reference.cell.name.startswith("npn13G2") for reference in built["top"].references)
    listed = sum(instance.model == "npn13G2" for instance in built["instances"])
    # the amplifier and correction rows take theirs from the generator
    loop = 2 * generator.LOOP_DUMMIES
    assert drawn == listed + record["q1_dummies"] + record["q3_dummies"] + loop


@pytest.mark.parametrize("group", ["Q1", "Q3"])
def test_centroid_rows_mirror_about_the_axis(built, group):
    row = [one for one in built["made"]["placed"] if one.instance.group == group]
    at = {(one.x, one.mirrored): one.instance for one in row}
    for one in row:
        partner = at[(-one.x, not one.mirrored)]
        if one.instance.dummy:
            assert partner.dummy
        else:
            assert partner.name == one.instance.name.replace(f"{group}{one.instance.side}", f"{group}{'n' if one.instance.side == 'p' else 'p'}")
    xs = sorted(one.x for one in row)
    assert row and all(one.instance.dummy for one in row if one.x in (xs[0], xs[-1]))
    sides = {side: [one.x for one in row if one.instance.side == side] for side in "pn"}
    assert sum(sides["p"]) / len(sides["p"]) == pytest.approx(sum(sides["n"]) / len(sides["n"])) == pytest.approx(0)


def test_centroid_rows_mirror_in_the_gds(built):
    rows = {round(one.y / 1000, 3) for one in built["made"]["placed"] if one.instance.group in ("Q1", "Q3")}
    npn = [(round(r.origin[0], 3), round(r.origin[1], 3), r.x_reflection) for r in built["top"].references if r.cell.name.startswith("npn13G2")]
    assert len(rows) == 2
    for y in rows:
        placed = {(x, mirrored) for x, row_y, mirrored in npn if row_y == y}
        assert placed and {(-x, not mirrored) for x, mirrored in placed} == placed


def test_centroid_order_is_a_common_centroid():
    for count in (4, 8, 12):
        order = generator.centroid_order(count)
        p = [index for index, side in enumerate(order) if side]
        assert len(p) == count and sum(p) / count == pytest.approx((2 * count - 1) / 2)
        assert order == [not side for side in reversed(order)]


def gap_tracks(made, net):
    return [track for track in made["tracks"].get(net, []) if track[0] <= len(made["rows"])]


@pytest.mark.parametrize("net", ["c2p", "c2n", "c1p", "c1n", "inp", "inn"])
def test_signal_nets_stay_in_one_gap_without_a_spine(built, net):
    assert len(gap_tracks(built["made"], net)) == 1
    assert net not in built["made"]["spines"]


@pytest.mark.parametrize("net", ["outp", "outn"])
def test_out_nets_keep_beside_the_rows(built, net):
    made = built["made"]
    extent = max(abs(one.x) for one in made["placed"])
    assert len(gap_tracks(made, net)) <= 2
    if net in made["spines"]:
        assert abs(made["spines"][net][0]) < extent


def test_q2_sits_under_the_q3_of_its_half(built):
    placed = built["made"]["placed"]
    q3 = {(one.x, one.instance.side) for one in placed if one.instance.group == "Q3" and not one.instance.dummy}
    q2 = [(one.x, one.instance.side) for one in placed if one.instance.group == "Q2"]
    assert q2 and all(one in q3 for one in q2)


def test_c_sits_at_the_ends_of_the_q2_row(built):
    placed = built["made"]["placed"]
    row = {one.row for one in placed if one.instance.group == "Q2"}
    capacitors = [one for one in placed if one.instance.group == "C"]
    if not capacitors:
        return
    assert {one.row for one in capacitors} == row
    widest = max(abs(one.x) for one in placed if one.instance.group == "Q2")
    assert all(abs(one.x) > widest for one in capacitors)


def test_rc_sits_upside_down_beside_the_axis_of_the_q3_row(built):
    placed = built["made"]["placed"]
    loads = [one for one in placed if one.instance.group == "RC"]
    q3 = [one for one in placed if one.instance.group == "Q3"]
    assert loads and all(one.instance.flipped for one in loads)
    assert {one.row for one in loads} == {one.row for one in q3}
    assert max(abs(one.x) for one in loads) < min(abs(one.x) for one in q3)
    assert sorted(one.x for one in loads) == sorted(-one.x for one in loads)


def test_tail_runs_over_the_q1_row(built):
    made = built["made"]
    row = [one for one in made["placed"] if one.instance.group == "Q1"]
    bottom, top = min(one.y for one in row) - 3330, max(one.y for one in row) + 3780
    assert any(bottom < track[1] < top for track in made["tracks"]["tail"])


def test_split_supplies_take_a_spine_on_their_own_side(built):
    spines = built["made"]["spines"]
    assert spines["vee:left"][0] < 0 < spines["vee:right"][0]
    for name, (x, _) in spines.items():
        if name.endswith(":left"):
            assert x < 0
        if name.endswith(":right"):
            assert x > 0


def test_each_supply_port_sits_on_its_whole_track(built):
    made = built["made"]
    for net in ("vcc", "vee"):
        assert len(made["tracks"][net]) == 1
        assert [label for label in made["labels"] if label[0] == net][0][3] == made["tracks"][net][0][1]


def pin(net, access, direction):
    return generator.Pin(net, "Metal2", (access - 250, 0, access + 250, 500), access, direction, 0, None, "c", net)


@pytest.mark.parametrize("apart, bound", [(generator.VERTICAL + generator.M2_SPACE, False), (generator.VERTICAL + generator.M2_SPACE - 1, True)])
def test_a_rising_vertical_puts_its_track_under_a_falling_one(apart, bound):
    for rising, falling in (("a", "b"), ("b", "a")):
        gap = {rising: [pin(rising, 0, "up")], falling: [pin(falling, apart, "down")]}
        nets, under = generator.order(gap, 1)
        assert under[falling] == ({rising} if bound else set()) and under[rising] == set()
        if bound:
            assert nets.index(rising) < nets.index(falling)


def test_crossing_verticals_raise():
    gap = {"a": [pin("a", 0, "up"), pin("a", 5000, "down")], "b": [pin("b", 0, "down"), pin("b", 5000, "up")]}
    with pytest.raises(LayoutError, match="cross in gap 3"):
        generator.order(gap, 3)


@pytest.mark.parametrize("first, second", [("c2p", "vee"), ("vee", "c2p")])
def test_a_signal_lane_keeps_its_clearance(first, second):
    signal = {"c2p"}
    under = {first: set(), second: set()}
    for apart, lanes in ((generator.SPACE_SIGNAL, 1), (generator.SPACE_SIGNAL - 1, 2)):
        spans = {first: (0, 1000), second: (1000 + apart, 3000)}
        _, stacked = generator.lanes([first, second], spans, under, signal)
        assert len(stacked) == lanes


def test_other_lanes_share_at_the_plain_spacing():
    under = {"vb": set(), "vee": set()}
    for apart, lanes in ((generator.SPACE, 1), (generator.SPACE - 1, 2)):
        spans = {"vb": (0, 1000), "vee": (1000 + apart, 3000)}
        _, stacked = generator.lanes(["vb", "vee"], spans, under, set())
        assert len(stacked) == lanes


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_metal4_spines_keep_their_spacing(first, second):
    tracks = {"a": [[1, 0, 0, 0]], "b": [[1, 0, 0, 0]]}
    edge = generator.SPINE + generator.M4_SPACE
    generator.check_metal4({first: (0, generator.SPINE), second: (edge, generator.SPINE)}, tracks, {}, [], {})
    with pytest.raises(LayoutError, match="Metal4 of"):
        generator.check_metal4({first: (0, generator.SPINE), second: (edge - 1, generator.SPINE)}, tracks, {}, [], {})


def test_a_spine_with_no_track_raises():
    with pytest.raises(LayoutError, match="ties to no track"):
        generator.check_metal4({"a": (0, generator.SPINE)}, {}, {}, [], {})


def garble(folder, cell, suffix, change):
    path = folder / "cells" / f"{cell}{suffix}"
    path.write_text(change(path.read_text()))


@pytest.mark.parametrize(
    "suffix, change, message",
    [
        (".spice", lambda text: text.replace("npn13G2 Nx=1", "npn99 Nx=1", 1), "uses npn99"),
        (".spice", lambda text: text.replace("Nx=1", "Nx=1 m=2", 1), "m="),
        (".spice", lambda text: text.replace(" vee npn13G2", " vcc npn13G2", 1), "substrate is vee"),
        (".spice", lambda text: text.replace(".ends", "*"), ".subckt"),
        (".spice", lambda text: text.replace("inp inn outp", "inn inp outp", 1), "ports"),
        (".spice", lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XQ1n0")), "do not pair up"),
        (".spice", lambda text: text.replace("b=0", "b=1", 1), "bent rppd"),
        (".json", lambda text: text[: len(text) // 2], "is not JSON"),
        (".json", lambda text: text.replace('"q1_dummies": 2', '"q1_dummies": 3'), "in pairs"),
    ],
)
def test_a_garbled_input_raises_with_one_line(tmp_path, suffix, change, message):
    (tmp_path / "cells").mkdir()
    for name in (".json", ".spice"):
        shutil.copy(ROOT / "cells" / f"pcf_stage{name}", tmp_path / "cells")
    garble(tmp_path, "pcf_stage", suffix, change)
    with pytest.raises(LayoutError) as caught:
        build_cell("pcf_stage", root=tmp_path)
    assert message in str(caught.value) and "\n" not in str(caught.value)
    assert not (tmp_path / "build" / "gds" / "pcf_stage.gds").exists()


def test_a_missing_input_raises(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "pcf_stage.json", tmp_path / "cells")
    with pytest.raises(LayoutError, match="pcf_stage.spice is missing"):
        build_cell("pcf_stage", root=tmp_path)


@pytest.mark.parametrize(
    "variable, value, message",
    [("PATH", "", "klayout is not on PATH"), ("PDK_ROOT", "nokit", "KLayout folder")],
)
def test_missing_tool_or_kit_raises(tmp_path, monkeypatch, variable, value, message):
    (tmp_path / "cells").mkdir()
    for name in (".json", ".spice"):
        shutil.copy(ROOT / "cells" / f"pcf_stage{name}", tmp_path / "cells")
    monkeypatch.setenv(variable, str(tmp_path / value))
    with pytest.raises(LayoutError, match=message):
        build_cell("pcf_stage", root=tmp_path)


@pytest.mark.xfail(raises=LayoutError, strict=True, reason="listed miss: with two Q2 a side the generator finds no room for a cut on the base of XQ2n1")
def test_two_cascodes_a_side_at_eight_q1_lay_out(tmp_path):
    from cedar_peak import netlist, sizing

    (tmp_path / "cells").mkdir()
    record = sizing.size(50, "pcf_stage", sizing.Point(q1=8, q2=2, q3=4))
    (tmp_path / "cells" / "pcf_stage.json").write_text(json.dumps(record))
    (tmp_path / "cells" / "pcf_stage.spice").write_text(netlist.render(record, "test"))
    build_cell("pcf_stage", root=tmp_path)


@pytest.mark.xfail(raises=LayoutError, strict=True, reason="listed miss: with two Q1 a side the generator finds no room for a cut on the base of XQ1n1")
def test_two_inputs_a_side_lay_out(tmp_path):
    from cedar_peak import netlist, sizing

    (tmp_path / "cells").mkdir()
    record = sizing.size(50, "pcf_stage", sizing.Point(q1=2, q3=4))
    (tmp_path / "cells" / "pcf_stage.json").write_text(json.dumps(record))
    (tmp_path / "cells" / "pcf_stage.spice").write_text(netlist.render(record, "test"))
    build_cell("pcf_stage", root=tmp_path)


@pytest.mark.parametrize("count, centred", [(1, False), (2, False), (3, False), (4, True), (6, False), (8, True), (12, True)])
def test_only_blocks_of_four_pairs_draw_a_common_centroid(count, centred):
    assert generator.common_centroid(count) == centred
    order = generator.centroid_order(count)
    positions = {side: [slot for slot, p in enumerate(order) if p == side] for side in (True, False)}
    assert (sum(positions[True]) / count == sum(positions[False]) / count) == centred


@pytest.mark.parametrize("nx, name", [(1, "npn13G2_nx1"), (2, "npn13G2_nx2"), (10, "npn13G2_nx10")])
def test_an_npn_of_each_nx_of_the_model_is_drawn(nx, name):
    assert generator.variant("npn13G2", {"Nx": str(nx)}) == (name, {"Nx": nx, "le": "0.9u", "we": "0.07u"})


@pytest.mark.parametrize("nx", ["0", "11", "two"])
def test_an_npn_outside_the_model_raises(nx):
    with pytest.raises(LayoutError, match="npn13G2"):
        generator.variant("npn13G2", {"Nx": nx})


def test_two_inputs_of_nx_2_a_side_lay_out(tmp_path):
    from cedar_peak import netlist, sizing

    (tmp_path / "cells").mkdir()
    record = sizing.size(50, "pcf_stage", sizing.Point(q1=2, q1_nx=2, q3=4))
    (tmp_path / "cells" / "pcf_stage.json").write_text(json.dumps(record))
    (tmp_path / "cells" / "pcf_stage.spice").write_text(netlist.render(record, "test"))
    assert build_cell("pcf_stage", root=tmp_path).is_file()
    assert "npn13G2_nx2" in json.loads((tmp_path / "build" / "layout" / "pcf_stage" / "devices.json").read_text())["cells"]


def test_two_builds_write_the_same_stream(built, tmp_path):
    # A second interpreter with another hash seed must write the stream byte for byte.
    import subprocess
    import sys

    shutil.copytree(built["folder"] / "cells", tmp_path / "cells")
    draw = f"from cedar_peak.layout import build_cell; build_cell({built['cell']!r})"
    subprocess.run([sys.executable, "-c", draw], cwd=tmp_path, env={**os.environ, "PYTHONHASHSEED": "7", "PYTHONPATH": str(ROOT)}, check=True)
    first = built["folder"] / "build" / "gds" / f"{built['cell']}.gds"
    assert (tmp_path / "build" / "gds" / f"{built['cell']}.gds").read_bytes() == first.read_bytes()


def test_each_pcell_run_has_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    # The kit's PCell library writes its modules into the temporary folder under fixed names, so two runs must not share one.
    import subprocess

    from cedar_peak import layout

    seen = []

    def fake_run(command, env, **options):
        seen.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir()
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(layout.subprocess, "run", fake_run)
    for cell in CELLS:
        with pytest.raises(LayoutError):
            layout.device_cells(ROOT / "cells" / f"{cell}.spice", tmp_path / cell)
    assert len(set(seen)) == 2 and all(str(tmp_path) in folder for folder in seen)
