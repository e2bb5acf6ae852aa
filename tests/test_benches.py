import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def simulate(tmp_path, bench, case, **parameters):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    stage = (CASES / case).read_text()
    for name, value in parameters.items():
        stage, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", stage)
        assert count == 1, f"case {case} has no parameter {name}"
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* {bench} on {case}\n.param vdd=3.3\n{stage}\n{body}")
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


@pytest.mark.parametrize(
    "changes, largest",
    [
        ({"vc2p": 3.25, "vout": 2.2}, 1.3), ({"vc2p": 3.1, "vout": 1.8}, 1.5),
        ({"veap": 2.85, "vfcn": 3.3}, 1.4), ({"veap": 2.8, "vfcn": 3.4}, 1.45),
    ],
)
def test_dc_picks_the_largest_vce_in_either_place(tmp_path, changes, largest):
    figures = simulate(tmp_path, "dc.sp", "dc_stage.spice", **changes)
    assert figures["vce_max_v"] == pytest.approx(largest, abs=1e-6)


@pytest.mark.parametrize(
    "changes, least",
    [
        ({"vc1p": 1.8, "vcasd": 2.15}, 0.4), ({"vc1p": 1.95, "vcasd": 1.75}, 0.35),
        ({"vce": 1.6, "vced": 0.4}, 0.35), ({"vce": 1.2, "vced": 0.82}, 0.38),
    ],
)
def test_dc_picks_the_least_vce_in_either_place(tmp_path, changes, least):
    figures = simulate(tmp_path, "dc.sp", "dc_stage.spice", **changes)
    assert figures["vce_min_v"] == pytest.approx(least, abs=1e-6)


@pytest.mark.parametrize(
    "changes, largest",
    [
        ({"vtaild": 1.33, "vsinkdn": 0.45}, 1.33), ({"vtaild": 0.45, "vsinkdn": 1.31}, 1.31),
        ({"vead": 1.33, "vfsdn": 0.45}, 1.33), ({"vead": 0.45, "vfsdn": 1.31}, 1.31),
    ],
)
def test_dc_picks_the_largest_mos_voltage_in_either_place(tmp_path, changes, largest):
    figures = simulate(tmp_path, "dc.sp", "dc_stage.spice", **changes)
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


def closed_loop(loop_gain, pole, second):
    """Numerator and denominator in s of 1 / (1 + T) for T = L / ((1 + s/w1)(1 + s/w2))."""
    first, other = 2 * math.pi * pole, 2 * math.pi * second
    numerator = np.polymul([1 / first, 1], [1 / other, 1])
    return numerator, np.polyadd(numerator, [loop_gain])


def test_loop_gain_and_corner_against_hand_calculation(tmp_path):
    figures = simulate(tmp_path, "ac.sp", "loop_stage.spice", loopgain=3, pole=30e3)
    assert figures["loop_gain"] == pytest.approx(3.0, rel=1e-3)
    assert figures["hp_mhz"] == pytest.approx(30e3 * math.sqrt(4**2 - 2) / 1e6, rel=0.02)
    assert figures["loop_peaking_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("loop_gain, corner_mhz", [(0.40, 0.0), (0.43, 30e3 * math.sqrt(1.43**2 - 2) / 1e6)])
def test_a_loop_just_under_3_db_has_no_corner(tmp_path, loop_gain, corner_mhz):
    figures = simulate(tmp_path, "ac.sp", "loop_stage.spice", loopgain=loop_gain, pole=30e3)
    assert figures["hp_mhz"] == pytest.approx(corner_mhz, rel=0.06, abs=1e-9)


def test_loop_peaking_against_a_second_calculation(tmp_path):
    figures = simulate(tmp_path, "ac.sp", "loop_stage.spice", loopgain=3, pole=30e3, second=60e3)
    numerator, denominator = closed_loop(3, 30e3, 60e3)
    frequency = 1j * 2 * math.pi * np.logspace(0, 8, 4001)
    response = np.abs(np.polyval(numerator, frequency) / np.polyval(denominator, frequency))
    assert figures["loop_peaking_db"] == pytest.approx(20 * math.log10(response.max() / response[-1]), abs=0.1)
    assert figures["loop_peaking_db"] > 1


def test_loop_recovery_of_a_single_pole_does_not_ring(tmp_path):
    figures = simulate(tmp_path, "loop.sp", "loop_stage.spice", loopgain=3, pole=30e3)
    assert figures["loop_gain"] == pytest.approx(3.0, rel=0.01)
    assert figures["ringing_pct"] == pytest.approx(0, abs=0.5)


def test_loop_ringing_against_a_second_calculation(tmp_path):
    figures = simulate(tmp_path, "loop.sp", "loop_stage.spice", loopgain=3, pole=30e3, second=60e3)
    numerator, denominator = closed_loop(3, 30e3, 60e3)
    _, recovery = signal.step((numerator, denominator), T=np.linspace(0, 100e-6, 200001))
    final = 1 / 4
    assert figures["ringing_pct"] == pytest.approx(100 * (final - recovery.min()) / (1 - final), abs=0.5)
    assert figures["ringing_pct"] > 10


@pytest.mark.parametrize("loop_gain, settles", [(0.10, False), (0.125, True)])
def test_a_loop_that_pulls_back_just_under_a_tenth_gives_no_figure(tmp_path, loop_gain, settles):
    figures = simulate(tmp_path, "loop.sp", "loop_stage.spice", loopgain=loop_gain, pole=30e3)
    assert ("ringing_pct" in figures) == settles
    assert figures["errors"] == (0 if settles else 1)


# A recovery of time constant 1 / (2 pi pole (1 + L)) still moves by 1.2% of itself over 90 us to 100 us at 1.42 kHz
# and by 0.8% at 1.66 kHz.
@pytest.mark.parametrize("pole, settles", [(1.42e3, False), (1.66e3, True)])
def test_a_loop_still_moving_at_the_end_gives_no_figure(tmp_path, pole, settles):
    figures = simulate(tmp_path, "loop.sp", "loop_stage.spice", loopgain=3, pole=pole)
    assert ("ringing_pct" in figures) == settles
    assert figures["errors"] == (0 if settles else 1)


def test_dc_reads_standby_at_the_end_of_the_sweep_to_zero(tmp_path):
    # The gate sits at 1.4 V with 100 uA and at 0 V with none, where the drains of 0.45 V are the largest.
    figures = simulate(tmp_path, "dc.sp", "dc_stage.spice", vgate=1.4)
    assert figures["mos_v_max_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["standby_mos_v_max_v"] == pytest.approx(0.45, abs=1e-6)
