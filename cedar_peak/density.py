# Section 2.15 of the SG13G2 Process Specification, 11 years at 105 C, in mA; wires give (narrow width um, narrow mA, mA/um).
CUT_LIMIT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
WIRE_LIMIT = {
    "Metal1": (0.36, 0.36, 1.0),
    "Metal2": (0.3, 0.6, 2.0),
    "Metal3": (0.3, 0.6, 2.0),
    "Metal4": (0.3, 0.6, 2.0),
    "Metal5": (0.3, 0.6, 2.0),
    "TopMetal1": (0.0, 0.0, 15.0),
    "TopMetal2": (0.0, 0.0, 16.0),
}
# Section 2.8, per um of rppd width
RPPD_MA_PER_UM = 1.2
RATED_C = 105

# The record's currents are typical; gain_low at 3.465 V draws about a fifth more, so the sizing and the layout take a
# quarter more than the record gives.
MARGIN = 1.25


def wire_limit_ma(layer, width_um):
    narrow, narrow_ma, per_um = WIRE_LIMIT[layer]
    return narrow_ma if width_um <= narrow else per_um * width_um
