import dataclasses
import math
import sys
from pathlib import Path

import pytest

from cedar_peak import corners, devices, model, nodal, predict, spice
from cedar_peak.record import InputError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import device_y  # noqa: E402
import half_circuit  # noqa: E402

# Values near those that ngspice gives for one Nx=1 instance at 0.56 mA and 0.6 V at tt, typed here so that
# these tests need no kit.
ONE = nodal.Transistor(
    gm=17.78e-3,
    go=-1.96e-6,
    gpi=27.7e-6,
    gmu=3.7e-12,
    gx=17.34e-3,
    cbe=6.52e-15,
    cbex=0.0,
    cbc=0.423e-15,
    cbcx=0.0,
    cbep=0.971e-15,
    cbcp=1.252e-15,
    re=28.52,
    rbx=25.86,
    rcx=52.0,
    rci=51.6,
    rbp=22.0,
    rs=1.0,
    cbeo=0.207e-15,
    cbco=0.59e-15,
    rsub=400.0,
    csub=21.5e-15,
)
CASCODE = dataclasses.replace(ONE, gm=35.0e-3, gx=34.0e-3, cbe=9.0e-15, re=14.26, rbx=13.6, rcx=26.0, rci=25.8, rbp=11.0, rsub=500.0, csub=20e-15)

WIRING = nodal.Wiring(
    resistors=((("c1", ""), ("c1", "plate"), 12.3), (("out", ""), ("out", "plate"), 7.0)),
    capacitors=(
        (("in", ""), None, 3e-15),
        (("c1", ""), None, 8e-15),
        (("c1", "plate"), None, 9e-15),
        (("c2", ""), None, 5e-15),
        (("out", ""), None, 6e-15),
        (("sink", ""), None, 4e-15),
        (("c1", ""), ("out", ""), 0.5e-15),
        (("c2", ""), ("out", ""), -0.3e-15),
        (("in", ""), ("c1", ""), 0.4e-15),
    ),
)


def grouped(**entries):
    return {name: (device, count, nodal.TERMINALS[name]) for name, (device, count) in entries.items()}


STAGE = nodal.Stage(
    source_ohm=50.0,
    load_farad=20e-15,
    groups=grouped(q1=(ONE, 4), q2=(ONE, 4), q3=(ONE, 4), qk=(dataclasses.replace(ONE, gm=8e-3, cbe=4e-15), 4), qs=(CASCODE, 2)),
    rc_ohm=140.0,
    rc=nodal.Branch(nodal.Pi(140.0, 3e-15, 3e-15), ("c2", "")),
    feedback_farad=17e-15,
    feedback_at=(("out", "plate"), ("c1", "plate")),
    sink=nodal.Branch(nodal.Pi(424.0, 1.18e-15, 1.18e-15), ("out", ""), ("sink", "")),
    strings=(nodal.Branch(nodal.Pi(19.5e3, 1.87e-15, 1.87e-15), ("out", "")),),
    wiring=WIRING,
)

CARD = {"re": 28.52, "rbx": 25.86, "rcx": 52.0, "rci": 51.6, "rbp": 22.0, "rs": 1.0, "cbeo": 0.207e-15, "cbco": 0.59e-15, "tnom": 27.0}
EXPONENT = {"xre": -0.42, "xrbx": 0.9, "xrcx": 0.245, "xrci": 0.0, "xrbp": 0.0, "xrs": 1.5}
OPERATING = {name: getattr(ONE, name) for name in nodal.OPERATING}


@pytest.mark.parametrize(
    "corner, current, voltage, nx",
    [
        ("tt", 0.56e-3, 0.6, 1),
        ("slow_hot", 1e-3, 1.2, 2),
        pytest.param(
            "fast_cold",
            0.6e-3,
            0.6,
            1,
            marks=pytest.mark.xfail(
                strict=True,
                reason="listed miss: y22 at 1 GHz is 5.4% off at fast_cold, since the nodal model leaves the thermal network out",
            ),
        ),
    ],
)
def test_one_instance_against_the_y_parameters_of_ngspice(tmp_path, corner, current, voltage, nx):
    found = device_y.compare(devices.Bias(current, voltage, nx), corners.find(corner), tmp_path)
    assert max(found.values()) < 0.05


def test_nodal_model_equals_its_elements_in_ngspice(tmp_path):
    predicted = nodal.predict(STAGE).response
    simulated = half_circuit.simulate_nodal(STAGE, tmp_path)
    assert predicted.gain_db == pytest.approx(simulated.gain_db, abs=0.02)
    assert predicted.bw_ghz == pytest.approx(simulated.bw_ghz, rel=0.005)
    assert predicted.peaking_db == pytest.approx(simulated.peaking_db, abs=0.02)


def test_plain_pair_is_the_nodal_model_without_c(tmp_path):
    plain = dataclasses.replace(STAGE, feedback_farad=0.0)
    simulated = half_circuit.simulate_nodal(plain, tmp_path)
    assert nodal.predict(plain).response.bw_ghz == pytest.approx(simulated.bw_ghz, rel=0.005)
    assert nodal.predict(plain).response.bw_ghz < nodal.predict(STAGE).response.bw_ghz


def test_gain_of_ideal_parts_against_hand_calculation():
    network = nodal.Network()
    network.resistor("source", "in", 50.0)
    network.resistor("in", nodal.GROUND, 50.0)
    network.transconductance("out", nodal.GROUND, "in", nodal.GROUND, 0.1)
    network.resistor("out", nodal.GROUND, 200.0)
    assert abs(network.transfer("source", "out", [1e6])[0]) == pytest.approx(0.5 * 0.1 * 200.0)
    assert network.transfer("source", "out", [1e6])[0].real < 0


def single_pole():
    network = nodal.Network()
    network.resistor("source", "out", 100.0)
    network.resistor("out", nodal.GROUND, 100.0)
    network.capacitor("out", nodal.GROUND, 100e-15)
    return network


def test_single_pole_against_hand_calculation():
    poles = single_pole().poles("source")
    assert len(poles) == 1
    assert poles[0].real == pytest.approx(-1 / (50.0 * 100e-15), rel=1e-9)
    assert poles[0].imag == pytest.approx(0.0, abs=1.0)


def biquad(damping):
    """Two integrators in a loop: omega0 = g / C = 1e10 rad/s and Q = omega0 C / (damping + 0.1 mS)."""
    network = nodal.Network()
    network.conductance("source", "a", 0.1e-3)
    network.conductance("a", nodal.GROUND, damping)
    network.capacitor("a", nodal.GROUND, 100e-15)
    network.capacitor("b", nodal.GROUND, 100e-15)
    network.transconductance(nodal.GROUND, "b", "a", nodal.GROUND, 1e-3)
    network.transconductance("a", nodal.GROUND, "b", nodal.GROUND, 1e-3)
    return network


def test_pole_pair_of_known_quality_factor():
    poles = biquad(0.1e-3).poles("source")
    assert len(poles) == 2
    assert all(abs(pole) == pytest.approx(1e10, rel=1e-9) for pole in poles)
    quality = abs(poles[0]) / (-2 * poles[0].real)
    assert quality == pytest.approx(1e10 * 100e-15 / 0.2e-3, rel=1e-9)
    assert predict.describe_poles(poles) == "1.6 GHz Q=5.00"


def test_right_half_plane_pair_is_unstable():
    poles = biquad(-0.3e-3).poles("source")
    assert all(pole.real > 0 for pole in poles)
    assert predict.describe_poles(poles) == "1.6 GHz unstable"


def test_zeros_of_a_pole_pair_against_hand_calculation():
    # V(a) over the source is s C gin / (C C s^2 + ...), so its one finite zero lies at s = 0.
    zeros = biquad(0.1e-3).zeros("source", "a")
    assert len(zeros) == 1
    assert abs(zeros[0]) < 1.0


def test_doublet_and_out_of_band_poles_are_left_out_and_unstable_ones_kept():
    inside, doublet, above = complex(-1e11, 3e11), complex(-1.1e11, 0), complex(-3e12, 0)
    unstable = complex(1e10, 2e11)
    found = nodal.Prediction(model.Response(1.0, 1.0, 0.0), [inside, inside.conjugate(), doublet, unstable, unstable.conjugate(), above], [doublet * 1.005, unstable * 1.001])
    assert nodal.shown(found) == [inside, inside.conjugate(), unstable, unstable.conjugate()]


def test_zero_just_past_the_doublet_tolerance_keeps_its_pole():
    pole = complex(-1e11, 0)
    found = nodal.Prediction(model.Response(1.0, 1.0, 0.0), [pole], [pole * (1 + 1.01 * nodal.DOUBLET)])
    assert nodal.shown(found) == [pole]


def test_lumped_load_replaces_the_load_stage():
    lumped = dataclasses.replace(STAGE, lumped_load=nodal.Pi(15e3, 60e-15, 0.0))
    network = nodal.build(lumped)
    assert not any(node.startswith("load.") for node in network.nodes)
    assert nodal.predict(lumped).response.bw_ghz != nodal.predict(STAGE).response.bw_ghz


def test_resistances_at_the_junction_temperature_against_hand_calculation():
    found = nodal.transistor(OPERATING, CARD | EXPONENT, 398.15, 400.0, 21.5e-15)
    ratio = 398.15 / 300.15
    assert found.re == pytest.approx(28.52 * ratio**-0.42)
    assert found.rbx == pytest.approx(25.86 * ratio**0.9)
    assert found.rcx == pytest.approx(52.0 * ratio**0.245)
    assert found.rci == pytest.approx(51.6)
    assert found.rs == pytest.approx(ratio**1.5)
    assert found.gm == ONE.gm


def test_mean_of_two_instances():
    found = nodal.mean([ONE, dataclasses.replace(ONE, gm=19.78e-3)])
    assert found.gm == pytest.approx(18.78e-3)
    assert found.rbx == ONE.rbx


@pytest.mark.parametrize(
    "operating, card, message",
    [
        ({key: value for key, value in OPERATING.items() if key != "gx"}, CARD | EXPONENT, "lack gx"),
        (OPERATING, {key: value for key, value in (CARD | EXPONENT).items() if key != "xre"}, "lack xre"),
        (OPERATING | {"gm": math.nan}, CARD | EXPONENT, "gm is nan"),
        (OPERATING | {"cbe": -1e-15}, CARD | EXPONENT, "cbe must not be negative"),
        (OPERATING, CARD | EXPONENT | {"rbx": -25.0}, "rbx must be greater than zero"),
    ],
)
def test_missing_or_garbled_device_value_fails(operating, card, message):
    with pytest.raises(InputError, match=message):
        nodal.transistor(operating, card, 300.15, 400.0, 21.5e-15)


def test_printed_values_give_the_instance():
    names = devices.probe_names("n0")
    printed = {f"n0_{name}": value for name, value in (OPERATING | CARD | EXPONENT | {"temp": 27.0, "rise": 0.0, "rsub": 400.0, "csub": 21.5e-15}).items()}
    text = "".join(f"{name} = {printed[name]:.10e}\n" for name in names)
    assert devices.intrinsic(spice.parse(text, names, "fixture"), "n0") == ONE


def test_printed_values_without_the_thermal_node_fail():
    printed = {f"n0_{name}": value for name, value in (OPERATING | CARD | EXPONENT | {"temp": 27.0, "rsub": 400.0, "csub": 21.5e-15}).items()}
    with pytest.raises(InputError, match="printed no n0_rise"):
        devices.intrinsic(printed, "n0")


def test_garbled_printed_value_fails():
    names = devices.probe_names("n0")
    text = "".join(f"{name} = 1.0\n" for name in names).replace("n0_gx = 1.0", "n0_gx = 1.0x")
    with pytest.raises(spice.SimulationError, match="n0_gx = 1.0x is not a number"):
        spice.parse(text, names, "fixture")


def test_stage_without_its_cascode_fails():
    groups = {name: entry for name, entry in STAGE.groups.items() if name != "q2"}
    with pytest.raises(InputError, match="needs Q2"):
        nodal.build(dataclasses.replace(STAGE, groups=groups))


def test_pieces_joined_by_a_short_wire_are_their_main_node():
    short = dataclasses.replace(WIRING, resistors=tuple((first, second, 1e-6) for first, second, _ in WIRING.resistors))
    merged = nodal.Wiring((), tuple(((first[0], ""), second and (second[0], ""), farad) for first, second, farad in WIRING.capacitors))
    joined = nodal.predict(dataclasses.replace(STAGE, wiring=short)).response
    direct = nodal.predict(dataclasses.replace(STAGE, wiring=merged, feedback_at=(("out", ""), ("c1", "")))).response
    assert joined.bw_ghz == pytest.approx(direct.bw_ghz, rel=1e-6)
    assert joined.peaking_db == pytest.approx(direct.peaking_db, abs=1e-6)
    assert nodal.predict(STAGE).response.bw_ghz < direct.bw_ghz


def test_wire_resistor_of_no_resistance_fails():
    wiring = dataclasses.replace(WIRING, resistors=((("c1", ""), ("c1", "plate"), 0.0),))
    with pytest.raises(InputError, match="greater than zero ohm"):
        nodal.build(dataclasses.replace(STAGE, wiring=wiring))


def test_unknown_probe_fails():
    with pytest.raises(InputError, match="no node nowhere"):
        single_pole().transfer("source", "nowhere", [1e9])
