import functools
import math
from dataclasses import astuple, dataclass, fields

import numpy
import sympy

START_HZ = 10e6
STOP_HZ = 200e9
POINTS_PER_DECADE = 50
REFERENCE_HZ = 100e6

# a pole and a zero closer than this are one cancelled factor
CANCEL_TOLERANCE = 1e-6

# The polynomials are taken in s over 2 pi 10 GHz, which keeps their coefficients within a few
# decades of each other, so that their roots come out accurately.
UNIT_RAD = 2 * math.pi * 10e9


@dataclass(frozen=True)
class Parameters:
    """The half circuit of the PCF paper, Section 3, in SI units; a device entry is all its instances together."""

    R_S: float
    r_b1: float
    r_pi1: float
    C_pi1: float
    C_mu1: float
    g_m1: float
    r_o1: float
    C_P1: float
    g_m2: float
    r_pi2: float
    C_pi2: float
    r_o2: float
    R_C: float
    C_C: float
    g_m3: float
    r_pi3: float
    C_pi3: float
    R_L: float
    C_L: float
    C: float


@dataclass(frozen=True)
class Response:
    gain_db: float
    bw_ghz: float
    peaking_db: float


@functools.lru_cache(maxsize=1)
def derivation():
    """Equations (2) to (7) of the PCF paper and the loop closed through C, as a ratio of polynomials in s."""
    s = sympy.Symbol("s")
    symbol = {entry.name: sympy.Symbol(entry.name, positive=True) for entry in fields(Parameters)}
    R_S, r_b1, r_pi1, C_pi1, C_mu1, g_m1, r_o1, C_P1 = (symbol[name] for name in ("R_S", "r_b1", "r_pi1", "C_pi1", "C_mu1", "g_m1", "r_o1", "C_P1"))
    g_m2, r_pi2, C_pi2, r_o2, R_C, C_C = (symbol[name] for name in ("g_m2", "r_pi2", "C_pi2", "r_o2", "R_C", "C_C"))
    g_m3, r_pi3, C_pi3, R_L, C_L, C = (symbol[name] for name in ("g_m3", "r_pi3", "C_pi3", "R_L", "C_L", "C"))

    # transadmittance stage, equations (2) and (3)
    C_IN = C_pi1 + 2 * C_mu1
    R_IN = (R_S + r_b1) * r_pi1 / (R_S + r_b1 + r_pi1)
    G_mo = -g_m1 * r_pi1 / (R_S + r_b1 + r_pi1) / (1 + s * C_IN * R_IN)
    G_o = 1 / r_o1
    Y_o = G_o + s * (2 * C_mu1 + C_P1)

    # common base and follower, equations (5) to (7)
    Y_pi2 = 1 / r_pi2 + s * C_pi2
    Y_pi3 = 1 / r_pi3 + s * C_pi3
    Y_A = Y_o + Y_pi2
    Y_out = 1 / R_L + s * (C_L + C)
    A_V = (g_m2 + G_o) * (g_m3 + Y_pi3 + Y_out) / (Y_pi3 * Y_out + (1 / R_C + s * C_C) * (g_m3 + Y_pi3 + Y_out))
    Y_i = g_m2 + (1 - A_V) / r_o2
    A_B = (g_m3 + Y_pi3) / (g_m3 + Y_pi3 + Y_out)

    # open-loop transimpedance, equation (4), and the positive loop through C
    TZ_OL = A_V * A_B / (Y_A + s * C + Y_i)
    TZ_CL = TZ_OL / (1 - s * C * TZ_OL)
    numerator, denominator = sympy.fraction(sympy.together(G_mo * TZ_CL))
    order = [symbol[entry.name] for entry in fields(Parameters)]
    coefficients = [sympy.Poly(sympy.expand(part), s).all_coeffs() for part in (numerator, denominator)]
    return tuple(sympy.lambdify(order, entries, "math") for entries in coefficients)


def polynomials(parameters):
    """Numerator and denominator coefficients in s over UNIT_RAD, highest power first."""
    numerator, denominator = derivation()
    values = astuple(parameters)

    def scaled(coefficients):
        order = len(coefficients) - 1
        return numpy.array([value * UNIT_RAD ** (order - index) for index, value in enumerate(coefficients)], dtype=float)

    top, bottom = scaled(numerator(*values)), scaled(denominator(*values))
    norm = numpy.abs(bottom).max()
    return top / norm, bottom / norm


def frequencies():
    decades = math.log10(STOP_HZ / START_HZ)
    return START_HZ * 10 ** (numpy.arange(round(decades * POINTS_PER_DECADE) + 1) / POINTS_PER_DECADE)


def response(parameters, hertz=None):
    """Gain in dB of the differential output over the differential input at each frequency."""
    hertz = frequencies() if hertz is None else numpy.asarray(hertz, dtype=float)
    numerator, denominator = polynomials(parameters)
    unit = 2j * math.pi * hertz / UNIT_RAD
    return 20 * numpy.log10(numpy.abs(numpy.polyval(numerator, unit) / numpy.polyval(denominator, unit)))


def poles(parameters):
    """Closed-loop poles in rad/s, with the factors that the numerator cancels taken out."""
    numerator, denominator = polynomials(parameters)
    zeros = list(numpy.roots(numpy.trim_zeros(numerator, "f")))
    kept = []
    for pole in numpy.roots(numpy.trim_zeros(denominator, "f")):
        match = next((zero for zero in zeros if abs(zero - pole) <= CANCEL_TOLERANCE * max(abs(pole), 1.0)), None)
        if match is None:
            kept.append(complex(pole) * UNIT_RAD)
        else:
            zeros.remove(match)
    return sorted(kept, key=abs)


def figures(hertz, gain_db):
    """Gain at 100 MHz, -3 dB frequency and peaking, as the ac bench defines them."""
    hertz = numpy.asarray(hertz, dtype=float)
    gain_db = numpy.asarray(gain_db, dtype=float)
    if hertz.ndim != 1 or hertz.shape != gain_db.shape or len(hertz) < 2:
        raise ValueError("a response needs as many gains as frequencies, and at least two")
    if not (numpy.all(numpy.isfinite(hertz)) and numpy.all(numpy.isfinite(gain_db)) and numpy.all(numpy.diff(hertz) > 0)):
        raise ValueError("a response needs finite gains at rising frequencies")
    if not hertz[0] <= REFERENCE_HZ <= hertz[-1]:
        raise ValueError(f"the response does not reach {REFERENCE_HZ / 1e6:g} MHz")
    reference = float(numpy.interp(REFERENCE_HZ, hertz, gain_db))
    above = hertz >= REFERENCE_HZ
    band_hertz = numpy.concatenate(([REFERENCE_HZ], hertz[above]))
    band_gain = numpy.concatenate(([reference], gain_db[above]))
    target = reference - 3
    below = numpy.nonzero(band_gain < target)[0]
    if len(below) == 0:
        bandwidth = math.nan
    else:
        index = below[0]
        low, high = band_gain[index - 1], band_gain[index]
        bandwidth = band_hertz[index - 1] + (target - low) / (high - low) * (band_hertz[index] - band_hertz[index - 1])
    peaking = max(float(band_gain.max()) - reference, 0.0)
    return Response(gain_db=reference, bw_ghz=bandwidth / 1e9, peaking_db=peaking)


def predict(parameters):
    return figures(frequencies(), response(parameters))
