import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from cedar_peak import corners, currents, spice, wiring
from cedar_peak.currents import Branch, Group, Table
from cedar_peak.record import InputError
from cedar_peak.wiring import CheckError

ROOT = Path(__file__).resolve().parent.parent
KIT = wiring.read_kit()
PAD = 3.0


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("stage")

    def box(self, layer, left, bottom, right, top, cell=None, datatype=None):
        number, kind = KIT.layers[layer]
        shapes = (cell or self.top).shapes(self.layout.layer(number, kind if datatype is None else datatype))
        shapes.insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def cuts(self, layer, x, y, count, pitch=None):
        size = KIT.cut_size_um[layer]
        pitch = pitch or size + 0.3
        for index in range(count):
            self.square(layer, x + (index - (count - 1) / 2) * pitch, y, size)

    def label(self, metal, net, x, y):
        number, _ = KIT.layers[metal]
        for datatype in (wiring.TEXT, wiring.PIN):
            self.top.shapes(self.layout.layer(number, datatype)).insert(db.DText(net, x, y))
        self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2, datatype=wiring.PIN)

    def resistor(self, x, width=2.0, bottom=(1.7, 0.16), top=(1.7, 0.16)):
        """An rppd cell at (x, 0) with a contact of the given length and height at each head; returns the two head centres."""
        cell = self.layout.create_cell(f"rppd_test{x:g}".replace(".", "p").replace("-", "m"))
        self.box("GatPoly", 0, 0, width, 4, cell)
        for (length, height), y in ((bottom, -0.28), (top, 4.28)):
            self.box("Cont", width / 2 - length / 2, y - height / 2, width / 2 + length / 2, y + height / 2, cell)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        return (x + width / 2, -0.28), (x + width / 2, 4.28)

    def stack(self, x, y, levels, net):
        """Square pads from Metal1 at (x, y) up through the cut layers of levels, each with its cut count, labelled on top."""
        metal = "Metal1"
        self.square(metal, x, y, PAD)
        for layer, count in levels:
            self.cuts(layer, x, y, count)
            metal = wiring.VIAS[layer][1]
            self.square(metal, x, y, PAD)
        self.label(metal, net, x, y + 1.0)

    def save(self, folder, name="stage.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def resistor_table(amps, nets=("vcc", "vee"), corner="tt", width=2.0, table=None):
    """One rppd from nets[0] to nets[1] carrying amps at the corner, as the simulation would tabulate it."""
    table = table or Table()
    group = currents.group_of("rppd", {"1": nets[0], "2": nets[1]})
    table.members[group] = 1
    table.add(corner, Branch(group, nets[0]), amps)
    table.add(corner, Branch(group, nets[1]), -amps)
    body = table.bodies.setdefault(group, [width, {}])
    body[1][corner] = max(body[1].get(corner, 0.0), abs(amps))
    return table


def simple(folder, bottom_levels=(("Via1", 5),), width=2.0, bottom=(1.7, 0.16), top=(1.7, 0.16)):
    """One rppd, its top head on a labelled vcc pad and its bottom head up a stack to vee."""
    drawing = Drawing()
    low, high = drawing.resistor(0, width, bottom, top)
    drawing.square("Metal1", *high, PAD)
    drawing.label("Metal1", "vcc", high[0], high[1] + 1.0)
    drawing.stack(*low, bottom_levels, "vee")
    return drawing.save(folder)


def elements(path, table):
    return currents.Check(wiring.read(path, KIT), table).elements()


def worst(found):
    return min(found, key=lambda one: one.margin)


def failing(found):
    return [one for one in found if one.current_ma > one.limit_ma]


def test_layers_are_those_of_the_kit():
    numbers = {name: KIT.layers[name][0] for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")}
    assert numbers == {"Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67}
    assert [KIT.layers[name][0] for name in ("TopVia1", "TopMetal1", "TopVia2", "TopMetal2")] == [125, 126, 133, 134]
    assert KIT.contact_pitch_um == pytest.approx(0.34)


@pytest.mark.parametrize("first, second, fails", [(0.41, 0.39, "outp"), (0.39, 0.41, "outn"), (0.39, 0.38, None)])
def test_one_via1_cut_holds_0_4_ma_in_either_branch(tmp_path, first, second, fails):
    drawing = Drawing()
    for x, net in ((0, "outp"), (6, "outn")):
        low, high = drawing.resistor(x)
        drawing.stack(*low, [("Via1", 1)], net)
    drawing.box("Metal1", -1, 2.78, 9, 5.78)
    drawing.label("Metal1", "vcc", 4, 4.28)
    table = resistor_table(first * 1e-3, ("vcc", "outp"))
    resistor_table(second * 1e-3, ("vcc", "outn"), table=table)
    found = failing(elements(drawing.save(tmp_path), table))
    if fails is None:
        assert found == []
    else:
        assert [(one.layer, one.net) for one in found] == [("Via1", fails)]


@pytest.mark.parametrize("ma, fails", [(1.41, True), (1.39, False)])
def test_one_topvia1_cut_holds_1_4_ma(tmp_path, ma, fails):
    levels = [("Via1", 4), ("Via2", 4), ("Via3", 4), ("Via4", 4), ("TopVia1", 1)]
    found = failing(elements(simple(tmp_path, levels), resistor_table(ma * 1e-3)))
    assert [one.layer for one in found] == (["TopVia1"] if fails else [])


@pytest.mark.parametrize("ma, fails", [(0.31, True), (0.29, False)])
def test_one_contact_holds_0_3_ma(tmp_path, ma, fails):
    found = failing(elements(simple(tmp_path, bottom=(0.16, 0.16)), resistor_table(ma * 1e-3)))
    assert [(one.layer, one.size) for one in found] == ([("Cont", "1 contacts")] if fails else [])


@pytest.mark.parametrize("length, count", [(1.7, 5), (1.6, 4), (0.34, 1)])
def test_a_contact_bar_counts_its_length_over_the_pitch(tmp_path, length, count):
    found = elements(simple(tmp_path, bottom=(length, 0.16)), resistor_table(0.1e-3))
    bars = [one for one in found if one.layer == "Cont" and one.net == "vee"]
    assert [one.size for one in bars] == [f"{count} contacts"]
    assert bars[0].limit_ma == pytest.approx(0.3 * count)


@pytest.mark.parametrize("ma, fails", [(1.51, True), (1.49, False)])
def test_a_bar_of_five_pitches_holds_1_5_ma(tmp_path, ma, fails):
    found = failing(elements(simple(tmp_path, top=(1.7, 0.16), bottom=(3.4, 0.16)), resistor_table(ma * 1e-3)))
    assert [(one.layer, one.net) for one in found] == ([("Cont", "vcc")] if fails else [])


@pytest.mark.parametrize("shape", [(0.16, 0.25), (0.3, 0.3), (0.2, 0.16)])
def test_a_contact_of_no_known_shape_fails_with_its_place(tmp_path, shape):
    path = simple(tmp_path, bottom=shape)
    with pytest.raises(CheckError, match=r"Cont shape .* at \(1, -0\.28\) um is neither"):
        wiring.read(path, KIT)


def test_a_via_of_another_size_fails(tmp_path):
    drawing = Drawing()
    low, high = drawing.resistor(0)
    drawing.square("Metal1", *high, PAD)
    drawing.square("Metal1", *low, PAD)
    drawing.square("Metal2", *low, PAD)
    drawing.square("Via1", *low, 0.2)
    with pytest.raises(CheckError, match="Via1 shape of 0.2 x 0.2 um"):
        wiring.read(drawing.save(tmp_path), KIT)


def wire_layout(folder, metal, width):
    """The bottom head's pad leads through a 5 um wire of the given width on the metal to a stack labelled vee."""
    drawing = Drawing()
    low, high = drawing.resistor(0)
    drawing.square("Metal1", *high, PAD)
    drawing.label("Metal1", "vcc", high[0], high[1] + 1.0)
    x, y = low
    end = y - PAD - 5
    drawing.square("Metal1", x, y, PAD)
    if metal == "Metal2":
        drawing.cuts("Via1", x, y, 5)
        drawing.square("Metal2", x, y, PAD)
    drawing.box(metal, x - width / 2, y - PAD / 2 - 5, x + width / 2, y - PAD / 2)
    if metal == "Metal1":
        drawing.stack(x, end, [("Via1", 5), ("Via2", 5)], "vee")
    else:
        drawing.square("Metal2", x, end, PAD)
        drawing.cuts("Via2", x, end, 5)
        drawing.square("Metal3", x, end, PAD)
        drawing.label("Metal3", "vee", x, end + 1.0)
    return drawing.save(folder)


@pytest.mark.parametrize("metal, width, ma, fails", [
    ("Metal1", 1.0, 1.01, True), ("Metal1", 1.0, 0.99, False),
    ("Metal1", 0.2, 0.37, True), ("Metal1", 0.2, 0.35, False),
    ("Metal2", 0.5, 1.01, True), ("Metal2", 0.5, 0.99, False),
    ("Metal2", 0.25, 0.61, True), ("Metal2", 0.25, 0.59, False),
])
def test_a_wire_holds_its_limit_over_its_width(tmp_path, metal, width, ma, fails):
    found = failing(elements(wire_layout(tmp_path, metal, width), resistor_table(ma * 1e-3)))
    assert [(one.kind, one.layer, one.size) for one in found] == ([("wire", metal, f"{width:.3g} um wide")] if fails else [])


def bar_layout(folder, left, right):
    """The bottom head's 1.7 um contact bar under a 0.3 um Metal1 bar, with Via1 cuts at each end to a wide vee Metal2."""
    drawing = Drawing()
    low, high = drawing.resistor(0)
    drawing.square("Metal1", *high, PAD)
    drawing.label("Metal1", "vcc", high[0], high[1] + 1.0)
    x, y = low
    pitch = 0.49
    reach = 0.85 + 0.2 + pitch * (max(left, right) - 1)
    drawing.box("Metal1", x - reach - 0.2, y - 0.15, x + reach + 0.2, y + 0.15)
    for count, sign in ((left, -1), (right, 1)):
        for index in range(count):
            drawing.square("Via1", x + sign * (reach - index * pitch), y, KIT.cut_size_um["Via1"])
    drawing.box("Metal2", x - reach - 0.5, y - 1.5, x + reach + 0.5, y + 1.5)
    drawing.label("Metal2", "vee", x, y - 1.0)
    return drawing.save(folder)


def bar_wire(found):
    return [one for one in found if one.kind == "wire" and one.layer == "Metal1" and one.net == "vee"][0]


@pytest.mark.parametrize("ma, fails", [(0.74, True), (0.70, False)])
def test_a_bar_fed_at_both_ends_carries_half_its_current(tmp_path, ma, fails):
    # one cut at each end takes half of the contact bar's current, which is the largest running sum along the bar
    found = elements(bar_layout(tmp_path, 1, 1), resistor_table(ma * 1e-3))
    assert bar_wire(found).current_ma == pytest.approx(ma / 2)
    assert [(one.layer, one.size) for one in failing(found)] == ([("Metal1", "0.3 um wide")] if fails else [])


@pytest.mark.parametrize("left, right", [(1, 3), (3, 1)])
def test_a_bar_is_held_at_its_busier_end(tmp_path, left, right):
    found = elements(bar_layout(tmp_path, left, right), resistor_table(0.5e-3))
    assert bar_wire(found).current_ma == pytest.approx(0.375)
    assert [(one.layer, one.size) for one in failing(found)] == [("Metal1", "0.3 um wide")]


@pytest.mark.parametrize("ma, fails", [(0.37, True), (0.35, False)])
def test_a_corner_overlap_is_a_neck(tmp_path, ma, fails):
    # two 3 um pads of Metal1 meet in a 0.3 um square, which alone carries the current across
    drawing = Drawing()
    low, high = drawing.resistor(0)
    drawing.square("Metal1", *high, PAD)
    drawing.label("Metal1", "vcc", high[0], high[1] + 1.0)
    drawing.square("Metal1", *low, PAD)
    drawing.stack(low[0] + 2.7, low[1] - 2.7, [("Via1", 5)], "vee")
    found = failing(elements(drawing.save(tmp_path), resistor_table(ma * 1e-3)))
    assert [(one.layer, one.size) for one in found] == ([("Metal1", "0.3 um wide")] if fails else [])


def test_a_shape_inside_another_carries_nothing_of_its_own(tmp_path):
    drawing = Drawing()
    low, high = drawing.resistor(0)
    drawing.square("Metal1", *high, PAD)
    drawing.box("Metal1", high[0] - 0.1, high[1] - 1.0, high[0] + 0.1, high[1] + 1.0)
    drawing.label("Metal1", "vcc", high[0], high[1] + 1.0)
    drawing.stack(*low, [("Via1", 5)], "vee")
    found = elements(drawing.save(tmp_path), resistor_table(0.5e-3))
    assert failing(found) == []
    assert {one.size for one in found if one.kind == "wire" and one.net == "vcc"} == {"3 um wide"}


@pytest.mark.parametrize("ma, fails", [(1.21, True), (1.19, False)])
def test_an_rppd_body_holds_1_2_ma_per_um_of_its_width(tmp_path, ma, fails):
    found = failing(elements(simple(tmp_path, width=1.0), resistor_table(ma * 1e-3, width=1.0)))
    assert [(one.kind, one.limit_ma) for one in found] == ([("rppd body", pytest.approx(1.2))] if fails else [])


@pytest.mark.parametrize("tt, hot", [(0.39, 0.41), (0.41, 0.39)])
def test_a_branch_is_held_at_its_larger_corner(tmp_path, tt, hot):
    table = resistor_table(tt * 1e-3, corner="tt")
    resistor_table(hot * 1e-3, corner="slow_hot", table=table)
    found = failing(elements(simple(tmp_path, [("Via1", 1)]), table))
    assert [(one.layer, one.corner, round(one.current_ma, 6)) for one in found] == [("Via1", "tt" if tt > hot else "slow_hot", 0.41)]
    rows = currents.branch_rows(table)
    assert {(row[3], round(abs(row[2]), 6)) for row in rows} == {("tt" if tt > hot else "slow_hot", 0.41)}


def test_a_loop_splits_by_its_cut_counts(tmp_path):
    drawing = Drawing()
    low, high = drawing.resistor(0)
    drawing.square("Metal1", *high, PAD)
    drawing.label("Metal1", "vcc", high[0], high[1] + 1.0)
    x, y = low
    drawing.box("Metal1", x - 4, y - 1.5, x + 4, y + 1.5)
    drawing.box("Metal2", x - 4, y - 1.5, x - 1.5, y + 1.5)
    drawing.box("Metal2", x + 1.5, y - 1.5, x + 4, y + 1.5)
    drawing.box("Metal3", x - 4, y - 1.5, x + 4, y + 1.5)
    drawing.cuts("Via1", x - 2.75, y - 0.8, 1)
    drawing.cuts("Via1", x + 2.75, y - 0.8, 3)
    drawing.cuts("Via2", x - 2.75, y + 0.8, 3)
    drawing.cuts("Via2", x + 2.75, y + 0.8, 3)
    drawing.label("Metal3", "vee", x, y)
    found = elements(drawing.save(tmp_path), resistor_table(1.1e-3))
    via1 = sorted((one.size, round(one.current_ma, 6)) for one in found if one.layer == "Via1")
    # 9 ohm and 3 ohm of Via1 in series with 3 ohm of Via2 on each path: a third and two thirds of 1.1 mA
    assert via1 == [("1 cuts", round(1.1 / 3, 6)), ("3 cuts", round(2.2 / 3, 6))]


def test_the_report_gives_the_least_margin_and_the_rated_temperature(tmp_path):
    table = resistor_table(0.41e-3, corner="gain_low")
    found = elements(simple(tmp_path, [("Via1", 1)]), table)
    text, failing = currents.report("stage", "stage.spice", "stage.gds", table, found, KIT, 125)
    assert "The limits are given for 11 years at 105 C, and the corners reach 125 C." in text
    assert "The least margin of stage is -2.5% at (1, -0.28) um, the via group of vee on Via1, at gain_low." in text
    assert currents.violation(failing).startswith("1 violation of the current limits; the worst is the via group of vee on Via1 at (1, -0.28) um, 0.41 mA against 0.4 mA at gain_low, branch rppd vcc-vee")


def test_the_command_fails_in_one_line_without_its_netlist(tmp_path, capsys):
    from cedar_peak import cli

    code = cli.main(["currents", "pcf_stage", "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    error = capsys.readouterr().err
    assert code == 2
    assert error.count("\n") == 1 and "none.spice cannot be read" in error
    assert not (tmp_path / "pcf_stage" / "report.md").exists()


def test_the_command_takes_a_netlist_for_one_cell_alone(tmp_path, capsys):
    from cedar_peak import cli

    code = cli.main(["currents", "pcf_stage", "cdp_stage", "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    error = capsys.readouterr().err
    assert code == 2
    assert error.count("\n") == 1 and "--netlist and --gds name the views of one cell" in error


def test_the_command_refuses_an_unknown_cell_among_known_ones(tmp_path, capsys):
    from cedar_peak import cli

    code = cli.main(["currents", "pcf_stage", "nokit", "--folder", str(tmp_path)])
    error = capsys.readouterr().err
    assert code == 2
    assert error.count("\n") == 1 and "unknown cell 'nokit'" in error


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_the_runs_of_two_cells_in_one_pool_return_to_their_own_cell(tmp_path, monkeypatch, order):
    one = currents.read_netlist(write(tmp_path, NETLIST, "one.spice"), "stage")
    other = currents.read_netlist(write(tmp_path, NETLIST.replace("X$5 \\$23 vee ptap1\n", "X$5 vcc.P1.GatPoly outn.P0.GatPoly vee rppd w=2e-06 l=3e-06\n"), "other.spice"), "stage")
    marks = {"first": (one, 1e-3), "second": (other, 2e-3)}
    chosen = [corners.Corner("tt"), corners.Corner("slow_hot", process="ss", temp=125.0)]

    def operating_point(netlist, corner, folder, bench, wanted):
        scale = next(amps for cell, amps in marks.values() if cell is netlist) * (1 if corner.name == "tt" else 3)
        return {name: scale for name in wanted}, f"solver of {Path(folder).name}"

    monkeypatch.setattr(currents, "operating_point", operating_point)
    runs = [(marks[name][0], tmp_path / name) for name in order]
    found = currents.simulate_cells(runs, chosen)
    for name, cell in zip(order, found):
        netlist, amps = marks[name]
        assert len(cell["tt"][0]) == len(currents.probe_names(netlist))
        assert set(cell["tt"][0].values()) == {amps} and set(cell["slow_hot"][0].values()) == {3 * amps}
        assert cell["tt"][1]["vcc"] == amps and cell["tt"][2] == f"solver of {name}"


def test_an_unlabelled_net_that_carries_current_fails(tmp_path):
    drawing = Drawing()
    low, high = drawing.resistor(0)
    drawing.square("Metal1", *high, PAD)
    drawing.label("Metal1", "vcc", high[0], high[1] + 1.0)
    drawing.square("Metal1", *low, PAD)
    with pytest.raises(CheckError, match="terminal 1 on the unlabelled net of the Metal1 at .* needs a label"):
        elements(drawing.save(tmp_path), resistor_table(0.1e-3))


def test_a_net_drawn_in_two_pieces_fails(tmp_path):
    drawing = Drawing()
    for x in (0, 6):
        low, high = drawing.resistor(x)
        drawing.stack(*low, [("Via1", 2)], "vee")
        drawing.square("Metal1", *high, PAD)
        drawing.label("Metal1", f"vcc{x}", high[0], high[1])
    with pytest.raises(CheckError, match="the net vee is drawn in 2 unconnected pieces"):
        wiring.read(drawing.save(tmp_path), KIT)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(InputError, match="layout .*nothing.gds is missing"):
        wiring.read(tmp_path / "nothing.gds", KIT)


def test_a_layout_device_the_netlist_lacks_fails(tmp_path):
    with pytest.raises(CheckError, match="layout's rppd vcc-vee at .* has no device in the netlist"):
        elements(simple(tmp_path), Table({"tt": {}}))


def test_a_netlist_device_the_layout_lacks_fails(tmp_path):
    table = resistor_table(0.1e-3, ("vcc", "outp"))
    with pytest.raises(CheckError, match="netlist's rppd outp-vcc has no device in the layout"):
        elements(simple(tmp_path), table)


NETLIST = """* extracted
.SUBCKT stage inp inn outp outn ibias vcc vee
X$1 vcc.P0.GatPoly outp.P0.GatPoly vee rppd w=2e-06 l=3e-06 ps=0 b=0 m=1
X$2 outp.P0.Metal2 inp.P0.Metal2 tail.P0.Metal1 vee npn13G2 le=9e-07
+ we=7e-08 Nx=1 m=1
X$3 tail.P0.nSD ibias.P0.GatPoly vee.P0.nSD vee sg13_lv_nmos w=2.5e-06 l=5e-07
X$4 vee.P1.nSD ibias.P1.GatPoly tail.P0.nSD vee sg13_lv_nmos w=2.5e-06 l=5e-07
X$5 \\$23 vee ptap1
Rext_1 tail.P0.Metal1 tail.$4.Metal2 2.79
Cext_1 outp.P0.Metal2 vee 0.15f
.ENDS stage
"""


def write(folder, text, name="stage.spice"):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_the_netlist_gives_nets_groups_and_probes(tmp_path):
    netlist = currents.read_netlist(write(tmp_path, NETLIST), "stage")
    assert [device.nets for device in netlist.devices][:2] == [
        {"1": "vcc", "2": "outp", "bn": "vee"},
        {"c": "outp", "b": "inp", "e": "tail", "bn": "vee"},
    ]
    groups = {currents.group_of(device.model, device.nets) for device in netlist.devices if device.model == "sg13_lv_nmos"}
    assert groups == {Group("sg13_lv_nmos", ("ibias", "tail", "vee"))}
    assert currents.net_of("\\$23.P1.GatPoly") == "$23"
    lines = currents.probed_subcircuit(netlist)
    assert "rprobe1 vcc.P0.GatPoly probe1 1" in lines
    assert "X$2 probe3 probe4 probe5 vee npn13G2 le=9e-07 we=7e-08 Nx=1 m=1" in lines
    # each sg13_lv_nmos is probed on its tail side alone, whichever terminal the extractor names drain
    assert len([line for line in lines if line.startswith("rprobe")]) == 2 + 3 + 1 + 1
    assert "X$4 vee.P1.nSD ibias.P1.GatPoly probe7 vee sg13_lv_nmos w=2.5e-06 l=5e-07" in lines


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.5e-3), (0.5e-3, 0.3e-3)])
def test_the_side_of_a_mirror_on_its_bulk_carries_the_opposite_current(tmp_path, first, second):
    netlist = currents.read_netlist(write(tmp_path, NETLIST), "stage")
    assert [currents.probed(device) for device in netlist.devices if device.model == "sg13_lv_nmos"] == [("d",), ("s",)]
    amps = {("X$3", "d"): first, ("X$4", "s"): second}
    table = currents.tabulate(netlist, {"tt": (probes(netlist, amps), {"vee": -(first + second), "tail": first + second})})
    group = Group("sg13_lv_nmos", ("ibias", "tail", "vee"))
    assert table.currents["tt"][Branch(group, "vee")] == pytest.approx(-(first + second))
    assert table.peaks["tt"][Branch(group, "vee")] == pytest.approx(max(first, second))


def test_the_bench_probes_each_port_of_the_stage():
    circuit = currents.bench_circuit("cdp_stage", ROOT / "benches" / "dc.sp")
    assert "xdut dut_inp dut_inn dut_outp dut_outn dut_ibias dut_vcc dut_vee cdp_stage_probed" in circuit
    assert "vdut_vcc vcc dut_vcc 0" in circuit
    assert not any("pcf_stage" in line for line in circuit)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("X$2 outp.P0.Metal2 inp.P0.Metal2", "X$2 outp.P0.Metal2"), "X\\$2 uses vee|X\\$2 has"),
    (NETLIST.replace("Rext_1 tail.P0.Metal1 tail.$4.Metal2 2.79", "Rext_1 tail.P0.Metal1 2.79"), "cannot read the line"),
    (NETLIST.replace(".ENDS stage\n", ""), "no single .subckt"),
    (NETLIST.replace("vcc vee\n", "vcc\n", 1), "not stage with the ports"),
    (NETLIST.replace("Cext_1", "Lext_1"), "cannot read the line"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(InputError, match=message):
        currents.read_netlist(write(tmp_path, text), "stage")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="nothing.spice cannot be read .*cedar-peak extract stage"):
        currents.read_netlist(tmp_path / "nothing.spice", "stage")


def probes(netlist, amps):
    return {name: amps.get(name, 0.0) for name in currents.probe_names(netlist)}


PARALLEL = """* extracted
.SUBCKT stage inp inn outp outn ibias vcc vee
X$1 vcc.P0.GatPoly outp.P0.GatPoly vee rppd w=2e-06 l=3e-06
X$2 outp.P1.GatPoly vcc.P1.GatPoly vee rppd w=1e-06 l=3e-06
.ENDS stage
"""


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.5e-3), (0.5e-3, 0.3e-3)])
def test_the_busiest_device_of_a_group_is_kept(tmp_path, first, second):
    netlist = currents.read_netlist(write(tmp_path, PARALLEL), "stage")
    amps = {("X$1", "1"): first, ("X$1", "2"): -first, ("X$2", "1"): -second, ("X$2", "2"): second}
    table = currents.tabulate(netlist, {"tt": (probes(netlist, amps), {"vcc": 0.8e-3, "outp": -0.8e-3})})
    group = Group("rppd", ("outp", "vcc"))
    assert table.members[group] == 2
    assert table.currents["tt"][Branch(group, "vcc")] == pytest.approx(0.8e-3)
    assert table.peaks["tt"][Branch(group, "vcc")] == pytest.approx(0.5e-3)
    assert table.bodies[group] == [1.0, {"tt": pytest.approx(0.5e-3)}]


def test_each_contact_group_takes_the_busiest_device(tmp_path):
    drawing = Drawing()
    for x in (0, 6):
        low, high = drawing.resistor(x, bottom=(0.16, 0.16))
        drawing.square("Metal1", *low, PAD)
        drawing.cuts("Via1", *low, 2)
    drawing.box("Metal2", -1, -1.78, 9, 1.22)
    drawing.label("Metal2", "vee", 4, -0.28)
    drawing.box("Metal1", -1, 2.78, 9, 5.78)
    drawing.label("Metal1", "vcc", 4, 4.28)
    table = resistor_table(0.58e-3)
    group = Group("rppd", ("vcc", "vee"))
    table.members[group] = 2
    found = failing(elements(drawing.save(tmp_path), table))
    assert found == []
    table.peaks["tt"] = {Branch(group, "vee"): 0.31e-3, Branch(group, "vcc"): 0.31e-3}
    found = failing(elements(drawing.save(tmp_path, "busy.gds"), table))
    assert sorted((one.layer, one.size, round(one.current_ma, 6)) for one in found) == [("Cont", "1 contacts", 0.31)] * 2


def test_a_terminal_that_escapes_the_probes_fails(tmp_path):
    netlist = currents.read_netlist(write(tmp_path, NETLIST), "stage")
    amps = {("X$1", "1"): 1e-3, ("X$1", "2"): -1e-3}
    ports = {"vcc": 1e-3, "outp": -1e-3}
    table = currents.tabulate(netlist, {"tt": (probes(netlist, amps), ports)})
    assert table.currents["tt"][Branch(Group("rppd", ("outp", "vcc")), "vcc")] == 1e-3
    with pytest.raises(CheckError, match="at tt the probed currents of outp add up to -1 mA, and the port takes -0.5 mA"):
        currents.tabulate(netlist, {"tt": (probes(netlist, amps), {"vcc": 1e-3, "outp": -0.5e-3})})


def test_the_probes_of_the_schematic_agree_with_its_operating_point(tmp_path):
    """The check's simulation on the schematic at tt, against the unchanged dc bench's supply current and the collector
    currents of the tail cascode read from the model's own device."""
    corner = dataclasses.replace(corners.find("tt", ROOT / corners.LIMITS), vdd=currents.VDD)
    netlist = currents.read_netlist(ROOT / "cells" / "pcf_stage.spice", "pcf_stage")
    table = currents.tabulate(netlist, currents.simulate(netlist, [corner], tmp_path / "check", ROOT / "benches" / "dc.sp"))
    supply_ma = sum(amps for branch, amps in table.currents["tt"].items() if branch.net == "vcc") * 1e3
    tail_ma = table.currents["tt"][Branch(Group("npn13G2", ("tail", "vb", "taild")), "c")] * 1e3

    bench = (ROOT / "benches" / "dc.sp").read_text()
    deck = f"* dc bench\n{corners.header(corner)}.include {ROOT / 'cells' / 'pcf_stage.spice'}\n{bench}"
    idd_ma = spice.run(deck, tmp_path / "bench", ["idd_ma"])["idd_ma"]
    collectors = " + ".join(f"@q.xdut.xqt{index}.qnpn13g2[ic]" for index in range(4))
    circuit = bench.split(".control")[0]
    deck = f"* tail\n{corners.header(corner)}.include {ROOT / 'cells' / 'pcf_stage.spice'}\n{circuit}.control\nop\nlet tail = ({collectors}) * 1000\necho \"tail = $&tail\"\n.endc\n.end\n"
    model_tail_ma = spice.run(deck, tmp_path / "tail", ["tail"])["tail"]

    # the bench's idd_ma holds the 100 uA into ibias as well
    # a probe that moved a mirror by 0.8% must fail here
    assert supply_ma == pytest.approx(idd_ma - 0.1, rel=0.002)
    assert tail_ma == pytest.approx(model_tail_ma, rel=0.002)
