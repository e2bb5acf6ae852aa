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
