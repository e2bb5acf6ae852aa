import sys
import time
from pathlib import Path

from cedar_peak import model, predict

EVALUATIONS = 1000
SIMULATIONS = 3


def main(folder):
    folder = Path(folder)
    parameters, header, schematic, circuit = predict.schematic_parameters("tt", folder)

    start = time.perf_counter()
    model.derivation()
    derivation = time.perf_counter() - start

    start = time.perf_counter()
    for _ in range(EVALUATIONS):
        model.predict(parameters)
        model.poles(parameters)
    evaluation = (time.perf_counter() - start) / EVALUATIONS

    # one at a time, so that each ngspice run has a core to itself
    start = time.perf_counter()
    for index in range(SIMULATIONS):
        predict.simulate(header, schematic, circuit, folder / f"ac{index}")
    simulation = (time.perf_counter() - start) / SIMULATIONS

    print(f"sympy derivation, once a process: {derivation:.3g} s")
    print(f"model evaluation, mean of {EVALUATIONS}: {evaluation * 1e3:.3g} ms")
    print(f"ngspice .ac of the schematic, mean of {SIMULATIONS}: {simulation:.3g} s")
    print(f"ngspice .ac over model evaluation: {simulation / evaluation:.0f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/model_speed.py RUN_FOLDER")
    main(sys.argv[1])
