import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners
from .predict import PENDING, pending_keys
from .record import InputError, write_text

VALUES = Path("build/signoff/pcf_stage/spec/values.csv")
PEX = Path("build/pex")
BENCHES = ("ac", "dc")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float = -math.inf
    most: float = math.inf

    def holds(self, value):
        return self.least <= value <= self.most

    def limit(self):
        return " and ".join(part for part in (f"at least {self.least:g}" if self.least > -math.inf else "", f"at most {self.most:g}" if self.most < math.inf else "") if part)


@dataclass(frozen=True)
class Entry:
    row: Row
    corner: str
    signoff: float
    design: float

    @property
    def key(self):
        return f"{self.row.name}:{self.corner}"

    def disagrees(self):
        return self.row.holds(self.signoff) != self.row.holds(self.design)


def rows(limits=corners.LIMITS, figures=None):
    """The binding rows of the specification whose figure the design-loop benches print, with their limits."""
    try:
        with open(limits, "rb") as handle:
            specification = tomllib.load(handle)
    except OSError as error:
        raise InputError(f"cannot read the specification {limits}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"the specification {limits} is garbled: {error}") from None
    found = []
    for spec in specification.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench not in BENCHES or spec.get("stretch") or (figures is not None and figure not in figures):
            continue
        found.append(Row(spec["name"], figure, spec.get("min", -math.inf), spec.get("max", math.inf)))
    if not found:
        raise InputError(f"{limits} has no binding row that the ac and dc benches print")
    return found


def read_design(path):
    """The design-loop table that `cedar-peak extract` writes: corner to figure to value, and the extractor's name."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise InputError(f"cannot read the design-loop table {path}: {error.strerror}; run cedar-peak extract first") from None
    if len(lines) < 3:
        raise InputError(f"{path} holds no table")
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if head[:2] != ["corner", "extractor"]:
        raise InputError(f"{path} does not start with the corner and extractor columns")
    table, extractors = {}, set()
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise InputError(f"{path}: the line '{line}' has {len(cells)} cells, not {len(head)}")
        try:
            table[cells[0]] = {name: float(cell) for name, cell in zip(head[2:], cells[2:])}
        except ValueError:
            raise InputError(f"{path}: the line '{line}' holds a figure that is no number") from None
        extractors.add(cells[1])
    if len(extractors) != 1:
        raise InputError(f"{path} mixes the extractors {', '.join(sorted(extractors))}")
    return table, extractors.pop()


def read_signoff(path):
    """The sign-off's figure of each row at each corner at the nominal supply, from its values.csv."""
    try:
        with open(path, newline="") as handle:
            found = list(csv.DictReader(handle))
    except OSError as error:
        raise InputError(f"cannot read the sign-off's values {path}: {error.strerror}; run signoff first") from None
    if not found or not {"row", "where", "value"} <= set(found[0]):
        raise InputError(f"{path} has no row, where and value columns")
    values = {}
    for line in found:
        if " " in line["where"]:
            continue
        try:
            values[line["row"], line["where"]] = float(line["value"])
        except (TypeError, ValueError):
            raise InputError(f"{path}: {line['row']} at {line['where']} is no number: {line['value']!r}") from None
    return values


def entries(specification, design, signoff):
    """Both extractions' figure of each row at each corner of the design-loop table."""
    found = []
    for corner, figures in design.items():
        for row in specification:
            if row.figure not in figures:
                raise InputError(f"the design-loop table has no {row.figure} at {corner}")
            if (row.name, corner) not in signoff:
                raise InputError(f"the sign-off's values have no {row.name} at {corner}")
            found.append(Entry(row, corner, signoff[row.name, corner], figures[row.figure]))
    return found


def judge(found, listed, cell):
    """Disagreements that signoff/pending lacks, and rows of this comparison there that no longer disagree."""
    prefix = f"miss:extract:{cell}:"
    misses = {prefix + entry.key for entry in found if entry.disagrees()}
    ours = {key for key in listed if key.startswith(prefix)}
    return sorted(misses - ours), sorted(ours - misses)


def report(cell, extractor, found):
    lines = [
        f"| row | corner | sign-off, Magic with resistance | design loop, {extractor} | limit | both agree |",
        "|---|---|---|---|---|---|",
    ]
    for entry in found:
        agree = "no" if entry.disagrees() else "yes"
        lines.append(f"| {entry.row.name} | {entry.corner} | {entry.signoff:.4g} | {entry.design:.4g} | {entry.row.limit()} | {agree} |")
    return f"# {cell}: sign-off netlist against the design-loop netlist\n\n" + "\n".join(lines) + "\n"


def compare(cell, values=VALUES, pex=PEX, limits=corners.LIMITS, pending=PENDING):
    design, extractor = read_design(Path(pex) / cell / "table.md")
    figures = set().union(*design.values())
    found = entries(rows(limits, figures), design, read_signoff(values))
    text = report(cell, extractor, found)
    write_text(Path(pex) / cell / "compare.md", text)
    return text, judge(found, pending_keys(pending), cell)
