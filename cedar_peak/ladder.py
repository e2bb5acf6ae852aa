import re
from pathlib import Path

from .record import InputError
from .spice import SimulationError, run

# The first rung keeps the sign-off's .option line and each later one changes one setting of it. The one run of the
# stage's manual that failed on the first rung found its operating point on each of the others, within 1.3 uV of offset.
RUNGS = ({}, {"pivrel": "0.1"}, {"gminfactor": "10"}, {"rshunt": "1e11"})

OPTION = re.compile(r"^\.options?\s", re.I)
TROUBLE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|interrupted due to error|timestep too small|simulation\(s\) aborted", re.I)
FIGURE = r"^\s*{}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)"


def options(line, change):
    """The .option line with the keys of change set, each in place of its old value or added at the end."""
    words = line.split()
    keys = [word.split("=", 1)[0].lower() for word in words]
    for key, value in change.items():
        if key in keys:
            words[keys.index(key)] = f"{key}={value}"
        else:
            words.append(f"{key}={value}")
    return " ".join(words)


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read the {what} {path} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(f"the {what} {path} is not text") from None


def decks(deck_path, netlist_path, header_path):
    """The deck of each rung: the header with its .option line changed, the netlist, and the bench below its title."""
    bench = read(deck_path, "bench deck").splitlines()
    read(netlist_path, "netlist")
    header = read(header_path, "corner header").splitlines()
    if not bench or not bench[0].startswith("*"):
        raise InputError(f"the bench deck {deck_path} does not open with a title line")
    if not any(line.strip().lower() == ".end" for line in bench):
        raise InputError(f"the bench deck {deck_path} has no .end")
    found = [number for number, line in enumerate(header) if OPTION.match(line)]
    if len(found) != 1:
        raise InputError(f"the corner header {header_path} holds {len(found)} .option lines, not one")

    made = []
    for change in RUNGS:
        lines = list(header)
        lines[found[0]] = options(lines[found[0]], change)
        made.append("\n".join(lines + [f".include {Path(netlist_path).resolve()}"] + bench[1:]) + "\n")
    return made


def figures(text, names, where):
    trouble = next((line.strip() for line in text.splitlines() if TROUBLE.search(line)), None)
    if trouble:
        raise SimulationError(f"{where}: {trouble}")
    values = {}
    for name in names:
        pattern = re.compile(FIGURE.format(re.escape(name)))
        found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
        if not found:
            raise SimulationError(f"{where}: ngspice printed no value of {name}")
        values[name] = found[-1]
    return values


def bench(deck_path, netlist_path, header_path, folder, names):
    """The figures of the first rung whose run ends clean, and that rung's number."""
    if not names:
        raise InputError("name at least one figure to take from the bench")
    reasons = []
    for number, deck in enumerate(decks(deck_path, netlist_path, header_path), 1):
        where = Path(folder) / f"rung_{number}"
        try:
            run(deck, where)
            return figures((where / "run.out").read_text(errors="replace"), names, where), number
        except SimulationError as error:
            reasons.append(str(error).splitlines()[0])
    raise SimulationError(f"no rung of the solver ladder ran {deck_path} clean; the first said {reasons[0]}")
