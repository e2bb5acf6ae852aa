import csv
import dataclasses
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy import optimize

from . import corners, netlist, sizing
from .record import CELLS, InputError, read_text
from .spice import number, run, spread

BENCHES = Path("benches")
FRONTIER = Path("cells/frontier.csv")
WIRING = Path("cells/pcf_stage.wiring.csv")

GAIN_MARGIN_DB = 0.5
LEAST_RC_OHM = 40.0
MOST_RC_OHM = 400.0
RC_STEP_OHM = 1.0
RC_STEPS = 20

PEAKING_TARGET_DB = 0.8
OVERSHOOT_TARGET_PCT = 15.0
LEAST_C_FF = 4
MOST_C_FF = 60

# The design aims under the 2 mV row because a 40-sample sigma spreads by about 11%.
OFFSET_AIM_MV = 1.7

# The input follows the output common mode in the benches, so V_OUT - V_IN at the Q1 bases is only the
# base current's drop in the 50 ohm source, well under a millivolt.
EQUATION_TOLERANCE_V = 0.01

# The loop's closed-loop corner and its crossover stay at or under 1 MHz, its recovery rings under 10%, and at
# three sigma of the uncorrected offset at 125 C the correction pair keeps half its gm.
LOOP_CORNER_MHZ = 1.0
LOOP_RINGING_PCT = 10.0
STEERING_SIGMAS = 3
LEAST_GM_LEFT = 0.5
STEERING_CORNER = "gain_low"

SUPPLIES = (3.135, 3.3, 3.465)

# The kit's npn13G2 model holds from -40 C to 125 C, and its thermal node carries each junction's rise in kelvin.
JUNCTION_MAX_C = 125.0

GAIN_CORNER = "gain_low"
BANDWIDTH_CORNER = "slow_hot"
PEAKING_CORNER = "peak_high"


class SizingError(RuntimeError):
    pass


def limits(path=corners.LIMITS):
    """The bounds of the specification's rows, by row name."""
    table = corners.read_table(path, "specification")
    rows = {row.get("name"): row for row in table.get("spec", [])}
    for name, bound in (("gain", "min"), ("bandwidth", "min"), ("supply_current", "max"), ("breakdown", "max"), ("headroom", "min"), ("mos_stress", "max"), ("standby_stress", "max")):
        if not isinstance(rows.get(name, {}).get(bound), (int, float)):
            raise InputError(f"specification {path} has no {bound} for the row {name}")
    return rows


def schematic(record):
    return netlist.render(record, "cedar-peak size")


def bench_body(bench, source_ohm, cell="pcf_stage", folder=None):
    """A deck of the benches folder without its title, on the cell, with the source resistance a side where one is given."""
    path = Path(BENCHES if folder is None else folder) / bench
    lines = read_text(path, "bench").splitlines()[1:]
    if source_ohm is not None:
        sources = [index for index, line in enumerate(lines) if re.fullmatch(r"rsource[pn] \S+ \S+ \S+", line)]
        if len(sources) != 2:
            raise InputError(f"bench {path} has not one source resistor a side")
        for index in sources:
            lines[index] = f"{lines[index].rsplit(' ', 1)[0]} {source_ohm:g}"
    placed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in CELLS:
            lines[index] = " ".join(words[:-1] + [cell])
            placed += 1
    if not placed:
        raise InputError(f"bench {path} places none of {', '.join(CELLS)}")
    return "\n".join(lines) + "\n"


def deck(bench, record, corner):
    """A bench deck on the record's schematic at the corner."""
    return f"* {bench} of the sizing at {corner.name}\n{corners.header(corner)}{schematic(record)}\n{bench_body(bench, record['source_ohm'], record['cell'])}"


def gain_db(point, source_ohm, corner, folder):
    record = sizing.size(source_ohm, "pcf_stage", point)
    return run(deck("ac.sp", record, corner), folder, ("gain_db",))["gain_db"]


def close_gain(point, source_ohm, folder, rows=None):
    """The design point with the least whole-ohm Rc that gives the gain row and its margin at gain_low."""
    rows = rows or limits()
    target = rows["gain"]["min"] + GAIN_MARGIN_DB
    corner = corners.find(GAIN_CORNER)
    folder = Path(folder)
    evaluations = itertools.count()

    def short(ohm):
        return gain_db(dataclasses.replace(point, rc_ohm=ohm), source_ohm, corner, folder / f"gain{next(evaluations)}") - target

    if short(MOST_RC_OHM) < 0:
        raise SizingError(f"gain check fails at {GAIN_CORNER}: Rc of {MOST_RC_OHM:g} ohm gives under {target:g} dB with {point.q1} Q1 a side")
    if short(LEAST_RC_OHM) >= 0:
        ohm = LEAST_RC_OHM
    else:
        ohm = math.ceil(optimize.brentq(short, LEAST_RC_OHM, MOST_RC_OHM, xtol=RC_STEP_OHM / 4))
    for _ in range(RC_STEPS):
        if short(ohm) >= 0:
            return dataclasses.replace(point, rc_ohm=float(ohm))
        ohm += RC_STEP_OHM
    raise SizingError(f"gain check fails at {GAIN_CORNER}: no Rc within {RC_STEPS} ohm of the search's root gives {target:g} dB")


@dataclass(frozen=True)
class Finding:
    check: str
    corner: str
    vdd: float
    device: str
    value: float
    limit: float
    unit: str = "V"

    def describe(self):
        side = "under" if self.check == "headroom" else "over"
        return (
            f"{self.check} check fails at {self.corner}, {self.vdd:g} V: {self.device} has {self.value:.{5 if self.unit == 'C' else 4}g} {self.unit}, "
            f"{side} the limit of {self.limit:g} {self.unit}"
        )


def base_net(name):
    """The schematic net of an extracted net piece, such as c1n__label14xn0 (Magic) or c1n.$151.Metal3 (klayout-pex)."""
    return name.split("__", 1)[0].split(".", 1)[0]


def read_wiring(text, where, known):
    """The capacitance of the extracted wiring between each pair of schematic nets, in F."""
    pairs = {}
    inside = False
    for line in netlist.statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == "pcf_stage"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise InputError(f"{where}: the capacitor line '{line}' has no value")
        first, second = (base_net(word) for word in words[1:3])
        if first == second or first not in known or second not in known:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + spice_number(words[3], where)
    if not pairs:
        raise InputError(f"{where} holds no wiring capacitance of the cell pcf_stage between nets of its schematic")
    return pairs


def spice_number(text, where):
    try:
        return number(text)
    except InputError:
        raise InputError(f"{where}: '{text}' is not a capacitance") from None


def nets(text):
    """The nets of a rendered schematic, ports included."""
    found = set(netlist.PORTS)
    for _, connected, _, _ in netlist.instances(text):
        found.update(connected)
    return found


def write_wiring(pairs, source):
    lines = [f"# generated by `cedar-peak wiring {source}`; the lumped wiring capacitance of that extraction, net to net", "first,second,ff"]
    lines += [f"{first},{second},{farad * 1e15:.4f}" for (first, second), farad in sorted(pairs.items())]
    return "\n".join(lines) + "\n"


def load_wiring(path):
    path = Path(path)
    text = read_text(path, "wiring table")
    rows = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not rows or rows[0] != "first,second,ff":
        raise InputError(f"wiring table {path} does not start with the columns first,second,ff")
    pairs = {}
    for number, row in enumerate(csv.reader(rows[1:]), start=2):
        try:
            first, second, femto = row
            value = float(femto)
        except ValueError:
            raise InputError(f"wiring table {path}: row {number} is not two nets and a capacitance in fF") from None
        if not (math.isfinite(value) and value >= 0) or not first or not second:
            raise InputError(f"wiring table {path}: row {number} is not two nets and a capacitance in fF")
        pairs[(first, second)] = value * 1e-15
    if not pairs:
        raise InputError(f"wiring table {path} has no rows")
    return pairs


def wired(text, pairs):
    """The schematic with the lumped wiring capacitance of the last extraction across its nets."""
    known = nets(text)
    missing = sorted({net for pair in pairs for net in pair} - known)
    if missing:
        raise InputError(f"the wiring table names nets that the schematic does not have: {', '.join(missing)}")
    lines = [f"CW{index} {first} {second} {farad:.6g}" for index, ((first, second), farad) in enumerate(sorted(pairs.items()))]
    head, end = text.rsplit(".ends", 1)
    return head + "* lumped wiring of the last extraction, for the sizing only\n" + "\n".join(lines) + "\n.ends" + end


def wired_deck(bench, record, corner, pairs):
    text = wired(schematic(record), pairs)
    return f"* {bench} of the sizing at {corner.name}, with wiring\n{corners.header(corner)}{text}\n{bench_body(bench, record['source_ohm'], record['cell'])}"


def peaking_db(point, source_ohm, pairs, folder):
    record = sizing.size(source_ohm, "pcf_stage", point)
    return run(wired_deck("ac.sp", record, corners.find(PEAKING_CORNER), pairs), folder, ("peaking_db",))["peaking_db"]


def overshoot_pct(point, source_ohm, pairs, folder):
    record = sizing.size(source_ohm, "pcf_stage", point)
    return run(wired_deck("step.sp", record, corners.find(PEAKING_CORNER), pairs), folder, ("overshoot_pct",))["overshoot_pct"]


def pick_feedback(point, source_ohm, pairs, folder):
    """The point with the largest whole-fF C whose peaking and overshoot at peak_high stay under the targets."""
    folder = Path(folder)

    def holds(farad_ff):
        trial = dataclasses.replace(point, c_ff=float(farad_ff))
        return peaking_db(trial, source_ohm, pairs, folder / f"peaking{farad_ff}") < PEAKING_TARGET_DB

    if not holds(LEAST_C_FF):
        raise SizingError(f"peaking check fails at {PEAKING_CORNER}: even {LEAST_C_FF} fF of C peaks {PEAKING_TARGET_DB:g} dB or more")
    low, high = LEAST_C_FF, MOST_C_FF
    if holds(high):
        low = high
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            low = middle
        else:
            high = middle
    for farad_ff in range(low, LEAST_C_FF - 1, -1):
        trial = dataclasses.replace(point, c_ff=float(farad_ff))
        if overshoot_pct(trial, source_ohm, pairs, folder / f"step{farad_ff}") < OVERSHOOT_TARGET_PCT:
            return trial
    raise SizingError(f"overshoot check fails at {PEAKING_CORNER}: even {LEAST_C_FF} fF of C overshoots {OVERSHOOT_TARGET_PCT:g}%")


def filter_pole_hz(record):
    """The loop's dominant pole by hand: each side's rppd string into twice the capacitor between the two nodes."""
    part = record["loop"]["filter"]
    ohm = part["resistor"]["count"] * sizing.rppd_ohm(part["resistor"]["w_um"], part["resistor"]["l_um"])
    farad = sizing.CMIM_FF_UM2 * part["capacitor"]["w_um"] * part["capacitor"]["l_um"] * 1e-15
    return 1 / (2 * math.pi * ohm * 2 * farad)


def crossover_hz(pole_hz, loop_gain):
    """Where a single-pole loop of this dc gain falls to unity; none when it never exceeds unity."""
    return pole_hz * math.sqrt(loop_gain**2 - 1) if loop_gain > 1 else 0.0


def steering_deck(record, corner, pairs, input_v):
    """The dc bench with a differential input held at input_v, printing the correction pair's base difference."""
    circuit = bench_body("dc.sp", record["source_ohm"], record["cell"]).split(".control", 1)[0]
    circuit = re.sub(r"^rsourcep common inp (\S+)$", rf"vheldp common heldp dc {input_v / 2:.6g}\nrsourcep heldp inp \1", circuit, flags=re.M)
    circuit = re.sub(r"^rsourcen common inn (\S+)$", rf"vheldn heldn common dc {input_v / 2:.6g}\nrsourcen heldn inn \1", circuit, flags=re.M)
    if "vheldp" not in circuit or "vheldn" not in circuit:
        raise InputError("the dc bench has no source resistor a side from the common node")
    control = '.control\nop\nlet steer = v(xdut.fop) - v(xdut.fon)\necho "steer_v = $&steer"\n.endc\n.end\n'
    text = wired(schematic(record), pairs)
    return f"* steering of the correction pair at {corner.name}\n{corners.header(corner)}{text}\n{circuit}{control}"


@dataclass
class LoopFigures:
    pole_hz: float
    corners: dict
    ringing_pct: float
    ringing_corner: str
    sigma_mv: float
    steering: float

    @property
    def gm_left(self):
        return 1 - self.steering**2


def steering_fraction(steer_v, celsius):
    """The share of its tail that the correction pair steers for this base difference."""
    return abs(math.tanh(steer_v / (2 * sizing.thermal_voltage(celsius))))


def check_loop(record, pairs, sigma_mv, folder, names=None):
    """Loop gain and high-pass corner at every corner, crossover, ringing at the largest loop gain, and the correction range."""
    folder = Path(folder)
    table = corners.signoff_corners()
    chosen = [table[name] for name in (names or table)]
    jobs = [(wired_deck("ac.sp", record, corner, pairs), folder / corner.name, ("loop_gain", "hp_mhz")) for corner in chosen]
    measured = dict(zip((corner.name for corner in chosen), spread(run, jobs)))
    pole = filter_pole_hz(record)
    for name, values in measured.items():
        if values["hp_mhz"] > LOOP_CORNER_MHZ:
            raise SizingError(f"loop corner check fails at {name}: the high-pass corner is {values['hp_mhz']:.3g} MHz, over {LOOP_CORNER_MHZ:g} MHz")
    largest = max(measured, key=lambda name: measured[name]["loop_gain"])
    crossing = crossover_hz(pole, measured[largest]["loop_gain"])
    if crossing > LOOP_CORNER_MHZ * 1e6:
        raise SizingError(f"loop crossover check fails at {largest}: {crossing / 1e6:.3g} MHz, over {LOOP_CORNER_MHZ:g} MHz")
    ringing = run(wired_deck("loop.sp", record, table[largest], pairs), folder / "ringing", ("ringing_pct",))["ringing_pct"]
    if ringing > LOOP_RINGING_PCT:
        raise SizingError(f"loop stability check fails at {largest}: the recovery rings {ringing:.3g}%, over {LOOP_RINGING_PCT:g}%")
    # The frontier measures the residual with the loop closed. Times 1 + L it overstates the uncorrected offset by
    # the loop's own share, which errs on the side of a wider range.
    corner = table[STEERING_CORNER]
    uncorrected_mv = sigma_mv * (1 + measured[STEERING_CORNER]["loop_gain"])
    held = STEERING_SIGMAS * uncorrected_mv / 1000
    steer = run(steering_deck(record, corner, pairs, held), folder / "steering", ("steer_v",))["steer_v"]
    figures = LoopFigures(pole, measured, ringing, largest, uncorrected_mv, steering_fraction(steer, corner.temp))
    if figures.gm_left < LEAST_GM_LEFT:
        raise SizingError(
            f"correction range check fails at {STEERING_CORNER}: at {STEERING_SIGMAS} sigma the pair steers {figures.steering:.0%} "
            f"of its tail and keeps {figures.gm_left:.0%} of its gm, under {LEAST_GM_LEFT:.0%}"
        )
    return figures


def operating_deck(record, corner):
    """The dc bench's circuit with every net of the stage under test printed, biased and with ibias at zero."""
    circuit = bench_body("dc.sp", record["source_ohm"], record["cell"]).split(".control", 1)[0]
    text = schematic(record)
    names = sorted(nets(text))
    probes = [(net, net if net in netlist.PORTS else f"xdut.{net}") for net in names]
    lines = ["op", "let supply_ma = -i(vcc) * 1000", 'echo "biased_supply_ma = $&supply_ma"']
    lines += [f'echo "biased_{net} = $&v({probe})"' for net, probe in probes]
    lines += ["alter iref dc = 0", "op"] + [f'echo "standby_{net} = $&v({probe})"' for net, probe in probes]
    control = ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    return f"* operating points of the sizing at {corner.name}, {corner.vdd:g} V\n{corners.header(corner)}{text}\n{circuit}{control}", names


def voltages(record, corner, folder):
    deck_text, names = operating_deck(record, corner)
    wanted = [f"{state}_{net}" for state in ("biased", "standby") for net in names] + ["biased_supply_ma"]
    values = run(deck_text, folder, wanted)
    found = {state: {net: values[f"{state}_{net}"] for net in names} for state in ("biased", "standby")}
    found["supply_ma"] = values["biased_supply_ma"]
    return found


def findings(text, corner_name, vdd, biased, standby, rows):
    """Every breach of the dc limits at one corner and supply, in the order equation (1), headroom, breakdown, MOS stress."""
    found = []
    for half, output, source in (("p", "outn", "inp"), ("n", "outp", "inn")):
        residual = biased[output] - biased[source]
        if abs(residual) > EQUATION_TOLERANCE_V:
            found.append(Finding("equation (1)", corner_name, vdd, f"half {half} ({output} against {source})", abs(residual), EQUATION_TOLERANCE_V))
    low, high, stress, standby_stress = (
        rows["headroom"]["min"], rows["breakdown"]["max"], rows["mos_stress"]["max"], rows["standby_stress"]["max"],
    )
    bipolar, unipolar = [], []
    for name, connected, model, _ in netlist.instances(text):
        if model == "npn13G2":
            bipolar.append((name, connected))
        elif model.startswith("sg13_lv_"):
            unipolar.append((name, connected))
    for name, (collector, _, emitter, _) in bipolar:
        vce = biased[collector] - biased[emitter]
        if vce < low:
            found.append(Finding("headroom", corner_name, vdd, name, vce, low))
    for name, (collector, _, emitter, _) in bipolar:
        vce = biased[collector] - biased[emitter]
        if vce > high:
            found.append(Finding("breakdown", corner_name, vdd, name, vce, high))
    for check, state, limit in (("mos stress", biased, stress), ("standby stress", standby, standby_stress)):
        for name, (drain, gate, source, _) in unipolar:
            largest = max(abs(state[drain] - state[source]), abs(state[gate] - state[source]), abs(state[gate] - state[drain]))
            if largest > limit:
                found.append(Finding(check, corner_name, vdd, name, largest, limit))
    return found


def confirm(record, folder, rows=None, names=None):
    """Equation (1), the V_CE window, the MOS stress and the supply current at every corner and supply; a breach ends the sizing."""
    rows = rows or limits()
    table = corners.signoff_corners()
    chosen = [table[name] for name in (names or table)]
    points = [dataclasses.replace(corner, vdd=vdd) for corner in chosen for vdd in SUPPLIES]
    jobs = [(record, point, Path(folder) / f"{point.name}_{point.vdd:g}") for point in points]
    text = schematic(record)
    results = spread(voltages, jobs)
    found = []
    for point, measured in zip(points, results):
        found += findings(text, point.name, point.vdd, measured["biased"], measured["standby"], rows)
        if measured["supply_ma"] > rows["supply_current"]["max"]:
            found.append(Finding("supply current", point.name, point.vdd, "vcc", measured["supply_ma"], rows["supply_current"]["max"], "mA"))
    if found:
        raise SizingError(worst(found).describe())
    return len(points)


def group_of(name):
    """The group of an instance name, such as Q1 of XQ1p0, QS of XQSn1 and QT of XQT2."""
    match = re.fullmatch(r"X(Q\w*?)[pn]?\d+", name)
    if not match:
        raise InputError(f"{name} is not the name of an npn13G2 instance of the stage")
    return match.group(1)


def heating_deck(record, corner):
    """The dc bench's circuit at its operating point, with the thermal node of every npn13G2 printed."""
    circuit = bench_body("dc.sp", record["source_ohm"], record["cell"]).split(".control", 1)[0]
    text = schematic(record)
    names = [name for name, _, model, _ in netlist.instances(text) if model == "npn13G2"]
    lines = ["op"] + [f'echo "rise_{name} = $&v(xdut.{name.lower()}.t)"' for name in names]
    control = ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    return f"* self-heating of the sizing at {corner.name}, {corner.vdd:g} V\n{corners.header(corner)}{text}\n{circuit}{control}", names


def rises(record, corner, folder):
    """Each npn13G2 instance's rise over the ambient, in kelvin."""
    deck_text, names = heating_deck(record, corner)
    values = run(deck_text, folder, [f"rise_{name}" for name in names])
    return {name: values[f"rise_{name}"] for name in names}


@dataclass(frozen=True)
class Heat:
    rise_k: float
    corner: str
    vdd: float
    device: str
    ambient_c: float
    nx: int = 1

    @property
    def junction_c(self):
        return self.ambient_c + self.rise_k


def hot_corners(table):
    hottest = max(corner.temp for corner in table.values())
    return [corner for corner in table.values() if corner.temp == hottest]


def hottest(measured, sizes=None):
    """Each group's largest rise over the runs, from (corner, rises) pairs, with each instance's Nx from sizes."""
    sizes = sizes or {}
    found = {}
    for corner, values in measured:
        for name, rise in values.items():
            group = group_of(name)
            if group not in found or rise > found[group].rise_k:
                found[group] = Heat(rise, corner.name, corner.vdd, name, corner.temp, sizes.get(name, 1))
    return found


def self_heating(record, folder, names=None):
    """The largest rise of each group at the hot corners and every supply."""
    table = corners.signoff_corners()
    chosen = [corner for corner in hot_corners(table) if names is None or corner.name in names]
    points = [dataclasses.replace(corner, vdd=vdd) for corner in chosen for vdd in SUPPLIES]
    jobs = [(record, point, Path(folder) / f"{point.name}_{point.vdd:g}") for point in points]
    sizes = {name: int(parameters.get("Nx", "1")) for name, _, model, parameters in netlist.instances(schematic(record)) if model == "npn13G2"}
    return hottest(zip(points, spread(rises, jobs)), sizes)


def junction_findings(heat):
    """Each group whose junction passes the model's range, the hottest first."""
    found = [
        Finding("junction", one.corner, one.vdd, one.device, one.junction_c, JUNCTION_MAX_C, "C")
        for one in heat.values()
        if one.junction_c > JUNCTION_MAX_C
    ]
    return sorted(found, key=lambda finding: -finding.value)


def judge_heat(heat):
    """The junction breaches, which end the sizing where the hottest ambient lies under the limit and could be held."""
    found = junction_findings(heat)
    if found and max(one.ambient_c for one in heat.values()) < JUNCTION_MAX_C:
        raise SizingError(found[0].describe())
    return found


def worst(found):
    """The first check in the order of the findings, and its largest breach."""
    order = ("equation (1)", "headroom", "breakdown", "mos stress", "standby stress", "supply current")
    return min(found, key=lambda finding: (order.index(finding.check), -abs(finding.value - finding.limit)))


def load_frontier(path=FRONTIER):
    """The frontier's points as tables of their columns, read by the frontier study's own reader."""
    from .frontier import read_table

    return [dataclasses.asdict(row) for row in read_table(path)]


def least_bandwidth(point):
    return min(point["bw_slow_hot_ghz"], point["bw_gain_low_ghz"])


def largest_offset(point):
    return max(point["offset_slow_hot_mv"], point["offset_gain_low_mv"])


def choose(points, rows):
    """Gain and bandwidth first, then offset at 125 C: the widest point within the offset aim, else the least offset;
    where no point meets bandwidth, the widest that meets gain. Only a Q1 count that the layout draws as a common
    centroid is taken."""
    from .layout.generator import common_centroid

    drawn = [point for point in points if common_centroid(int(point["q1"]))]
    if not drawn:
        raise SizingError("centroid check fails: no point of the frontier has a Q1 count that the layout draws as a common centroid")
    gaining = [point for point in drawn if point["gain_gain_low_db"] >= rows["gain"]["min"]]
    if not gaining:
        raise SizingError(f"gain check fails at {GAIN_CORNER}: no point of the frontier gives {rows['gain']['min']:g} dB")
    wide = [point for point in gaining if least_bandwidth(point) >= rows["bandwidth"]["min"]]
    held = [point for point in wide if largest_offset(point) <= OFFSET_AIM_MV]
    if held:
        return max(held, key=lambda point: (least_bandwidth(point), -largest_offset(point))), True
    if wide:
        return min(wide, key=lambda point: (largest_offset(point), -least_bandwidth(point))), True
    return max(gaining, key=lambda point: (least_bandwidth(point), -largest_offset(point))), False


def point_of(chosen):
    return sizing.Point(q1=int(chosen["q1"]), q1_nx=int(chosen["q1_nx"]), q2=int(chosen["q2"]), q3=int(chosen["q3"]), tail_ma=chosen["tail_ma"])


@dataclass
class Sizing:
    records: dict
    report: str


def size(source_ohm, folder, frontier=FRONTIER, wiring=None, limits_path=corners.LIMITS):
    """The sizing procedure: counts from the frontier, Rc from the gain, C from the peaking, then the dc checks."""
    rows = limits(limits_path)
    folder = Path(folder)
    points = load_frontier(frontier)
    pairs = load_wiring(wiring or WIRING)
    chosen, wide = choose(points, rows)
    point = close_gain(point_of(chosen), source_ohm, folder / "gain", rows)

    # dc checks before C is chosen, since C does not move the operating point
    confirm(sizing.size(source_ohm, "pcf_stage", point), folder / "confirm" / "biased", rows)
    point = pick_feedback(point, source_ohm, pairs, folder / "feedback")
    records = {cell: sizing.size(source_ohm, cell, point) for cell in ("pcf_stage", "cdp_stage")}
    heat = {}
    for cell, record in records.items():
        confirm(record, folder / "confirm" / cell, rows)
        heat[cell] = self_heating(record, folder / "heat" / cell)
        judge_heat(heat[cell])
        record["self_heating"] = {
            "ambient_c": next(iter(heat[cell].values())).ambient_c,
            "rise_k": {group: round(one.rise_k, 2) for group, one in sorted(heat[cell].items())},
        }
    figures = {}
    for name in (GAIN_CORNER, BANDWIDTH_CORNER, PEAKING_CORNER):
        figures[name] = run(wired_deck("ac.sp", records["pcf_stage"], corners.find(name), pairs), folder / "figures" / name, ("gain_db", "bw_ghz", "peaking_db"))
    overshoot = overshoot_pct(point, source_ohm, pairs, folder / "figures" / "step")
    loop = check_loop(records["pcf_stage"], pairs, largest_offset(chosen), folder / "loop")
    sources = (Path(frontier), Path(wiring or WIRING))
    return Sizing(records, report(source_ohm, sources, point, chosen, wide, rows, figures, overshoot, loop, heat["pcf_stage"]))


def report(source_ohm, sources, point, chosen, wide, rows, figures, overshoot, loop, heat):
    aim = OFFSET_AIM_MV
    lines = [
        f"# Sizing of pcf_stage at {source_ohm:g} ohm",
        "",
        f"Generated by `cedar-peak size --source {source_ohm:g}` from {sources[0]} and {sources[1]}. The figures are ngspice runs of the schematic with the lumped wiring of the last extraction.",
        "",
        "| step | result |",
        "|---|---|",
        f"| counts from the frontier | {point.q1} Q1, {point.cascodes} Q2 and {point.q3} Q3 a side, {point.tail_ma:g} mA tail, {point.follower_ma:g} mA a follower |",
        f"| bandwidth on the frontier's extraction | {least_bandwidth(chosen):.4g} GHz at the worse of slow_hot and gain_low, {'meeting' if wide else 'under'} the {rows['bandwidth']['min']:g} GHz row |",
        f"| offset on the frontier | {largest_offset(chosen):.4g} mV sigma at the worse of slow_hot and gain_low, {'within' if largest_offset(chosen) <= aim else 'over'} the {aim:g} mV aim |",
        f"| Rc from the gain at {GAIN_CORNER} | {point.rc_ohm:g} ohm, {figures[GAIN_CORNER]['gain_db']:.4g} dB against {rows['gain']['min'] + GAIN_MARGIN_DB:g} dB |",
        f"| C from the peaking at {PEAKING_CORNER} | {point.c_ff:g} fF, {figures[PEAKING_CORNER]['peaking_db']:.3g} dB and {overshoot:.3g}% overshoot |",
        f"| bandwidth at {BANDWIDTH_CORNER} | {figures[BANDWIDTH_CORNER]['bw_ghz']:.4g} GHz |",
        f"| dc checks | equation (1), V_CE from {rows['headroom']['min']:g} V to {rows['breakdown']['max']:g} V and MOS stress under {rows['mos_stress']['max']:g} V, biased and with ibias at zero, at every corner and at {', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V |",
        f"| loop's dominant pole | {loop.pole_hz / 1e3:.3g} kHz by hand, from the filter's rppd strings and the capacitor between them |",
        f"| loop crossover at {loop.ringing_corner}, the largest loop gain | {crossover_hz(loop.pole_hz, loop.corners[loop.ringing_corner]['loop_gain']) / 1e6:.3g} MHz, under {LOOP_CORNER_MHZ:g} MHz |",
        f"| loop's recovery at {loop.ringing_corner} | {loop.ringing_pct:.2g}% ringing after a 2 mV step, under {LOOP_RINGING_PCT:g}% |",
        f"| correction range at {STEERING_CORNER} | {STEERING_SIGMAS} sigma of {loop.sigma_mv:.3g} mV, the frontier's residual times 1 + L, steers {loop.steering:.0%} of the pair's tail, leaving {loop.gm_left:.0%} of its gm |",
        "",
        "| corner | loop gain | high-pass corner (MHz) |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {values['loop_gain']:.3g} | {values['hp_mhz']:.3g} |" for name, values in loop.corners.items()]

    # self-heating at the hot corners
    breaches = junction_findings(heat)
    ambient = max(one.ambient_c for one in heat.values())
    lines += [
        "",
        f"The junction check takes each npn13G2 group's largest rise at the hot corners and {', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V. "
        f"It ends the sizing only where the ambient lies under the model's {JUNCTION_MAX_C:g} C, since at an ambient of {ambient:g} C "
        "every junction that dissipates passes it.",
        "",
        "| group | Nx | rise (K) | junction (C) | where |",
        "|---|---|---|---|---|",
    ]
    for group, one in sorted(heat.items(), key=lambda item: -item[1].rise_k):
        lines.append(f"| {group} | {one.nx} | {one.rise_k:.2f} | {one.junction_c:.1f} | {one.device} at {one.corner}, {one.vdd:g} V |")
    if breaches:
        lines += ["", f"{len(breaches)} of {len(heat)} groups pass {JUNCTION_MAX_C:g} C, the hottest {breaches[0].device} at {breaches[0].value:.1f} C."]
    return "\n".join(lines) + "\n"
