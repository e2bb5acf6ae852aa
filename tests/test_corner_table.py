import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import corner_table  # noqa: E402


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_largest_vce_is_taken_in_either_order(tmp_path, first, second):
    path = write(tmp_path, [f"breakdown,tt vdd=3.135,{first},V,layout", f"breakdown,tt vdd=3.465,{second},V,layout"])
    assert corner_table.cell(corner_table.read(path)[("breakdown", "tt")], "breakdown").startswith("1.3 at")


@pytest.mark.parametrize("first, second", [(0.45, 0.55), (0.55, 0.45)])
def test_least_vce_is_taken_in_either_order(tmp_path, first, second):
    path = write(tmp_path, [f"headroom,tt vdd=3.135,{first},V,layout", f"headroom,tt vdd=3.465,{second},V,layout"])
    assert corner_table.cell(corner_table.read(path)[("headroom", "tt")], "headroom").startswith("0.45 at")


def test_missing_corner_says_not_run(tmp_path):
    path = write(tmp_path, ["gain,tt,17.2,dB,layout"])
    assert "| gain | dB | 17.2 | not run |" in corner_table.table(corner_table.read(path))


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["gain,tt,lots,dB,layout"])
    with pytest.raises(SystemExit, match="not a number"):
        corner_table.read(path)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "corner_table.py"), str(tmp_path / "nokit.csv")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "there is no file" in done.stderr


@pytest.mark.parametrize("first, second", [(58.1, 63.0), (63.0, 58.1)])
def test_least_psrr_of_the_samples_is_taken_in_either_order(tmp_path, first, second):
    path = write(tmp_path, [f"psrr,gain_low sample 1,{first},dB,layout", f"psrr,gain_low sample 2,{second},dB,layout"])
    assert corner_table.cell(corner_table.read(path)[("psrr", "gain_low")], "psrr") == "58.1 of 2"


def test_offset_sigma_is_read_at_its_corner(tmp_path):
    path = write(tmp_path, ['offset,"gain_low, sigma of 40 samples",4.3457,mV,layout'])
    assert "| offset sigma | mV | not run | not run | not run | 4.35 | not run |" in corner_table.table(corner_table.read(path))
