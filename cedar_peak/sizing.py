import math
from dataclasses import dataclass

from scipy import constants

from .density import CUT_LIMIT_MA, MARGIN, RPPD_MA_PER_UM

RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0
CMIM_FF_UM2 = 1.5

VCC_V = 3.3
IBIAS_UA = 100.0
TAIL_MA = 4.0
CORE_MA = 8.0
HOT_C = 125.0

Q1_COUNT = 8
Q3_COUNT = 4
DEVICE_MA = 0.5
CASCODE_MA = 1.0
# A 1 mA cascode of Nx=1 rose 13.4 K at gain_low and 3.465 V, and one of Nx=2 rises about as much as Q2 and Q3.
CASCODE_NX = 2
FEEDBACK_FF = 16.0

GAIN_TARGET_DB = 13.0
GAIN_EFFICIENCY = 0.55
RC_WIDTH_UM = 4.0

VCE1_TARGET_V = 0.75
VBE_DIODE_V = 0.78
VBE_DEVICE_V = 0.85
VCAS_UA = 80.0
VCAS_WIDTH_UM = 1.0
VCAS_BYPASS_FF = 1000.0

DRAIN_TARGET_V = 0.45
REFERENCE_UA = 200.0
VBE_REFERENCE_V = 0.82
VBE_CASCODE_V = 0.876
BIAS_WIDTH_UM = 0.5
SEGMENT_UM = 20.0
REFERENCE_BYPASS_FF = 1000.0

SINK_DROP_V = 0.85

FILTER_OHM = 500e3
FILTER_FF = 5000.0
FILTER_SEGMENT_UM = 40.0
AMPLIFIER_COUNT = 8
AMPLIFIER_UA = 20.0
TAP_DROP_V = 0.16
LOAD_DROP_V = 0.45
FOLLOWER_COUNT = 2
FOLLOWER_UA = 50.0
FOLLOWER_FEED_V = 0.4
FOLLOWER_SERIES_V = 0.5
CORRECTION_COUNT = 4
CORRECTION_MA = 1.0
CORRECTION_BYPASS_FF = 1000.0

# The kit's rppd head holds one row of contacts, as many as fit at 0.34 um pitch in its width less 0.26 um.
CONTACT_MA = CUT_LIMIT_MA["Cont"]
CONTACT_PITCH_UM = 0.34
HEAD_END_UM = 0.26

MOS_FINGER_UM = 2.5
MOS_L_UM = 0.5
MOS_UA_PER_UM = 20.0
MOS_FINGERS_PER_DEVICE = 20


def thermal_voltage(celsius):
    return constants.k * (celsius + constants.zero_Celsius) / constants.e


def rppd_length(ohm, width_um):
    """Body length of an rppd of the given width, its two heads counted."""
    length = (ohm - 2 * RPPD_HEAD_OHM_UM / width_um) * width_um / RPPD_SHEET_OHM
    return round(max(length, 0.5), 2)


def rppd_ohm(width_um, length_um):
    return RPPD_SHEET_OHM * length_um / width_um + 2 * RPPD_HEAD_OHM_UM / width_um


def rppd_width(current_ma):
    """The narrowest rppd, in steps of 0.1 um, whose body and contact heads carry the current with the margin."""
    contacts = math.ceil(round(current_ma * MARGIN / CONTACT_MA, 9))
    width = max(contacts * CONTACT_PITCH_UM + HEAD_END_UM, current_ma * MARGIN / RPPD_MA_PER_UM)
    return math.ceil(round(width * 10, 9)) / 10


def head_contacts(width_um):
    return math.floor(round((width_um - HEAD_END_UM) / CONTACT_PITCH_UM, 9))


def cmim_side(farad_ff):
    return round(math.sqrt(farad_ff / CMIM_FF_UM2), 2)


def resistor(ohm, width_um, segment_um=None):
    length = rppd_length(ohm, width_um)
    count = 1
    if segment_um and length > segment_um:
        count = math.ceil(length / segment_um)
        length = rppd_length(ohm / count, width_um)
    return {"w_um": width_um, "l_um": length, "count": count}


def mos(current_ma, fingers_per_device=MOS_FINGERS_PER_DEVICE):
    width_um = current_ma * 1000 / MOS_UA_PER_UM
    if width_um < MOS_FINGER_UM:
        # One narrower finger carries a current below one whole finger's, at the mirror's current density.
        return {"finger_w_um": round(width_um, 2), "l_um": MOS_L_UM, "fingers": 1, "count": 1}
    fingers = max(1, round(width_um / MOS_FINGER_UM))
    count = max(1, math.ceil(fingers / fingers_per_device))
    return {"finger_w_um": MOS_FINGER_UM, "l_um": MOS_L_UM, "fingers": fingers // count, "count": count}


@dataclass(frozen=True)
class Point:
    """One design point of the stage: counts a side, currents, and the load and feedback values."""

    q1: int = Q1_COUNT
    q1_nx: int = 1
    q3: int = Q3_COUNT
    q2: int = 0
    tail_ma: float = TAIL_MA
    rc_ohm: float = 0.0
    c_ff: float = FEEDBACK_FF

    @property
    def follower_ma(self):
        return round((CORE_MA - self.tail_ma) / 2, 6)

    @property
    def cascodes(self):
        return self.q2 or math.ceil(round(self.tail_ma / 2 / DEVICE_MA, 9))

    @property
    def load_ohm(self):
        if self.rc_ohm:
            return self.rc_ohm
        gm_hot = self.tail_ma / 2 / 1000 / thermal_voltage(HOT_C)
        return 10 ** (GAIN_TARGET_DB / 20) / (gm_hot * GAIN_EFFICIENCY)


def size(source_ohm, cell="pcf_stage", point=Point()):
    """The record of the stage at a design point; the default point is the first sizing, from the design review."""
    side_ma = point.tail_ma / 2
    follower_ma = point.follower_ma
    rc_ohm = point.load_ohm

    vcas_drop_ohm = (VCE1_TARGET_V + VBE_DEVICE_V - VBE_DIODE_V) / (VCAS_UA * 1e-6)
    output_v = VCC_V - side_ma * 1e-3 * rc_ohm - VBE_DEVICE_V
    tail_v = output_v - VBE_DEVICE_V
    vcas_v = tail_v + VBE_DIODE_V + VCAS_UA * 1e-6 * vcas_drop_ohm
    # The error amplifier's loads hang from Vcas, so the top resistor carries the amplifier's tail too.
    vcas_top_ohm = (VCC_V - vcas_v) / ((VCAS_UA + AMPLIFIER_UA) * 1e-6)

    # The cascodes take the diode drop off again, so the source drains sit near I·R at every temperature.
    reference_drop_ohm = (DRAIN_TARGET_V + VBE_CASCODE_V - VBE_REFERENCE_V) / (REFERENCE_UA * 1e-6)
    cascode_base_v = DRAIN_TARGET_V + VBE_CASCODE_V
    reference_top_ohm = (VCC_V - cascode_base_v) / (REFERENCE_UA * 1e-6)

    record = {
        "cell": cell,
        "generated_by": f"cedar-peak size --source {source_ohm:g}",
        "source_ohm": float(source_ohm),
        "vcc_v": VCC_V,
        "ibias_ua": IBIAS_UA,
        "tail_ma": point.tail_ma,
        "follower_ma": follower_ma,
        "q1": {"count": point.q1, "nx": point.q1_nx},
        "q2": {"count": point.cascodes, "nx": 1},
        "q3": {"count": point.q3, "nx": 1},
        "rc": resistor(rc_ohm, RC_WIDTH_UM),
        "c": {"w_um": cmim_side(point.c_ff), "l_um": cmim_side(point.c_ff)},
        "sink": {
            "series": resistor(SINK_DROP_V / (follower_ma * 1e-3), rppd_width(follower_ma)),
            "cascode": {"count": math.ceil(round(follower_ma / CASCODE_MA, 9)), "nx": CASCODE_NX},
            "mos": mos(follower_ma),
        },
        "tail": {"cascode": {"count": math.ceil(round(point.tail_ma / CASCODE_MA, 9)), "nx": CASCODE_NX}, "mos": mos(point.tail_ma)},
        "mirror": mos(IBIAS_UA / 1000),
        "reference": {
            "top": resistor(reference_top_ohm, BIAS_WIDTH_UM, SEGMENT_UM),
            "drop": resistor(reference_drop_ohm, BIAS_WIDTH_UM, SEGMENT_UM),
            "diode": {"count": 1, "nx": 1},
            "bypass": {"w_um": cmim_side(REFERENCE_BYPASS_FF), "l_um": cmim_side(REFERENCE_BYPASS_FF)},
        },
        "vcas": {
            "top": resistor(vcas_top_ohm, VCAS_WIDTH_UM, SEGMENT_UM),
            "drop": resistor(vcas_drop_ohm, VCAS_WIDTH_UM, SEGMENT_UM),
            "diode": {"count": 1, "nx": 1},
            "bypass": {"w_um": cmim_side(VCAS_BYPASS_FF), "l_um": cmim_side(VCAS_BYPASS_FF)},
        },
        "loop": loop(),
        "layout": {"q1_dummies": 2, "q3_dummies": 2},
    }
    if cell == "cdp_stage":
        del record["c"]
    return record


def loop():
    """The offset-cancellation loop: low-pass, error amplifier, followers and correction pair."""
    side_ua = AMPLIFIER_UA / 2
    follower_ua = FOLLOWER_UA
    filter_side = cmim_side(FILTER_FF)
    return {
        "filter": {
            "resistor": resistor(FILTER_OHM, BIAS_WIDTH_UM, FILTER_SEGMENT_UM),
            "capacitor": {"w_um": filter_side, "l_um": filter_side},
        },
        "amplifier": {
            "count": AMPLIFIER_COUNT,
            "nx": 1,
            "tap": resistor(TAP_DROP_V / (side_ua * 1e-6), BIAS_WIDTH_UM, SEGMENT_UM),
            "load": resistor((LOAD_DROP_V - TAP_DROP_V) / (side_ua * 1e-6), BIAS_WIDTH_UM, SEGMENT_UM),
            "cascode": {"count": 1, "nx": 1},
            "mos": mos(AMPLIFIER_UA / 1000),
        },
        "follower": {
            "count": FOLLOWER_COUNT,
            "nx": 1,
            "feed": resistor(FOLLOWER_FEED_V / (follower_ua * 1e-6), BIAS_WIDTH_UM, SEGMENT_UM),
            "series": resistor(FOLLOWER_SERIES_V / (follower_ua * 1e-6), BIAS_WIDTH_UM, SEGMENT_UM),
            "cascode": {"count": 1, "nx": 1},
            "mos": mos(follower_ua / 1000),
        },
        "correction": {
            "count": CORRECTION_COUNT,
            "nx": 1,
            "cascode": {"count": math.ceil(round(CORRECTION_MA / CASCODE_MA, 9)), "nx": CASCODE_NX},
            "mos": mos(CORRECTION_MA),
            "bypass": {"w_um": cmim_side(CORRECTION_BYPASS_FF), "l_um": cmim_side(CORRECTION_BYPASS_FF)},
        },
    }
