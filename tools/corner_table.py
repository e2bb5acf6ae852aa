import csv
import re
import sys
from pathlib import Path

ROWS = {
    "gain": ("gain", "dB"),
    "bandwidth": ("bandwidth", "GHz"),
    "peaking": ("peaking", "dB"),
    "supply_current": ("supply current", "mA"),
    "headroom": ("least V_CE", "V"),
    "breakdown": ("largest V_CE", "V"),
    "mos_stress": ("MOS stress", "V"),
    "standby_stress": ("MOS stress, ibias at zero", "V"),
    "psrr": ("least PSRR of the samples", "dB"),
    "offset": ("offset sigma", "mV"),
    "stability": ("overshoot", "%"),
    "loop_corner": ("loop's high-pass corner", "MHz"),
    "loop_stability": ("ringing of the loop's recovery", "%"),
}
LEAST = ("headroom", "psrr")
CORNERS = ("tt", "slow_hot", "fast_cold", "gain_low", "peak_high")


def read(path):
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"corner_table: {path} has no row, where and value columns")
        for entry in reader:
            if entry["row"] not in ROWS:
                continue
            where = entry["where"]
            corner = re.split(r"[ ,]", where, maxsplit=1)[0]
            supply = where.partition(" vdd=")[2] or ("" if " sample " in where else "3.3")
            try:
                value = float(entry["value"])
            except ValueError:
                raise SystemExit(f"corner_table: {path}: '{entry['value']}' of {entry['row']} is not a number") from None
            values.setdefault((entry["row"], corner), []).append((supply, value))
    return values


def cell(found, row):
    if not found:
        return "not run"
    if len(found) == 1:
        return f"{found[0][1]:.3g}"
    pick = min if row in LEAST else max
    supply, value = pick(found, key=lambda pair: pair[1])
    return f"{value:.3g} at {supply} V" if supply else f"{value:.3g} of {len(found)}"


def table(values):
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row, (label, unit) in ROWS.items():
        lines.append(f"| {label} | {unit} | " + " | ".join(cell(values.get((row, corner), []), row) for corner in CORNERS) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/corner_table.py build/signoff/pcf_stage/spec/values.csv")
    source = Path(sys.argv[1])
    if not source.is_file():
        raise SystemExit(f"corner_table: there is no file {source}")
    sys.stdout.write(table(read(source)))
