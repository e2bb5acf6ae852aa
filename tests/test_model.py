import dataclasses
import math
import sys
from pathlib import Path

import numpy
import pytest

from cedar_peak import model

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import half_circuit  # noqa: E402

# Values near those that the tt corner gives for the committed schematic, typed here so that
# these tests need no kit.
STAGE = model.Parameters(
    R_S=50.0,
    r_b1=8.44,
    r_pi1=14.1e3,
    C_pi1=35.5e-15,
    C_mu1=15.6e-15,
    g_m1=53.0e-3,
    r_o1=149e3,
    C_P1=9.95e-15,
    g_m2=42.3e-3,
    r_pi2=15.5e3,
    C_pi2=21.0e-15,
    r_o2=223e3,
    R_C=138.7,
    C_C=19.7e-15,
    g_m3=42.9e-3,
    r_pi3=15.2e3,
    C_pi3=21.1e-15,
    R_L=13.3e3,
    C_L=66.6e-15,
    C=16.6e-15,
)


def ideal(**values):
    """Transistors with gm of 1 kS and no capacitance, so that only the given elements shape the response."""
    base = dict(
        R_S=50.0,
        r_b1=1e-3,
        r_pi1=1e9,
        C_pi1=0.0,
        C_mu1=0.0,
        g_m1=1e-2,
        r_o1=1e12,
        C_P1=0.0,
        g_m2=1e3,
        r_pi2=1e9,
        C_pi2=0.0,
        r_o2=1e12,
        R_C=100.0,
        C_C=0.0,
        g_m3=1e3,
        r_pi3=1e9,
        C_pi3=0.0,
        R_L=1e12,
        C_L=0.0,
        C=0.0,
    )
    return model.Parameters(**{**base, **values})


def test_gain_against_hand_calculation():
    found = model.predict(ideal(C_C=100e-15))
    assert found.gain_db == pytest.approx(20 * math.log10(1e-2 * 100.0), abs=0.01)


def test_single_pole_against_hand_calculation():
    found = model.predict(ideal(C_C=100e-15))
    assert found.bw_ghz == pytest.approx(1 / (2 * math.pi * 100.0 * 100e-15) / 1e9, rel=0.01)
    assert found.peaking_db == 0


def test_feedback_through_c_is_positive():
    # With ideal Q2 and Q3, C pulls its own current from the collector node, so the pole moves from
    # R_C·C_C to R_C·(C_C - C). Negative feedback would move it to R_C·(C_C + C) instead.
    found = model.predict(ideal(C_C=100e-15, C=40e-15))
    assert found.bw_ghz == pytest.approx(1 / (2 * math.pi * 100.0 * 60e-15) / 1e9, rel=0.01)


def test_input_pole_against_hand_calculation():
    found = model.predict(ideal(C_pi1=100e-15, r_b1=50.0, g_m1=1e-2))
    assert found.bw_ghz == pytest.approx(1 / (2 * math.pi * 100.0 * 100e-15) / 1e9, rel=0.01)


def test_single_pole_is_the_only_pole():
    poles = model.poles(ideal(C_C=100e-15))
    assert len(poles) == 1
    assert poles[0].real == pytest.approx(-1 / (100.0 * 100e-15), rel=1e-3)


def test_stage_poles_are_in_the_left_half_plane():
    assert all(pole.real < 0 for pole in model.poles(STAGE))


def test_too_much_c_moves_a_pole_into_the_right_half_plane():
    assert any(pole.real > 0 for pole in model.poles(ideal(C_C=100e-15, C=150e-15)))


def test_model_equals_the_same_elements_in_ngspice(tmp_path):
    simulated = half_circuit.simulate(STAGE, tmp_path, feedforward=False)
    predicted = model.predict(STAGE)
    assert predicted.gain_db == pytest.approx(simulated.gain_db, abs=0.01)
    assert predicted.bw_ghz == pytest.approx(simulated.bw_ghz, rel=0.005)
    assert predicted.peaking_db == pytest.approx(simulated.peaking_db, abs=0.02)


def test_plain_pair_is_the_model_without_c(tmp_path):
    plain = dataclasses.replace(STAGE, C=0.0)
    simulated = half_circuit.simulate(plain, tmp_path, feedforward=False)
    assert model.predict(plain).bw_ghz == pytest.approx(simulated.bw_ghz, rel=0.005)
    assert model.predict(plain).bw_ghz < model.predict(STAGE).bw_ghz


def test_figures_of_a_single_pole():
    hertz = model.frequencies()
    gain = 20 * numpy.log10(4 / numpy.abs(1 + 1j * hertz / 20e9))
    found = model.figures(hertz, gain)
    assert found.gain_db == pytest.approx(20 * math.log10(4), abs=0.01)
    assert found.bw_ghz == pytest.approx(20.0, rel=0.01)
    assert found.peaking_db == 0


def test_figures_of_a_peaked_pair():
    hertz = model.frequencies()
    ratio = hertz / 20e9
    gain = -20 * numpy.log10(numpy.abs(1 - ratio**2 + 1j * ratio))
    found = model.figures(hertz, gain)
    assert found.peaking_db == pytest.approx(20 * math.log10(1 / math.sqrt(1 - 1 / 4)), abs=0.02)
    assert found.bw_ghz == pytest.approx(20 * math.sqrt((1 + math.sqrt(5)) / 2), rel=0.01)


def test_figures_without_a_crossing_give_no_bandwidth():
    hertz = model.frequencies()
    assert math.isnan(model.figures(hertz, numpy.zeros_like(hertz)).bw_ghz)


@pytest.mark.parametrize(
    "hertz, gain",
    [
        ([1e7, 1e9], [1.0]),
        ([1e7, 1e9], [1.0, math.nan]),
        ([1e9, 1e7], [1.0, 0.0]),
        ([1e9, 1e10], [1.0, 0.0]),
        ([], []),
    ],
)
def test_garbled_response_fails(hertz, gain):
    with pytest.raises(ValueError):
        model.figures(hertz, gain)
