import tomllib
from dataclasses import dataclass
from pathlib import Path

from .record import InputError, read_text
from .spice import models

LIMITS = Path("signoff/pcf_stage.limits.toml")
LEVELS = ("typ", "bcs", "wcs")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    temp: float = 27.0
    vdd: float = 3.3


def read_table(path, what):
    """A TOML file of the specification, parsed; one that cannot be read or parsed is named with what it is."""
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{what} {path} is not TOML: {error}") from None


def signoff_corners(path=LIMITS):
    """The corners of the locked specification, by name."""
    path = Path(path)
    table = read_table(path, "corner table")
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"],
                process=entry["process"],
                res=entry.get("res", "typ"),
                cap=entry.get("cap", "typ"),
                hbt=entry.get("hbt", "typ"),
                temp=float(entry["temp"]),
                vdd=float(entry["vdd"]),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"corner table {path} has a corner without a valid {error}") from None
        if corner.process not in PROCESSES or not {corner.res, corner.cap, corner.hbt} <= set(LEVELS):
            raise InputError(f"corner table {path}: corner {corner.name} names a model corner the kit does not have")
        found[corner.name] = corner
    if not found:
        raise InputError(f"corner table {path} has no [[corner]]")
    return found


def pairings():
    """The nine pairings of cornerHBT and cornerRES at 27 C, with typical MOS and capacitors."""
    return {f"hbt_{hbt}-res_{res}": Corner(f"hbt_{hbt}-res_{res}", res=res, hbt=hbt) for hbt in LEVELS for res in LEVELS}


def find(name, path=LIMITS):
    known = pairings()
    if name not in known:
        known = signoff_corners(path) | known
    if name not in known:
        raise InputError(f"unknown corner '{name}'; the corners are {', '.join(known)}")
    return known[name]


def header(corner, seed=None):
    """The model and temperature lines of a deck at the corner, in the order the sign-off writes them.

    A seed of 1 or more draws one mismatch sample from the kit's mismatch sections, as the sign-off
    draws sample N with seed N.
    """
    folder = models()
    if seed is not None and not (isinstance(seed, int) and seed >= 1):
        raise InputError(f"a mismatch seed is a whole number of 1 or more, not {seed!r}")
    end = "_mismatch" if seed else ""
    lines = [
        f"* {corner.name}" + (f" sample {seed}" if seed else ""),
        f".lib {folder / 'cornerMOSlv.lib'} mos_{corner.process}{end}",
        f".lib {folder / 'cornerMOShv.lib'} mos_{corner.process}{end}",
        f".lib {folder / 'cornerRES.lib'} res_{corner.res}{end}",
        f".lib {folder / 'cornerCAP.lib'} cap_{corner.cap}{end}",
        f".lib {folder / 'cornerHBT.lib'} hbt_{corner.hbt}{end}",
        f".lib {folder / 'cornerDIO.lib'} dio_{corner.process if corner.process in ('tt', 'ss', 'ff') else 'tt'}",
    ]
    if seed:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
