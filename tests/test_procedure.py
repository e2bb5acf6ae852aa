import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import pytest

from cedar_peak import frontier, procedure, sizing
from cedar_peak.procedure import Finding, SizingError
from cedar_peak.record import InputError

ROOT = Path(__file__).resolve().parent.parent

ROWS = {
    "gain": {"min": 12},
    "bandwidth": {"min": 18},
    "supply_current": {"max": 10},
    "breakdown": {"max": 1.4},
    "headroom": {"min": 0.4},
    "mos_stress": {"max": 1.32},
    "standby_stress": {"max": 1.32},
}

def frontier_point(q1, offset, bandwidth, gain=14.0):
    return {
        "q1": q1, "q1_nx": 1, "q2": 4, "q3": 4, "tail_ma": 4.0, "offset_slow_hot_mv": offset, "offset_gain_low_mv": offset,
        "bw_slow_hot_ghz": bandwidth, "bw_gain_low_ghz": bandwidth + 0.5, "gain_gain_low_db": gain,
    }


def stage_text():
    return procedure.netlist.render(sizing.size(50), "test")


def biased_voltages(text, **changes):
    """Node voltages of a stage that sits well inside every limit, with some nets moved."""
    levels = {net: 0.0 for net in procedure.nets(text)}
    levels.update(vcc=3.3, inp=2.2, inn=2.2, outp=2.2, outn=2.2, tail=1.4, c1p=1.95, c1n=1.95, c2p=3.05, c2n=3.05,
                  vcas=2.8, ibias=0.6, taild=0.45, sinkp=1.3, sinkn=1.3, sinkdp=0.45, sinkdn=0.45, vb=1.3, vbd=0.8,
                  vcasd=2.2, lpp=2.2, lpn=2.2, eae=1.45, ead=0.45, eap=2.4, ean=2.4, shp=2.7, shn=2.7, fcp=2.9, fcn=2.9,
                  fop=1.95, fon=1.95, fsp=1.45, fsn=1.45, fsdp=0.45, fsdn=0.45, ce=1.15, ced=0.4)
    for name in levels:
        if name.startswith(("rcp_", "rcn_", "rsp_", "rsn_", "rbt_", "rbd_", "rvt_", "rvd_")):
            levels[name] = 2.0
    levels.update(changes)
    return levels


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_offset_among_wide_points_is_chosen_in_either_order(order):
    points = [frontier_point(8, 2.6, 18.5), frontier_point(12, 2.1, 18.2)]
    chosen, wide = procedure.choose([points[index] for index in order], ROWS)
    assert wide and chosen["q1"] == 12


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_widest_point_is_chosen_when_none_meets_bandwidth(order):
    points = [frontier_point(4, 3.5, 17.9), frontier_point(8, 2.6, 16.5)]
    chosen, wide = procedure.choose([points[index] for index in order], ROWS)
    assert not wide and chosen["q1"] == 4


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_widest_point_within_the_offset_aim_is_chosen_in_either_order(order):
    points = [frontier_point(4, 1.6, 24.0), frontier_point(8, 1.1, 21.0)]
    chosen, wide = procedure.choose([points[index] for index in order], ROWS)
    assert wide and chosen["q1"] == 4


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_wider_point_that_is_no_common_centroid_gives_way_in_either_order(order):
    points = [frontier_point(2, 1.35, 21.09) | {"q1_nx": 2}, frontier_point(4, 0.76, 20.95)]
    chosen, wide = procedure.choose([points[index] for index in order], ROWS)
    assert wide and chosen["q1"] == 4


def test_no_point_drawn_as_a_common_centroid_stops_the_sizing():
    with pytest.raises(SizingError, match="centroid check fails"):
        procedure.choose([frontier_point(2, 1.0, 30.0), frontier_point(6, 1.0, 30.0)], ROWS)


@pytest.mark.parametrize("offset, q1", [(1.699, 4), (1.701, 8)])
def test_a_point_just_over_the_offset_aim_gives_way_to_one_within_it(offset, q1):
    points = [frontier_point(4, offset, 24.0), frontier_point(8, 1.69, 21.0)]
    chosen, _ = procedure.choose(points, ROWS)
    assert chosen["q1"] == q1


def test_a_point_just_under_the_bandwidth_row_is_not_wide():
    chosen, wide = procedure.choose([frontier_point(8, 2.6, 17.999)], ROWS)
    assert not wide


def test_a_point_just_under_the_gain_row_is_left_out():
    points = [frontier_point(4, 1.0, 30.0, gain=11.999), frontier_point(8, 2.6, 18.5)]
    chosen, _ = procedure.choose(points, ROWS)
    assert chosen["q1"] == 8


def test_no_point_with_gain_stops_the_sizing():
    with pytest.raises(SizingError, match="gain check fails at gain_low"):
        procedure.choose([frontier_point(4, 1.0, 30.0, gain=11.9)], ROWS)


def frontier_text(*rows):
    return "\n".join([frontier.MARK, ",".join(frontier.COLUMNS), *rows]) + "\n"


def test_frontier_table_reads_back(tmp_path):
    path = tmp_path / "frontier.csv"
    path.write_text(frontier_text("8,1,4,4,4.0,2.0,120.0,2.6,2.5,18.4,18.6,14.1,3.5,3.4,klayout-pex 0.11.1"))
    points = procedure.load_frontier(path)
    assert points[0]["bw_gain_low_ghz"] == 18.6 and procedure.largest_offset(points[0]) == 2.6


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "cannot be read"),
        ("q1,q2\n8,4\n", "line 1 is not the mark"),
        (frontier_text("8,1,4,4,4.0,2.0,120.0,two,2.5,18.4,18.6,14.1,3.5,3.4,klayout-pex 0.11.1"), "is not a number"),
        (frontier_text(), "holds no point"),
    ],
)
def test_garbled_frontier_is_refused(tmp_path, text, message):
    path = tmp_path / "frontier.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError, match=message):
        procedure.load_frontier(path)


def test_wiring_sums_the_pieces_of_both_extractors():
    text = """.subckt pcf_stage inp inn outp outn ibias vcc vee
C1 c1p__label15xn0 vee__label6xt3 2f
C2 c1p.$1.Metal1 vee.$9.Metal2 0.5f
C3 vee c1p__label15xt1 1.5e-15
C4 c1p net_n3_9 7f
C5 c2p c2p__label1 3f
.ends
"""
    pairs = procedure.read_wiring(text, "test", {"c1p", "c2p", "vee"})
    assert pairs == {("c1p", "vee"): pytest.approx(4e-15)}


def test_wiring_of_no_known_net_is_refused():
    with pytest.raises(InputError, match="no wiring capacitance"):
        procedure.read_wiring(".subckt pcf_stage a b\nC1 x y 1f\n.ends\n", "test", {"c1p"})


def test_wiring_table_round_trip(tmp_path):
    path = tmp_path / "wiring.csv"
    pairs = {("c1p", "vee"): 11.8935e-15, ("c1n", "c1p"): 2.6804e-15}
    path.write_text(procedure.write_wiring(pairs, "build/x.spice"))
    assert procedure.load_wiring(path) == pytest.approx(pairs)


@pytest.mark.parametrize("text", [None, "a,b,c\n", "first,second,ff\nc1p,vee,many\n", "first,second,ff\nc1p,vee,-1\n", "first,second,ff\n"])
def test_garbled_wiring_table_is_refused(tmp_path, text):
    path = tmp_path / "wiring.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError, match="wiring table"):
        procedure.load_wiring(path)


def test_wiring_on_a_net_the_schematic_lacks_is_refused():
    with pytest.raises(InputError, match="c9p"):
        procedure.wired(stage_text(), {("c9p", "vee"): 1e-15})


def test_wired_schematic_carries_each_pair():
    text = procedure.wired(stage_text(), {("c1p", "vee"): 11.9e-15, ("c1n", "c1p"): 2.7e-15})
    assert "CW0 c1n c1p 2.7e-15" in text and "CW1 c1p vee 1.19e-14" in text
    assert text.rstrip().endswith(".ends pcf_stage")


def test_bench_takes_the_record_source_and_cell():
    body = procedure.bench_body("ac.sp", 200.0, "cdp_stage")
    assert "rsourcep sourcep inp 200" in body and "rsourcen sourcen inn 200" in body
    assert "xdut inp inn outp outn ibias vcc vee cdp_stage" in body and " pcf_stage" not in body


def test_bench_without_source_resistors_is_refused(tmp_path, monkeypatch):
    (tmp_path / "bare.sp").write_text("* bare\nr1 a 0 1\n")
    monkeypatch.setattr(procedure, "BENCHES", tmp_path)
    with pytest.raises(InputError, match="source resistor"):
        procedure.bench_body("bare.sp", 50.0)


def test_a_stage_inside_every_limit_has_no_finding():
    text = stage_text()
    levels = biased_voltages(text)
    assert procedure.findings(text, "tt", 3.3, levels, levels, ROWS) == []


@pytest.mark.parametrize(
    "changes, check, device",
    [
        ({"c1p": 1.4 + 0.399}, "headroom", "XQ1p0"),
        ({"tail": 1.95 - 1.401, "inp": 1.95 - 1.401 + 0.8, "outn": 1.95 - 1.401 + 0.8, "inn": 1.95 - 1.401 + 0.8, "outp": 1.95 - 1.401 + 0.8}, "breakdown", "XQ1p0"),
        ({"taild": 1.321}, "mos stress", "XMT0"),
        ({"outn": 2.2 + 0.0101}, "equation (1)", "half p (outn against inp)"),
    ],
)
def test_a_value_just_past_each_limit_is_found(changes, check, device):
    text = stage_text()
    levels = biased_voltages(text, **changes)
    found = procedure.findings(text, "slow_hot", 3.465, levels, levels, ROWS)
    assert any(finding.check == check and finding.device == device for finding in found), found


def test_standby_stress_is_read_from_the_standby_point():
    text = stage_text()
    biased = biased_voltages(text)
    standby = biased_voltages(text, sinkdp=1.321)
    found = procedure.findings(text, "tt", 3.3, biased, standby, ROWS)
    assert [(finding.check, finding.device) for finding in found] == [("standby stress", "XMSp0"), ("standby stress", "XMSp1")]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_larger_breach_is_named_in_either_order(order):
    found = [Finding("breakdown", "tt", 3.3, "XQ2p0", 1.45, 1.4), Finding("breakdown", "fast_cold", 3.465, "XQ1p0", 1.75, 1.4)]
    assert procedure.worst([found[index] for index in order]).device == "XQ1p0"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_earlier_check_is_named_first_in_either_order(order):
    found = [Finding("breakdown", "tt", 3.3, "XQ1p0", 1.75, 1.4), Finding("headroom", "slow_hot", 3.135, "XQ1n0", 0.39, 0.4)]
    chosen = procedure.worst([found[index] for index in order])
    assert chosen.check == "headroom"
    assert chosen.describe() == "headroom check fails at slow_hot, 3.135 V: XQ1n0 has 0.39 V, under the limit of 0.4 V"


def test_gain_closure_takes_the_least_whole_ohm(monkeypatch):
    # a gain of 20 log10(Rc / 10 ohm) meets 12.5 dB from 42.17 ohm
    monkeypatch.setattr(procedure.corners, "find", lambda name: name)
    monkeypatch.setattr(procedure, "gain_db", lambda point, source, corner, folder: 20 * math.log10(point.rc_ohm / 10))
    point = procedure.close_gain(sizing.Point(), 50.0, "unused", ROWS)
    assert point.rc_ohm == 43.0


def test_gain_closure_stops_when_no_rc_reaches_the_gain(monkeypatch):
    monkeypatch.setattr(procedure.corners, "find", lambda name: name)
    monkeypatch.setattr(procedure, "gain_db", lambda point, source, corner, folder: 11.0)
    with pytest.raises(SizingError, match="gain check fails at gain_low"):
        procedure.close_gain(sizing.Point(), 50.0, "unused", ROWS)


def test_feedback_is_the_largest_c_under_the_peaking_target(monkeypatch):
    # 0.1 dB a fF reaches 0.8 dB at 8 fF, so 7 fF is the largest that stays under it
    monkeypatch.setattr(procedure, "peaking_db", lambda point, source, pairs, folder: point.c_ff / 10)
    monkeypatch.setattr(procedure, "overshoot_pct", lambda point, source, pairs, folder: 0.0)
    assert procedure.pick_feedback(sizing.Point(), 50.0, {}, "unused").c_ff == 7.0


def test_feedback_steps_down_until_the_overshoot_holds(monkeypatch):
    monkeypatch.setattr(procedure, "peaking_db", lambda point, source, pairs, folder: point.c_ff / 100)
    monkeypatch.setattr(procedure, "overshoot_pct", lambda point, source, pairs, folder: point.c_ff * 0.3)
    # 49 fF gives 14.7%, 50 fF gives 15% and fails
    assert procedure.pick_feedback(sizing.Point(), 50.0, {}, "unused").c_ff == 49.0


def test_feedback_that_peaks_at_the_least_c_stops_the_sizing(monkeypatch):
    monkeypatch.setattr(procedure, "peaking_db", lambda point, source, pairs, folder: 1.0)
    with pytest.raises(SizingError, match="peaking check fails at peak_high"):
        procedure.pick_feedback(sizing.Point(), 50.0, {}, "unused")


def test_missing_limit_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nmin = 12\n')
    with pytest.raises(InputError, match="no min for the row bandwidth"):
        procedure.limits(path)


def test_limits_are_the_specification_s():
    rows = procedure.limits(ROOT / "signoff" / "pcf_stage.limits.toml")
    assert (rows["breakdown"]["max"], rows["headroom"]["min"], rows["mos_stress"]["max"]) == (1.4, 0.4, 1.32)


def test_size_with_a_garbled_frontier_gives_one_line_and_writes_nothing(tmp_path):
    frontier = tmp_path / "frontier.csv"
    frontier.write_text("q1\n8\n")
    out = tmp_path / "records"
    done = subprocess.run(
        [sys.executable, "-m", "cedar_peak", "size", "--frontier", str(frontier), "--out", str(out), "--folder", str(tmp_path / "runs")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and "line 1 is not the mark" in done.stderr
    assert not out.exists()


def test_point_of_a_frontier_row_keeps_its_counts():
    point = procedure.point_of(frontier_point(12, 2.0, 18.0) | {"q1_nx": 2, "q2": 6, "q3": 2, "tail_ma": 5.0})
    assert dataclasses.astuple(point)[:5] == (12, 2, 2, 6, 5.0)


def test_a_seed_draws_from_the_mismatch_sections():
    corner = procedure.corners.find("slow_hot")
    text = procedure.corners.header(corner, seed=3)
    assert "hbt_wcs_mismatch" in text and "res_wcs_mismatch" in text and ".option seed=3" in text
    assert "_mismatch" not in procedure.corners.header(corner) and "seed" not in procedure.corners.header(corner)


@pytest.mark.parametrize("seed", [0, -1, 2.5, "one"])
def test_a_garbled_seed_is_refused(seed):
    with pytest.raises(InputError, match="mismatch seed"):
        procedure.corners.header(procedure.corners.find("tt"), seed=seed)


def test_supply_current_just_past_the_row_ends_the_sizing(monkeypatch):
    text = stage_text()
    levels = biased_voltages(text)
    currents = iter([9.99] * 14 + [10.01])
    monkeypatch.setattr(procedure, "voltages", lambda record, corner, folder: {"biased": levels, "standby": levels, "supply_ma": next(currents)})
    monkeypatch.setattr(procedure, "spread", lambda function, jobs: [function(*job) for job in jobs])
    with pytest.raises(SizingError, match=r"supply current check fails at peak_high, 3.465 V: vcc has 10.01 mA, over the limit of 10 mA"):
        procedure.confirm(sizing.size(50), "unused", ROWS)


def test_wiring_command_writes_the_table_and_refuses_a_missing_netlist(tmp_path):
    from cedar_peak import cli

    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt pcf_stage inp inn outp outn ibias vcc vee\nC1 c1p__label1 vee__label2 2f\nC2 c1p.$1.Metal1 vee 1f\n.ends\n")
    out = tmp_path / "wiring.csv"
    assert cli.main(["wiring", str(extracted), "--records", str(ROOT / "cells"), "--out", str(out)]) == 0
    assert procedure.load_wiring(out) == pytest.approx({("c1p", "vee"): 3e-15})
    assert cli.main(["wiring", str(tmp_path / "nokit.spice"), "--records", str(ROOT / "cells"), "--out", str(tmp_path / "other.csv")]) != 0
    assert not (tmp_path / "other.csv").exists()


def test_bench_that_places_no_stage_is_refused(tmp_path, monkeypatch):
    (tmp_path / "bare.sp").write_text("* bare\nrsourcep sourcep inp 50\nrsourcen sourcen inn 50\n")
    monkeypatch.setattr(procedure, "BENCHES", tmp_path)
    with pytest.raises(InputError, match="places none of pcf_stage, cdp_stage"):
        procedure.bench_body("bare.sp", 50.0)


def test_bench_keeps_its_source_when_none_is_given():
    body = procedure.bench_body("ac.sp", None, "cdp_stage")
    assert "rsourcep sourcep inp 50\n" in body and body.count(" cdp_stage\n") == 2


def test_filter_pole_against_hand_calculation():
    record = sizing.size(50)
    part = record["loop"]["filter"]
    ohm = part["resistor"]["count"] * (260 * part["resistor"]["l_um"] / part["resistor"]["w_um"] + 70 / part["resistor"]["w_um"])
    farad = 1.5e-15 * part["capacitor"]["w_um"] * part["capacitor"]["l_um"]
    assert ohm == pytest.approx(500e3, rel=2e-3)
    assert procedure.filter_pole_hz(record) == pytest.approx(1 / (2 * math.pi * ohm * 2 * farad), rel=1e-9)
    assert procedure.filter_pole_hz(record) == pytest.approx(31.8e3, rel=5e-3)


def test_crossover_of_a_single_pole_loop():
    assert procedure.crossover_hz(100e3, 10.0) == pytest.approx(100e3 * math.sqrt(99))
    assert procedure.crossover_hz(100e3, 0.5) == 0.0


def test_steering_of_a_pair_against_hand_calculation():
    thermal = sizing.thermal_voltage(125.0)
    assert procedure.steering_fraction(2 * thermal, 125.0) == pytest.approx(math.tanh(1.0))
    assert procedure.steering_fraction(-2 * thermal, 125.0) == pytest.approx(math.tanh(1.0))


def fake_loop(monkeypatch, measured, ringing=0.5, steer_v=0.02, pole_hz=30e3):
    """check_loop with its ngspice runs replaced: measured gives loop gain and corner by corner name."""
    ringing_at = []
    monkeypatch.setattr(procedure, "filter_pole_hz", lambda record: pole_hz)
    monkeypatch.setattr(procedure, "wired_deck", lambda bench, record, corner, pairs: (bench, corner.name))
    monkeypatch.setattr(procedure, "steering_deck", lambda record, corner, pairs, held: ("steering", corner.name))
    monkeypatch.setattr(procedure, "spread", lambda function, jobs: [function(*job) for job in jobs])

    def run(deck, folder, names):
        bench, corner = deck
        if bench == "ac.sp":
            gain, corner_mhz = measured[corner]
            return {"loop_gain": gain, "hp_mhz": corner_mhz}
        if bench == "loop.sp":
            ringing_at.append(corner)
            return {"ringing_pct": ringing}
        return {"steer_v": steer_v}

    monkeypatch.setattr(procedure, "run", run)
    return ringing_at


GOOD_LOOP = {"tt": (7.0, 0.35), "slow_hot": (3.4, 0.2), "fast_cold": (11.0, 0.6), "gain_low": (2.6, 0.2), "peak_high": (16.0, 0.6)}


def test_a_loop_inside_every_limit_passes(monkeypatch, tmp_path):
    ringing_at = fake_loop(monkeypatch, GOOD_LOOP)
    held = []
    monkeypatch.setattr(procedure, "steering_deck", lambda record, corner, pairs, input_v: held.append(input_v) or ("steering", corner.name))
    figures = procedure.check_loop(sizing.size(50), {}, 0.5, tmp_path)
    # the residual of 0.5 mV times 1 + L of 3.6 at gain_low, three sigma of it
    assert held == [pytest.approx(3 * 0.5e-3 * 3.6)]
    assert figures.sigma_mv == pytest.approx(1.8)
    assert ringing_at == ["peak_high"]
    assert figures.ringing_corner == "peak_high"
    assert figures.steering == pytest.approx(math.tanh(0.02 / (2 * sizing.thermal_voltage(125.0))))


@pytest.mark.parametrize("order", [("fast_cold", "peak_high"), ("peak_high", "fast_cold")])
def test_the_ringing_is_read_at_the_largest_loop_gain_in_either_order(monkeypatch, tmp_path, order):
    measured = dict(GOOD_LOOP)
    measured[order[0]], measured[order[1]] = (12.0, 0.6), (12.5, 0.6)
    ringing_at = fake_loop(monkeypatch, measured)
    procedure.check_loop(sizing.size(50), {}, 3.5, tmp_path)
    assert ringing_at == [order[1]]


def checked(tmp_path, fails, message):
    """check_loop on the faked runs: it must stop naming the check where fails, and pass otherwise."""
    if fails:
        with pytest.raises(SizingError, match=message):
            procedure.check_loop(sizing.size(50), {}, 3.5, tmp_path)
        return None
    return procedure.check_loop(sizing.size(50), {}, 3.5, tmp_path)


@pytest.mark.parametrize("corner_mhz, fails", [(0.99, False), (1.01, True)])
def test_a_high_pass_corner_just_past_1_mhz_stops_the_sizing(monkeypatch, tmp_path, corner_mhz, fails):
    measured = dict(GOOD_LOOP, tt=(7.0, corner_mhz))
    fake_loop(monkeypatch, measured)
    checked(tmp_path, fails, "loop corner check fails at tt")


@pytest.mark.parametrize("crossing_mhz, fails", [(0.99, False), (1.01, True)])
def test_a_crossover_just_past_1_mhz_stops_the_sizing(monkeypatch, tmp_path, crossing_mhz, fails):
    pole = crossing_mhz * 1e6 / math.sqrt(16.0**2 - 1)
    fake_loop(monkeypatch, GOOD_LOOP, pole_hz=pole)
    checked(tmp_path, fails, "loop crossover check fails at peak_high")


@pytest.mark.parametrize("ringing, fails", [(9.9, False), (10.1, True)])
def test_ringing_just_past_10_percent_stops_the_sizing(monkeypatch, tmp_path, ringing, fails):
    fake_loop(monkeypatch, GOOD_LOOP, ringing=ringing)
    checked(tmp_path, fails, "loop stability check fails at peak_high")


@pytest.mark.parametrize("left, fails", [(0.51, False), (0.49, True)])
def test_steering_that_leaves_just_under_half_the_gm_stops_the_sizing(monkeypatch, tmp_path, left, fails):
    steer_v = 2 * sizing.thermal_voltage(125.0) * math.atanh(math.sqrt(1 - left))
    fake_loop(monkeypatch, GOOD_LOOP, steer_v=steer_v)
    figures = checked(tmp_path, fails, "correction range check fails at gain_low")
    if not fails:
        assert figures.gm_left == pytest.approx(left)


def test_a_steering_deck_without_source_resistors_is_refused(monkeypatch, tmp_path):
    bench = "* dc\nxdut inp inn outp outn ibias vcc vee pcf_stage\nrsourcep sourcep inp 50\nrsourcen sourcen inn 50\n.control\nop\n.endc\n.end\n"
    (tmp_path / "dc.sp").write_text(bench)
    monkeypatch.setattr(procedure, "BENCHES", tmp_path)
    with pytest.raises(InputError, match="no source resistor a side from the common node"):
        procedure.steering_deck(sizing.size(50), procedure.corners.Corner("tt"), {}, 0.01)


def test_a_steering_deck_holds_the_input_apart():
    deck = procedure.steering_deck(sizing.size(50), procedure.corners.Corner("tt"), {}, 0.012)
    assert "vheldp common heldp dc 0.006" in deck
    assert "vheldn heldn common dc 0.006" in deck
    assert 'echo "steer_v = $&steer"' in deck
