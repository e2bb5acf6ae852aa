import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cedar_peak import procedure, record  # noqa: E402

# the cascodes that carry 1 mA an instance, the hottest groups of the stage
CASCODES = (("sink", "cascode"), ("tail", "cascode"), ("loop", "correction", "cascode"))
SIZES = (1, 2, 4)


def with_nx(sized, nx):
    """A copy of the record with every cascode of CASCODES at the given Nx."""
    changed = copy.deepcopy(sized)
    changed.pop("self_heating", None)
    for path in CASCODES:
        part = changed
        for key in path:
            part = part[key]
        part["nx"] = nx
    return changed


def attempt(sized, nx, folder):
    heat = procedure.self_heating(with_nx(sized, nx), Path(folder) / f"nx{nx}")
    hot = max(heat.values(), key=lambda one: one.rise_k)
    return (
        f"cascodes at Nx={nx}: {hot.device} rises {hot.rise_k:.2f} K to {hot.junction_c:.1f} C at {hot.corner} and {hot.vdd:g} V, "
        f"Q1 {heat['Q1'].rise_k:.2f} K"
    )


def main():
    sized = record.load("cells/pcf_stage.json")
    for nx in SIZES:
        print(attempt(sized, nx, "build/junction_attempts"), flush=True)


if __name__ == "__main__":
    main()
