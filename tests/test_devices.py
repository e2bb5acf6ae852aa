import math
import subprocess
import sys
from pathlib import Path

import pytest
from scipy import constants

from cedar_peak import corners, devices, spice
from cedar_peak.record import InputError
from cedar_peak.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent

# from the VBIC card of npn13G2 in the kit's sg13g2_hbt_mod.lib, at Nx=1
NF = 1.018
RE_OHM = 7.13 * 4
IS_A = 4.81e-17 * 0.25
TF_S = 2.08e-13
CJE_F = 8.418e-15 * 0.25**0.975
CBEO_F = 8.00e-16 * 0.25**0.975
PE_V, ME, FC = 0.92, 0.12, 0.80

PRINTED = """ic = 2.3500120000e-04
y11 = 8.832685e-06,4.009683e-05
y21 = 6.614858e-03,-3.68065e-05
z11 = 7.363828e+01,-8.31562e+02
y12 = -2.27135e-08,-1.22265e-05
y22 = 8.367901e-07,2.283167e-05
ysub = -3.44302e-08,-7.81591e-06
"""


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    bias = devices.Bias(0.1e-3, 0.8, 1)
    header = corners.header(corners.find("tt"))
    return devices.characterise(bias, header, tmp_path_factory.mktemp("device"))


def test_gm_against_hand_calculation(measured):
    # Intrinsic gm is I_C/(n·V_T), and the emitter resistance degenerates it as seen at the pins.
    thermal = constants.k * 300.15 / constants.e
    intrinsic = 0.1e-3 / (NF * thermal)
    assert measured.gm == pytest.approx(intrinsic / (1 + intrinsic * RE_OHM), rel=0.10)


def test_c_pi_against_hand_calculation(measured):
    thermal = constants.k * 300.15 / constants.e
    intrinsic = 0.1e-3 / (NF * thermal)
    vbe = NF * thermal * math.log(0.1e-3 / IS_A)
    # forward-biased junction past fc·pe, on the linear extension of the depletion formula
    junction = CJE_F / (1 - FC) ** (1 + ME) * (1 - FC * (1 + ME) + ME * vbe / PE_V)
    assert measured.c_pi == pytest.approx(intrinsic * TF_S + junction + CBEO_F, rel=0.15)


def test_values_are_of_one_instance_and_scale_with_count(measured):
    eight = measured.scaled(8)
    assert eight.gm == pytest.approx(8 * measured.gm)
    assert eight.r_pi == pytest.approx(measured.r_pi / 8)
    assert eight.c_cs == pytest.approx(8 * measured.c_cs)
    assert eight.r_b == pytest.approx(measured.r_b / 8)


def test_hybrid_pi_from_printed_values():
    values = spice.parse(PRINTED, devices.NAMES, "fixture")
    found = devices.hybrid_pi(values, devices.Bias(0.235e-3, 0.606), "fixture")
    omega = 2 * math.pi * devices.LOW_HZ
    assert found.gm == pytest.approx(6.614858e-3)
    assert found.c_mu == pytest.approx(1.22265e-05 / omega)
    assert found.c_pi == pytest.approx((4.009683e-05 - 1.22265e-05) / omega)
    assert found.c_cs == pytest.approx(7.81591e-06 / omega)
    assert found.r_o == pytest.approx(1 / 8.367901e-07)
    assert 60 < found.r_b < 70


@pytest.mark.parametrize(
    "text, message",
    [
        (PRINTED.replace("y21 = 6.614858e-03,-3.68065e-05\n", ""), "no value of y21"),
        (PRINTED.replace("y11 = 8.832685e-06", "y11 = 8.83x-06"), "y11 = 8.83x-06,4.009683e-05 is not a number"),
        (PRINTED.replace("z11 = 7.363828e+01", "z11 = nan"), "not a finite value"),
        ("", "no value of ic"),
    ],
)
def test_garbled_or_missing_output_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        spice.parse(text, devices.NAMES, "fixture")


@pytest.mark.parametrize("ratio, reached", [(1.00099, True), (0.99901, True), (1.00101, False), (0.99899, False)])
def test_bias_just_inside_and_past_its_tolerance(ratio, reached):
    values = spice.parse(PRINTED, devices.NAMES, "fixture")
    bias = devices.Bias(values["ic"] * ratio, 0.606)
    if reached:
        devices.hybrid_pi(values, bias, "fixture")
    else:
        with pytest.raises(SimulationError, match="bias steps gave"):
            devices.hybrid_pi(values, bias, "fixture")


def test_bias_not_reached_fails():
    values = spice.parse(PRINTED, devices.NAMES, "fixture")
    with pytest.raises(SimulationError, match="bias steps gave"):
        devices.hybrid_pi(values, devices.Bias(0.3e-3, 0.606), "fixture")


def test_negative_small_signal_value_fails():
    values = spice.parse(PRINTED.replace("y22 = 8.367901e-07", "y22 = -8.367901e-07"), devices.NAMES, "fixture")
    with pytest.raises(SimulationError, match="r_o"):
        devices.hybrid_pi(values, devices.Bias(0.235e-3, 0.606), "fixture")


@pytest.mark.parametrize("current, voltage, nx", [(0.0, 0.8, 1), (-1e-3, 0.8, 1), (1e-3, 0.0, 1), (1e-3, 0.8, 0), (1e-3, 0.8, 11)])
def test_bias_out_of_range_fails(current, voltage, nx):
    with pytest.raises(InputError):
        devices.Bias(current, voltage, nx)


def test_unknown_corner_fails_in_one_line(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "cedar_peak", "devices", "--ic-ma", "0.2", "--vce", "0.8", "--corner", "nokit", "--folder", str(tmp_path)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1
    assert "unknown corner 'nokit'" in done.stderr
    assert not any(tmp_path.iterdir())


def test_failing_ngspice_run_names_its_error(tmp_path):
    with pytest.raises(SimulationError, match="run.sp|error|Error"):
        spice.run("* broken\nx1 a b nosuchmodel\n.end\n", tmp_path, ("x",))


@pytest.mark.parametrize("text, value", [("4.0105e-15", 4.0105e-15), ("16f", 16e-15), ("1.87u", 1.87e-6), ("2meg", 2e6), ("100", 100.0)])
def test_spice_numbers(text, value):
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "fifteen", "1.2.3", "e5"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(InputError):
        spice.number(text)
