import re
from pathlib import Path

import pytest

from cedar_peak import corners, netlist, procedure, record, sizing, spice
from cedar_peak.record import InputError
from cedar_peak.spice import SimulationError

HOT = corners.Corner("hot", "ss", "wcs", "wcs", "wcs", 125.0, 3.3)
WARM = corners.Corner("warm", "ss", "wcs", "wcs", "wcs", 120.0, 3.3)


@pytest.mark.parametrize(
    "name, group",
    [("XQ1p0", "Q1"), ("XQ3n12", "Q3"), ("XQSn1", "QS"), ("XQT2", "QT"), ("XQKS0", "QKS"), ("XQFSp0", "QFS"), ("XQEn7", "QE")],
)
def test_group_of_an_instance(name, group):
    assert procedure.group_of(name) == group


@pytest.mark.parametrize("name", ["XRCp0", "Q1p0", "XQ1p", "XQ", ""])
def test_a_name_outside_the_stage_fails(name):
    with pytest.raises(InputError, match="is not the name of an npn13G2 instance"):
        procedure.group_of(name)


@pytest.mark.parametrize("first, second", [(3.0, 3.5), (3.5, 3.0)])
def test_hottest_keeps_the_larger_rise_in_either_order(first, second):
    cold = corners.Corner("gain_low", "ss", temp=125.0, vdd=3.3)
    high = corners.Corner("slow_hot", "ss", temp=125.0, vdd=3.465)
    found = procedure.hottest([(cold, {"XQ1p0": first, "XQ1n0": 1.0}), (high, {"XQ1p0": second, "XQ1n0": 1.0})], {"XQ1p0": 2})
    assert found["Q1"].rise_k == 3.5
    assert found["Q1"].corner == ("gain_low" if first > second else "slow_hot")
    assert (found["Q1"].device, found["Q1"].nx) == ("XQ1p0", 2)


@pytest.mark.parametrize("rise, caught", [(4.99, False), (5.01, True)])
def test_a_junction_just_past_125_c_is_found(rise, caught):
    heat = procedure.hottest([(WARM, {"XQ2p0": rise})])
    found = procedure.junction_findings(heat)
    assert bool(found) == caught
    if caught:
        assert found[0].describe() == "junction check fails at warm, 3.3 V: XQ2p0 has 125.01 C, over the limit of 125 C"
        assert found[0].value == pytest.approx(125.01)


@pytest.mark.parametrize("rise, caught", [(4.99, False), (5.01, True)])
def test_a_junction_past_125_c_under_a_cooler_ambient_ends_the_sizing(rise, caught):
    heat = procedure.hottest([(WARM, {"XQ2p0": rise, "XQ1p0": 1.0})])
    if caught:
        with pytest.raises(procedure.SizingError, match="^junction check fails at warm, 3.3 V: XQ2p0 has 125.01 C"):
            procedure.judge_heat(heat)
    else:
        assert procedure.judge_heat(heat) == []


def test_a_junction_past_125_c_at_an_ambient_of_125_c_is_reported():
    found = procedure.judge_heat(procedure.hottest([(HOT, {"XQ1p0": 3.5, "XQT0": 6.8})]))
    assert [finding.device for finding in found] == ["XQT0", "XQ1p0"]


def test_no_rise_at_125_c_passes_and_any_rise_fails():
    assert procedure.junction_findings(procedure.hottest([(HOT, {"XQ1p0": 0.0})])) == []
    assert len(procedure.junction_findings(procedure.hottest([(HOT, {"XQ1p0": 0.01})]))) == 1


@pytest.mark.parametrize("rises", [{"XQ1p0": 3.0, "XQTO0": 11.0}, {"XQTO0": 11.0, "XQ1p0": 3.0}])
def test_findings_come_hottest_first_in_either_order(rises):
    found = procedure.junction_findings(procedure.hottest([(HOT, rises)]))
    assert [finding.device for finding in found] == ["XQTO0", "XQ1p0"]


def test_hot_corners_are_those_of_the_highest_temperature():
    table = corners.signoff_corners()
    assert sorted(corner.name for corner in procedure.hot_corners(table)) == ["gain_low", "slow_hot"]


def test_deck_prints_the_thermal_node_of_every_npn():
    stage = sizing.size(50)
    deck, names = procedure.heating_deck(stage, corners.find("slow_hot"))
    bipolar = [name for name, _, model, _ in netlist.instances(netlist.render(stage, "test")) if model == "npn13G2"]
    assert names == bipolar and len(names) > 40
    assert f'echo "rise_{names[0]} = $&v(xdut.{names[0].lower()}.t)"' in deck
    assert deck.count("$&v(xdut.") == len(names) and ".temp 125" in deck


@pytest.mark.parametrize("printed, message", [("", "printed no value of rise_XQ1p1"), ("rise_XQ1p1 = nan\n", "is not a finite value")])
def test_a_missing_or_garbled_rise_fails(monkeypatch, tmp_path, printed, message):
    def fake_run(deck, folder, names):
        return spice.parse("rise_XQ1p0 = 3.1\n" + printed, names, folder)

    stage = sizing.size(50)
    stage["q1"]["count"] = 2
    monkeypatch.setattr(procedure, "heating_deck", lambda record, corner: ("deck", ["XQ1p0", "XQ1p1"]))
    monkeypatch.setattr(procedure, "run", fake_run)
    with pytest.raises(SimulationError, match=message):
        procedure.rises(stage, HOT, tmp_path)


def kit_rth(nx):
    """The thermal resistance of the kit's first npn13G2 card, from its own expression."""
    text = (spice.models() / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    match = re.search(r"rth = '1\*selft\*([0-9.E+]+)\*\(4/Nx\)\*\*([0-9.]+)'", text)
    assert match, "the kit's npn13G2 card has no rth expression of the expected form"
    return float(match.group(1)) * (4 / nx) ** float(match.group(2))


@pytest.mark.parametrize("nx", [1, 4])
def test_thermal_node_against_rth_times_power(tmp_path, nx):
    deck = f"""* one npn13G2 at 1 mA and 125 C
{corners.header(HOT)}
vc c 0 1.6
vb b 0 0.95
ie e 0 1m
x1 c b e 0 npn13G2 Nx={nx}
.control
op
echo "rise = $&v(x1.t)"
echo "ic = $&i(vc)"
echo "ib = $&i(vb)"
echo "ve = $&v(e)"
.endc
.end
"""
    found = spice.run(deck, tmp_path, ("rise", "ic", "ib", "ve"))
    power = -found["ic"] * (1.6 - found["ve"]) - found["ib"] * (0.95 - found["ve"])
    assert power == pytest.approx(1e-3 * (1.6 - found["ve"]), rel=0.02)
    assert found["rise"] == pytest.approx(kit_rth(nx) * power, rel=0.02)


def test_record_takes_a_table_of_rises(tmp_path):
    stage = sizing.size(50)
    stage["self_heating"] = {"ambient_c": 125.0, "rise_k": {"Q1": 3.47, "QE": 0.0}}
    assert record.check(stage)["self_heating"]["rise_k"]["Q1"] == 3.47


@pytest.mark.parametrize("rises", [{}, {"Q1": -0.1}, {"Q1": "hot"}, {"Q1": float("nan")}, [3.0]])
def test_record_refuses_a_garbled_table_of_rises(rises):
    stage = sizing.size(50)
    stage["self_heating"] = {"ambient_c": 125.0, "rise_k": rises}
    with pytest.raises(InputError, match="self_heating.rise_k"):
        record.check(stage)


def test_committed_record_reports_the_rise_of_every_group():
    stage = record.load(Path(__file__).resolve().parent.parent / "cells" / "pcf_stage.json")
    groups = {procedure.group_of(name) for name, _, model, _ in netlist.instances(netlist.render(stage, "test")) if model == "npn13G2"}
    assert set(stage["self_heating"]["rise_k"]) == groups
    assert stage["self_heating"]["ambient_c"] == 125.0
