import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import loop_hand  # noqa: E402

PARTS = {"filter_ohm": 500e3, "tap_ohm": 16e3, "rc_ohm": 146.0, "filter_farad": 5e-12}


def devices(amplifier_gm=4.4e-5, amplifier_gpi=6.4e-8, correction_gm=4.8e-3):
    found = {f"xqep{index}": {"gm": amplifier_gm, "gpi": amplifier_gpi} for index in range(8)}
    found |= {f"xqkp{index}": {"gm": correction_gm, "gpi": 1e-5} for index in range(4)}
    return found


def test_loop_gain_and_corner_against_hand_numbers():
    # eight amplifier devices: 352 uS and 1.953 Mohm a side; four correction devices: 19.2 mS
    input_ohm = 1 / (8 * 6.4e-8)
    divider = input_ohm / (input_ohm + 500e3)
    expected = divider * 8 * 4.4e-5 * 16e3 * 4 * 4.8e-3 * 146.0
    loop_gain, corner_mhz = loop_hand.hand(PARTS, devices())
    assert loop_gain == pytest.approx(expected)
    assert loop_gain == pytest.approx(12.6, rel=0.01)
    source_ohm = 500e3 * input_ohm / (500e3 + input_ohm)
    pole = 1 / (2 * math.pi * source_ohm * 10e-12)
    assert corner_mhz == pytest.approx(pole * math.sqrt((1 + expected) ** 2 - 2) / 1e6)


def test_a_loop_under_3_db_has_a_corner_of_zero():
    loop_gain, corner_mhz = loop_hand.hand(PARTS, devices(correction_gm=1e-4))
    assert loop_gain < math.sqrt(2) - 1
    assert corner_mhz == 0.0


def test_an_operating_point_without_the_correction_pair_fails():
    found = {name: values for name, values in devices().items() if name.startswith("xqep")}
    with pytest.raises(SystemExit, match="no correction device"):
        loop_hand.hand(PARTS, found)
