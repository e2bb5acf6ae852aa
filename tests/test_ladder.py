from pathlib import Path

import pytest

from cedar_peak import cli, ladder
from cedar_peak.record import InputError
from cedar_peak.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
HEADER = """* tt sample 5
.lib /kit/cornerHBT.lib hbt_typ_mismatch
.option seed=5 klu gmin=1e-11 gminfactor=2 rshunt=1e12
.temp 27
.param vdd=3.3
"""


@pytest.fixture
def inputs(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(".subckt pcf_stage inp inn outp outn ibias vcc vee\n.ends pcf_stage\n")
    return tmp_path


def arguments(folder, deck=ROOT / "benches" / "offset.sp"):
    return deck, folder / "cells.spice", folder / "header.spice", folder / "run"


def fake_runs(monkeypatch, outputs):
    """Stand in for ngspice: rung N prints outputs[N - 1], and None raises as a failed run does."""
    started = []

    def fake_run(deck, folder, names=()):
        started.append(deck)
        text = outputs[len(started) - 1]
        if text is None:
            raise SimulationError(f"{folder}: Error: The operating point could not be simulated successfully.")
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.out").write_text(text)
        return {}

    monkeypatch.setattr(ladder, "run", fake_run)
    return started


def test_an_option_is_replaced_in_place_and_a_new_one_added():
    line = ".option seed=5 klu gmin=1e-11 gminfactor=2 rshunt=1e12"
    assert ladder.options(line, {"gminfactor": "10"}) == ".option seed=5 klu gmin=1e-11 gminfactor=10 rshunt=1e12"
    assert ladder.options(line, {"pivrel": "0.1"}) == line + " pivrel=0.1"
    assert ladder.options(".option seed=5 RSHUNT=1e12", {"rshunt": "1e11"}) == ".option seed=5 rshunt=1e11"


def test_each_rung_changes_only_the_option_line(inputs):
    made = ladder.decks(*arguments(inputs)[:3])
    assert len(made) == len(ladder.RUNGS)
    first = made[0].splitlines()
    assert first[2] == ".option seed=5 klu gmin=1e-11 gminfactor=2 rshunt=1e12"
    assert f".include {(inputs / 'cells.spice').resolve()}" in first
    assert not any(line.startswith("* offset:") for line in first)
    for deck, change in zip(made[1:], ladder.RUNGS[1:]):
        lines = deck.splitlines()
        assert [line for line, other in zip(lines, first) if line != other] == [ladder.options(first[2], change)]


def test_the_first_clean_rung_gives_the_figure(inputs, monkeypatch):
    started = fake_runs(monkeypatch, [None, "vos_mv = -0.303278\n", "vos_mv = 9\n", "vos_mv = 9\n"])
    assert ladder.bench(*arguments(inputs), ["vos_mv"]) == ({"vos_mv": "-0.303278"}, 2)
    assert len(started) == 2


def test_a_clean_first_rung_runs_no_other(inputs, monkeypatch):
    started = fake_runs(monkeypatch, ["vos_mv = 0.151325\n", None, None, None])
    assert ladder.bench(*arguments(inputs), ["vos_mv"]) == ({"vos_mv": "0.151325"}, 1)
    assert len(started) == 1


def test_a_run_that_prints_an_error_beside_its_figure_is_no_clean_run(inputs, monkeypatch):
    fake_runs(monkeypatch, ["Error: Transient op failed, timestep too small\nvos_mv = 337.3\n", "vos_mv = 0.15\n", None, None])
    assert ladder.bench(*arguments(inputs), ["vos_mv"]) == ({"vos_mv": "0.15"}, 2)


def test_a_measured_figure_is_read_without_its_abscissa(inputs, monkeypatch):
    fake_runs(monkeypatch, ["psrr_db             =  4.283905e+01 at=  3.981072e+05\n"] * 4)
    assert ladder.bench(*arguments(inputs, ROOT / "benches" / "psrr.sp"), ["psrr_db"]) == ({"psrr_db": "4.283905e+01"}, 1)


@pytest.mark.parametrize("printed", ["", "vos_mv = nan\n", "vos_mv = \n", "gain = 3\n"])
def test_a_missing_or_garbled_figure_fails_every_rung(inputs, monkeypatch, printed):
    fake_runs(monkeypatch, [printed] * 4)
    with pytest.raises(SimulationError, match="no rung of the solver ladder"):
        ladder.bench(*arguments(inputs), ["vos_mv"])


def test_when_every_rung_fails_the_first_reason_is_given(inputs, monkeypatch):
    fake_runs(monkeypatch, [None] * 4)
    with pytest.raises(SimulationError, match="rung_1: Error: The operating point"):
        ladder.bench(*arguments(inputs), ["vos_mv"])


@pytest.mark.parametrize("header, message", [
    (HEADER.replace(".option", "*option"), "0 .option lines"),
    (HEADER + ".options reltol=1e-4\n", "2 .option lines"),
    (b"\xff\xfe", "is not text"),
])
def test_a_garbled_header_fails(inputs, header, message):
    path = inputs / "header.spice"
    path.write_bytes(header) if isinstance(header, bytes) else path.write_text(header)
    with pytest.raises(InputError, match=message):
        ladder.decks(*arguments(inputs)[:3])


@pytest.mark.parametrize("text, message", [("xdut inp inn\n.end\n", "title line"), ("* offset\nxdut inp inn\n", "no .end")])
def test_a_garbled_deck_fails(inputs, text, message):
    (inputs / "deck.sp").write_text(text)
    with pytest.raises(InputError, match=message):
        ladder.decks(inputs / "deck.sp", inputs / "cells.spice", inputs / "header.spice")


@pytest.mark.parametrize("missing", ["cells.spice", "header.spice"])
def test_a_missing_input_fails(inputs, missing):
    (inputs / missing).unlink()
    with pytest.raises(InputError, match="cannot read"):
        ladder.decks(*arguments(inputs)[:3])


def test_the_command_prints_the_figure_and_the_rung(inputs, monkeypatch, capsys):
    fake_runs(monkeypatch, [None, None, "vos_mv = -0.3\n", None])
    deck, netlist, header, folder = arguments(inputs)
    command = ["bench", str(deck), "--figures", "vos_mv", "--netlist", str(netlist), "--header", str(header), "--folder", str(folder)]
    assert cli.main(command) == 0
    assert capsys.readouterr().out.splitlines() == ["vos_mv = -0.3", "the operating point came from solver rung 3 of 4"]


def test_the_command_fails_in_one_line_when_every_rung_fails(inputs, monkeypatch, capsys):
    fake_runs(monkeypatch, [None] * 4)
    deck, netlist, header, folder = arguments(inputs)
    command = ["bench", str(deck), "--figures", "vos_mv", "--netlist", str(netlist), "--header", str(header), "--folder", str(folder)]
    assert cli.main(command) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "no rung of the solver ladder" in error


def test_the_command_needs_its_figures(inputs, capsys):
    deck, netlist, header, folder = arguments(inputs)
    assert cli.main(["bench", str(deck), "--netlist", str(netlist), "--header", str(header), "--folder", str(folder)]) == 2
