import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .record import InputError

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# A guard against a hung simulator only. Every run here takes seconds.
HANG_SECONDS = 600

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    if not Path(root, "ihp-sg13g2").is_dir():
        raise InputError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
    return Path(root)


def models():
    return kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def number(text):
    """A SPICE number with an optional scale suffix and unit, such as 4.01e-15, 16f or 1.87u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise InputError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse(text, names, where):
    """The values printed as 'name = value' for each of names; complex values come as 're,im'."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{where}: ngspice printed no value of {name}")
        parts = found[name].split(",")
        try:
            numbers = [float(part) for part in parts]
        except ValueError:
            raise SimulationError(f"{where}: {name} = {found[name]} is not a number") from None
        if len(numbers) > 2 or not all(math.isfinite(value) for value in numbers):
            raise SimulationError(f"{where}: {name} = {found[name]} is not a finite value")
        values[name] = complex(*numbers) if len(numbers) == 2 else numbers[0]
    return values


def run(deck, folder, names=()):
    """Run one deck in its own folder on one thread, and return the named values it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=HANG_SECONDS
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice did not finish within {HANG_SECONDS} s") from None
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"^\s*(error|fatal)\b", line, re.I)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"ngspice exited with {done.returncode}"
        raise SimulationError(f"{folder}: {reason}")
    return parse(done.stdout, names, folder)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def spread(function, jobs):
    """Call function on each job, as many at once as there are cores; each job starts its own ngspice or extractor."""
    jobs = list(jobs)
    if len(jobs) <= 1:
        return [function(*job) for job in jobs]
    with ThreadPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        return list(pool.map(lambda job: function(*job), jobs))
