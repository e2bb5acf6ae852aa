import sys
import time
from pathlib import Path

from cedar_peak import model, nodal, predict

EVALUATIONS = 1000
NODAL_EVALUATIONS = 20
SIMULATIONS = 3


def main(folder):
    folder = Path(folder)
    parameters, placed, header, schematic, circuit = predict.schematic_models("tt", folder)

    start = time.perf_counter()
    model.derivation()
    derivation = time.perf_counter() - start

    start = time.perf_counter()
    for _ in range(EVALUATIONS):
        model.predict(parameters)
        model.poles(parameters)
    evaluation = (time.perf_counter() - start) / EVALUATIONS

    start = time.perf_counter()
    for _ in range(NODAL_EVALUATIONS):
        nodal.shown(nodal.predict(placed))
    nodal_evaluation = (time.perf_counter() - start) / NODAL_EVALUATIONS

    # one at a time, so that each ngspice run has a core to itself
    start = time.perf_counter()
    for index in range(SIMULATIONS):
        predict.simulate(header, schematic, circuit, folder / f"ac{index}")
    simulation = (time.perf_counter() - start) / SIMULATIONS

    print(f"sympy derivation, once a process: {derivation:.3g} s")
    print(f"model evaluation, mean of {EVALUATIONS}: {evaluation * 1e3:.3g} ms")
    print(f"nodal model evaluation, mean of {NODAL_EVALUATIONS}: {nodal_evaluation * 1e3:.3g} ms")
    print(f"ngspice .ac of the schematic, mean of {SIMULATIONS}: {simulation:.3g} s")
    print(f"ngspice .ac over model evaluation: {simulation / evaluation:.0f}")
    print(f"ngspice .ac over nodal model evaluation: {simulation / nodal_evaluation:.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/model_speed.py RUN_FOLDER")
    main(sys.argv[1])
