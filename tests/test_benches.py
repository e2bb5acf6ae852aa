import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"


def simulate(tmp_path, bench, fixture, **parameters):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    stage = (FIXTURES / fixture).read_text()
    for name, value in parameters.items():
        stage, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", stage)
        assert count == 1, f"fixture {fixture} has no parameter {name}"
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* {bench} on {fixture}\n.param vdd=3.3\n{stage}\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = {}
    for name, value in re.findall(r"^(\w+)[ \t]+=[ \t]*(\S*)", done.stdout, re.M):
        figures[name] = float(value) if value else math.nan
    figures["errors"] = len(re.findall(r"^Error", done.stdout + done.stderr, re.M))
    return figures


def test_dc_reads_the_typical_point(tmp_path):
    figures = simulate(tmp_path, "dc.sp", "dc_stage.spice")
    assert figures["idd_ma"] == pytest.approx(8.1, abs=1e-3)
    assert figures["vce_max_v"] == pytest.approx(1.15, abs=1e-6)
    assert figures["vce_min_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["mos_v_max_v"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("c2p, vout, largest", [(3.25, 2.2, 1.3), (3.1, 1.8, 1.5)])
def test_dc_picks_the_largest_vce_in_either_place(tmp_path, c2p, vout, largest):
    figures = simulate(tmp_path, "dc.sp", "dc_stage.spice", vc2p=c2p, vout=vout)
    assert figures["vce_max_v"] == pytest.approx(largest, abs=1e-6)


@pytest.mark.parametrize("c1p, vcasd, least", [(1.8, 2.15, 0.4), (1.95, 1.75, 0.35)])
def test_dc_picks_the_least_vce_in_either_place(tmp_path, c1p, vcasd, least):
    figures = simulate(tmp_path, "dc.sp", "dc_stage.spice", vc1p=c1p, vcasd=vcasd)
    assert figures["vce_min_v"] == pytest.approx(least, abs=1e-6)


@pytest.mark.parametrize("taild, sinkdn, largest", [(1.33, 0.45, 1.33), (0.45, 1.31, 1.31)])
def test_dc_picks_the_largest_mos_voltage_in_either_place(tmp_path, taild, sinkdn, largest):
    figures = simulate(tmp_path, "dc.sp", "dc_stage.spice", vtaild=taild, vsinkdn=sinkdn)
    assert figures["mos_v_max_v"] == pytest.approx(largest, abs=1e-6)
    assert figures["standby_mos_v_max_v"] == pytest.approx(largest, abs=1e-6)


def test_dc_counts_ibias_once(tmp_path):
    figures = simulate(tmp_path, "dc.sp", "dc_stage.spice", idd="9.95m")
    assert figures["idd_ma"] == pytest.approx(10.05, abs=1e-3)


def test_ac_single_order_pair_against_hand_calculation(tmp_path):
    figures = simulate(tmp_path, "ac.sp", "ac_stage.spice", quality=0.5, fpole="20e9")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["bw_ghz"] == pytest.approx(20 * math.sqrt(math.sqrt(2) - 1), rel=0.01)
    assert figures["peaking_db"] == 0


def test_ac_peaking_against_hand_calculation(tmp_path):
    figures = simulate(tmp_path, "ac.sp", "ac_stage.spice", quality=1, fpole="20e9")
    peak = 1 / math.sqrt(1 - 1 / 4)
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(peak), abs=0.02)
    assert figures["bw_ghz"] == pytest.approx(20 * math.sqrt((1 + math.sqrt(5)) / 2), rel=0.01)


def test_ac_without_a_crossing_gives_no_bandwidth(tmp_path):
    figures = simulate(tmp_path, "ac.sp", "ac_stage.spice", fpole="1e12")
    assert math.isnan(figures["bw_ghz"])
    assert figures["errors"] > 0


@pytest.mark.parametrize("offset, gain, expected", [("40m", 4, 10), ("-40m", 4, -10), ("40m", -4, -10)])
def test_offset_against_hand_calculation(tmp_path, offset, gain, expected):
    figures = simulate(tmp_path, "offset.sp", "offset_stage.spice", offset=offset, gain=gain)
    assert figures["vos_mv"] == pytest.approx(expected, rel=1e-4)


def test_offset_divides_by_the_gain_at_100_mhz(tmp_path):
    figures = simulate(tmp_path, "offset.sp", "offset_stage.spice", offset="40m", gain=4, fpole="100e6")
    assert figures["vos_mv"] == pytest.approx(40 / (4 / math.sqrt(2)), rel=1e-4)


def test_offset_without_gain_gives_no_figure(tmp_path):
    figures = simulate(tmp_path, "offset.sp", "offset_stage.spice", gain=0)
    assert math.isnan(figures["vos_mv"])
    assert figures["errors"] > 0


@pytest.mark.parametrize("low, high", [(0.02, 0.01), (0.01, 0.02)])
def test_psrr_finds_the_least_at_either_end(tmp_path, low, high):
    figures = simulate(tmp_path, "psrr.sp", "psrr_stage.spice", low=low, high=high)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(4 / 0.02), abs=0.01)


def test_psrr_against_hand_calculation(tmp_path):
    figures = simulate(tmp_path, "psrr.sp", "psrr_stage.spice", gain=5, low=0.01, high=0)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(5 / 0.01), abs=0.01)


def test_psrr_counts_a_coupling_just_above_the_floor(tmp_path):
    figures = simulate(tmp_path, "psrr.sp", "psrr_stage.spice", low="2.5e-9", high=0, corner="1e12")
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(4 / 2.5e-9), abs=0.01)


def test_psrr_fails_just_under_the_floor(tmp_path):
    figures = simulate(tmp_path, "psrr.sp", "psrr_stage.spice", low="1.5e-9", high=0, corner="1e12")
    assert "psrr_db" not in figures
    assert figures["errors"] > 0


def test_psrr_without_mismatch_fails(tmp_path):
    figures = simulate(tmp_path, "psrr.sp", "psrr_stage.spice", low=0, high=0)
    assert "psrr_db" not in figures
    assert figures["errors"] > 0


@pytest.mark.parametrize("quality", [1, 3])
def test_step_overshoot_against_hand_calculation(tmp_path, quality):
    figures = simulate(tmp_path, "step.sp", "ac_stage.spice", quality=quality, fpole="20e9")
    damping = 1 / (2 * quality)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    assert figures["overshoot_pct"] == pytest.approx(expected, rel=0.01)
    assert figures["final"] == pytest.approx(4 * 0.02, rel=1e-3)


def test_step_without_overshoot_gives_zero(tmp_path):
    figures = simulate(tmp_path, "step.sp", "ac_stage.spice", quality=0.5, fpole="20e9")
    assert figures["overshoot_pct"] == 0


def test_step_still_ringing_at_the_end_gives_no_figure(tmp_path):
    figures = simulate(tmp_path, "step.sp", "ac_stage.spice", quality=3.3, fpole="20e9")
    assert "overshoot_pct" not in figures
    assert figures["errors"] > 0


def test_step_without_gain_gives_no_figure(tmp_path):
    figures = simulate(tmp_path, "step.sp", "ac_stage.spice", gain=0)
    assert "overshoot_pct" not in figures
    assert figures["errors"] > 0


@pytest.mark.parametrize("gain", [1.1, -1.1])
def test_step_just_over_unity_gain_gives_the_overshoot(tmp_path, gain):
    figures = simulate(tmp_path, "step.sp", "ac_stage.spice", gain=gain, quality=1, fpole="20e9")
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(3)), rel=0.01)


def test_step_just_under_unity_gain_gives_no_figure(tmp_path):
    figures = simulate(tmp_path, "step.sp", "ac_stage.spice", gain=0.9, quality=1, fpole="20e9")
    assert "overshoot_pct" not in figures
    assert figures["errors"] > 0
