import json
import math
import os
import tempfile
from pathlib import Path


class InputError(Exception):
    pass


RESISTOR = {"w_um": float, "l_um": float, "count": int}
CAPACITOR = {"w_um": float, "l_um": float}
NPN = {"count": int, "nx": int}
MOS = {"finger_w_um": float, "l_um": float, "fingers": int, "count": int}
# a table of numbers by group name, such as the rise of each npn13G2 group
BY_GROUP = "by group"

SCHEMA = {
    "cell": str,
    "generated_by": str,
    "source_ohm": float,
    "vcc_v": float,
    "ibias_ua": float,
    "tail_ma": float,
    "follower_ma": float,
    "q1": NPN,
    "q2": NPN,
    "q3": NPN,
    "rc": RESISTOR,
    "c": CAPACITOR,
    "sink": {"series": RESISTOR, "cascode": NPN, "mos": MOS},
    "tail": {"cascode": NPN, "mos": MOS},
    "mirror": MOS,
    "reference": {
        "top": RESISTOR,
        "drop": RESISTOR,
        "diode": NPN,
        "bypass": CAPACITOR,
    },
    "vcas": {"top": RESISTOR, "drop": RESISTOR, "diode": NPN, "bypass": CAPACITOR},
    "loop": {
        "filter": {"resistor": RESISTOR, "capacitor": CAPACITOR},
        "amplifier": {"count": int, "nx": int, "tap": RESISTOR, "load": RESISTOR, "cascode": NPN, "mos": MOS},
        "follower": {"count": int, "nx": int, "feed": RESISTOR, "series": RESISTOR, "cascode": NPN, "mos": MOS},
        "correction": {"count": int, "nx": int, "cascode": NPN, "mos": MOS, "bypass": CAPACITOR},
    },
    "layout": {"q1_dummies": int, "q3_dummies": int},
    "self_heating": {"ambient_c": float, "rise_k": BY_GROUP},
}

# A record drawn up without the sizing's ngspice runs, as the frontier's points are, has no self_heating.
OPTIONAL = {"c", "self_heating"}
CELLS = ("pcf_stage", "cdp_stage")


def check(record, schema=SCHEMA, where="record"):
    if not isinstance(record, dict):
        raise InputError(f"{where} is not a table")
    for key in record:
        if key not in schema:
            raise InputError(f"{where} has an unknown field '{key}'")
    for key, kind in schema.items():
        name = f"{where}.{key}"
        if key not in record:
            if where == "record" and key in OPTIONAL:
                continue
            raise InputError(f"{name} is missing")
        value = record[key]
        if isinstance(kind, dict):
            check(value, kind, name)
        elif kind == BY_GROUP:
            if not isinstance(value, dict) or not value:
                raise InputError(f"{name} is not a table of groups")
            for group, number in value.items():
                if not group or isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number < 0:
                    raise InputError(f"{name}.{group} is not a number of zero or more: {number!r}")
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise InputError(f"{name} is not a name: {value!r}")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{name} is not a number: {value!r}")
            if kind is int and value != int(value):
                raise InputError(f"{name} is not a whole count: {value!r}")
            if value <= 0 and not (kind is int and key.endswith("dummies") and value == 0):
                raise InputError(f"{name} must be greater than zero, not {value!r}")
    if where == "record":
        if record["cell"] not in CELLS:
            raise InputError(f"record.cell is '{record['cell']}', not one of {', '.join(CELLS)}")
        if (record["cell"] == "pcf_stage") != ("c" in record):
            raise InputError("record.c is given for pcf_stage and left out for cdp_stage")
    return record


def read_text(path, what):
    """The text of an input file; one that cannot be read is named with what it is."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise InputError(f"{what} {path} cannot be read: {error.strerror}") from None


def load(path):
    path = Path(path)
    text = read_text(path, "sizing record")
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(f"sizing record {path} is not JSON: {error.msg} at line {error.lineno}") from None
    try:
        return check(record)
    except InputError as error:
        raise InputError(f"sizing record {path}: {error}") from None


def write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def dump(record):
    return json.dumps(check(record), indent=2) + "\n"
