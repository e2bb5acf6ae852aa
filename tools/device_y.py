import math
import sys
from pathlib import Path

import numpy

from cedar_peak import corners, devices, nodal, spice

START_HZ = 1e9
STOP_HZ = 100e9
POINTS_PER_DECADE = 10


def deck(bias, header):
    """One npn13G2 at the bias, with what the nodal model reads of it and its y-parameters over the band."""
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    lines = devices.probes("xq", "q")
    lines += [
        "set wr_singlescale",
        "alter vb acmag = 1",
        sweep,
        "let y11 = -i(vb)",
        "let y21 = -i(vc)",
        "wrdata base.txt y11 y21",
        "alter vb acmag = 0",
        "alter vc acmag = 1",
        sweep,
        "let y12 = -i(vb)",
        "let y22 = -i(vc)",
        "wrdata collector.txt y12 y22",
        "echo done = 1",
        ".endc",
        ".end",
        "",
    ]
    return devices.biased(bias, header) + "\n".join(lines)


def read_pair(path):
    """Frequencies and the two complex columns that wrdata wrote."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: the y-parameters cannot be read: {error}") from None
    if table.shape[1] != 5 or len(table) < 2:
        raise spice.SimulationError(f"{path}: the y-parameters do not have five columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def model_y(device, hertz):
    """The two-port y-parameters of one instance placed as the nodal model places it, emitter and substrate grounded."""
    network = nodal.Network()
    nodal.place(network, "q", "c", "b", nodal.GROUND, device)
    conductance, capacitance = network.matrices()
    ports = [network.nodes.index("b"), network.nodes.index("c")]
    rest = [index for index in range(len(network.nodes)) if index not in ports]
    found = []
    for value in hertz:
        matrix = conductance + 2j * math.pi * value * capacitance
        outer = matrix[numpy.ix_(ports, ports)]
        found.append(outer - matrix[numpy.ix_(ports, rest)] @ numpy.linalg.solve(matrix[numpy.ix_(rest, rest)], matrix[numpy.ix_(rest, ports)]))
    return numpy.array(found)


def compare(bias, corner, folder):
    """The largest relative error of each y-parameter of the nodal instance against ngspice's, over the band."""
    folder = Path(folder)
    values = spice.run(deck(bias, corners.header(corner)), folder, tuple(devices.probe_names("q")) + ("done",))
    device = devices.intrinsic(values, "q")
    hertz, y11, y21 = read_pair(folder / "base.txt")
    _, y12, y22 = read_pair(folder / "collector.txt")
    simulated = numpy.stack([numpy.stack([y11, y12], axis=-1), numpy.stack([y21, y22], axis=-1)], axis=-2)
    error = numpy.abs(model_y(device, hertz) - simulated) / numpy.abs(simulated)
    return {name: float(error[:, row, column].max()) for name, (row, column) in {"y11": (0, 0), "y12": (0, 1), "y21": (1, 0), "y22": (1, 1)}.items()}


def main(folder):
    cases = [("tt", 0.56e-3, 0.6, 1), ("tt", 0.56e-3, 1.05, 1), ("slow_hot", 0.5e-3, 0.55, 1), ("slow_hot", 1e-3, 1.2, 2), ("fast_cold", 0.6e-3, 0.6, 1)]
    print("| corner | I_C mA | V_CE V | Nx | y11 % | y12 % | y21 % | y22 % |")
    print("|---|---|---|---|---|---|---|---|")
    for name, current, voltage, nx in cases:
        found = compare(devices.Bias(current, voltage, nx), corners.find(name), Path(folder) / f"{name}_{current * 1e3:g}_{voltage:g}_{nx}")
        print(f"| {name} | {current * 1e3:g} | {voltage:g} | {nx} | " + " | ".join(f"{found[key] * 100:.2f}" for key in ("y11", "y12", "y21", "y22")) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/device_y.py RUN_FOLDER")
    main(sys.argv[1])
