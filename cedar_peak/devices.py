import math
from dataclasses import asdict, dataclass

from . import nodal
from .record import InputError
from .spice import SimulationError, run, spread

# The small-signal values are read at 1 GHz, above the thermal pole of a self-heated npn13G2
# (rth·cth is about 5 ns) and far under its transit frequency, so they are the isothermal ones
# that hold over the band of the stage. The base resistance is read at 30 GHz, where C_pi
# shorts r_pi.
LOW_HZ = 1e9
BASE_HZ = 30e9
FIRST_VBE = 0.6
STEP_VOLT = 0.02
LARGEST_STEP = 0.1
LEAST_SLOPE = 2
BIAS_STEPS = 30
BIAS_TOLERANCE = 0.001


@dataclass(frozen=True)
class Bias:
    ic_a: float
    vce_v: float
    nx: int = 1

    def __post_init__(self):
        if not (math.isfinite(self.ic_a) and self.ic_a > 0):
            raise InputError(f"collector current must be greater than zero, not {self.ic_a!r} A")
        if not (math.isfinite(self.vce_v) and 0 < self.vce_v < 5):
            raise InputError(f"V_CE must lie between 0 V and 5 V, not {self.vce_v!r}")
        if self.nx not in range(1, 11):
            raise InputError(f"Nx of npn13G2 runs from 1 to 10, not {self.nx!r}")


@dataclass(frozen=True)
class Device:
    gm: float
    r_pi: float
    c_pi: float
    c_mu: float
    c_cs: float
    r_o: float
    r_b: float

    def scaled(self, count):
        """The values of count instances in parallel."""
        return Device(
            gm=self.gm * count,
            r_pi=self.r_pi / count,
            c_pi=self.c_pi * count,
            c_mu=self.c_mu * count,
            c_cs=self.c_cs * count,
            r_o=self.r_o / count,
            r_b=self.r_b / count,
        )


NAMES = ("ic", "y11", "y21", "z11", "y12", "y22", "ysub")


def biased(bias, header):
    """The control section up to the operating point of one npn13G2 at the bias, as the instance xq.

    The instance is brought to the collector current by Newton steps of V_BE on the log of the
    collector current, with the slope taken from the last two steps. The slope is held at or under
    1/STEP_VOLT, which lies under the thermal voltage at every corner, so a step never
    overshoots for a slope misread, and no step is larger than LARGEST_STEP. In quasi-saturation
    the slope falls to a few per volt, which plain steps of the thermal voltage crossed too
    slowly. Each operating point has its base voltage fixed, which converges where a base
    current source did not (0.23 mA at 0.5 V and 125 C). The ac runs then drive the same
    instance from the same fixed sources. A second instance brought up from zero at the found
    V_BE did not converge at 0.228 mA and 0.515 V at slow_hot. The voltage is kept in a
    variable, because a vector made by let is lost at the next operating point.
    """
    return f"""* npn13G2 at {bias.ic_a * 1e3:.6g} mA, {bias.vce_v:.6g} V, Nx={bias.nx}
{header}
vb b 0 dc {FIRST_VBE:g} ac 0
vc c 0 dc {bias.vce_v:.9g} ac 0
vs s 0 dc 0
xq c b 0 s npn13G2 Nx={bias.nx}
.control
set vbe = {FIRST_VBE:g}
set lastvbe = 0
set lastlog = 0
repeat {BIAS_STEPS}
  alter vb dc = $vbe
  op
  let logic = ln(abs(@q.xq.qnpn13g2[ic]))
  let moved = $vbe - $lastvbe
  if abs(moved) < 1e-9
    let moved = 1e-9
  end
  let slope = (logic - $lastlog) / moved
  if slope < {LEAST_SLOPE:g}
    let slope = {1 / STEP_VOLT:g}
  end
  if slope > {1 / STEP_VOLT:g}
    let slope = {1 / STEP_VOLT:g}
  end
  let step = (ln({bias.ic_a:.9g}) - logic) / slope
  if step > {LARGEST_STEP:g}
    let step = {LARGEST_STEP:g}
  end
  if step < -{LARGEST_STEP:g}
    let step = -{LARGEST_STEP:g}
  end
  set lastvbe = "$vbe"
  set lastlog = "$&logic"
  let next = $vbe + step
  set vbe = "$&next"
end
op
"""


def deck(bias, header):
    """One npn13G2 at the bias, with its y-parameters printed."""
    return biased(bias, header) + f"""let ic = @q.xq.qnpn13g2[ic]
print ic
alter vb acmag = 1
ac lin 1 {LOW_HZ:g} {LOW_HZ:g}
let y11 = -i(vb)
let y21 = -i(vc)
print y11 y21
ac lin 1 {BASE_HZ:g} {BASE_HZ:g}
let z11 = -1 / i(vb)
print z11
alter vb acmag = 0
alter vc acmag = 1
ac lin 1 {LOW_HZ:g} {LOW_HZ:g}
let y12 = -i(vb)
let y22 = -i(vc)
let ysub = -i(vs)
print y12 y22 ysub
.endc
.end
"""


def probes(path, label):
    """ngspice control lines that print what the nodal model reads of the npn13G2 instance at path, as label_NAME."""
    lines = []
    for name in nodal.OPERATING:
        lines.append(f"let {label}_{name} = @q.{path}.qnpn13g2[{name}]")
    for name in (*nodal.CARD, *nodal.EXPONENTS.values()):
        lines.append(f"let {label}_{name} = @{path}:npn13g2_nx_vbic[{name}]")
    lines.append(f"let {label}_temp = @q.{path}.qnpn13g2[temp]")
    lines.append(f"let {label}_rise = v({path}.t)")
    lines.append(f"let {label}_rsub = @r.{path}.rsub[resistance]")
    lines.append(f"let {label}_csub = @c.{path}.csub[capacitance]")
    names = probe_names(label)
    return lines + [f"print {' '.join(names[start : start + 8])}" for start in range(0, len(names), 8)]


def probe_names(label):
    return [f"{label}_{name}" for name in (*nodal.OPERATING, *nodal.CARD, *nodal.EXPONENTS.values(), "temp", "rise", "rsub", "csub")]


def intrinsic(values, label):
    """The nodal model's npn13G2 from the values that probes() printed, at the instance's temperature and its own rise."""
    wanted = probe_names(label)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise InputError(f"the operating point printed no {', '.join(missing)}")
    read = {name[len(label) + 1 :]: values[name] for name in wanted}
    if any(isinstance(value, complex) for value in read.values()):
        raise InputError(f"the operating point of {label} printed a complex value")
    card = {name: read[name] for name in (*nodal.CARD, *nodal.EXPONENTS.values())}
    operating = {name: read[name] for name in nodal.OPERATING}
    return nodal.transistor(operating, card, read["temp"] + nodal.KELVIN + read["rise"], read["rsub"], read["csub"])


def hybrid_pi(values, bias, where):
    """The hybrid-pi values from the y-parameters printed by deck()."""
    if abs(values["ic"] / bias.ic_a - 1) > BIAS_TOLERANCE:
        raise SimulationError(f"{where}: the bias steps gave {values['ic'] * 1e3:.4g} mA, not {bias.ic_a * 1e3:.4g} mA")
    omega = 2 * math.pi * LOW_HZ
    y11, y21, y12, y22 = (complex(values[name]) for name in ("y11", "y21", "y12", "y22"))
    c_mu = -y12.imag / omega
    c_pi = y11.imag / omega - c_mu
    r_pi = 1 / y11.real
    input_pi = r_pi / (1 + (2 * math.pi * BASE_HZ * r_pi * (c_pi + c_mu)) ** 2)
    device = Device(
        gm=y21.real,
        r_pi=r_pi,
        c_pi=c_pi,
        c_mu=c_mu,
        c_cs=-complex(values["ysub"]).imag / omega,
        r_o=1 / y22.real,
        r_b=complex(values["z11"]).real - input_pi,
    )
    for name, value in asdict(device).items():
        if not (math.isfinite(value) and value > 0):
            raise SimulationError(f"{where}: the npn13G2 gave {name} = {value:.4g}, which is not a small-signal value")
    return device


def characterise(bias, header, folder):
    """Small-signal values of one npn13G2 instance at the bias, read from ngspice."""
    values = run(deck(bias, header), folder, NAMES)
    return hybrid_pi(values, bias, folder)


def characterise_all(jobs):
    """characterise() over (bias, header, folder) jobs, spread over the cores."""
    return spread(characterise, jobs)
