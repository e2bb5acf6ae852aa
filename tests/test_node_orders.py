import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import node_orders  # noqa: E402

NETLIST = """* two cells
.subckt pcf_stage inp inn outp outn ibias vcc vee
X0 a b vee rppd l=38.19u w=0.5u
+ b=0
X1 b c vee rppd l=38.19u w=0.5u b=0
X2 c vcc e vee npn13G2 Nx=1
X3 e ibias vee vee sg13_lv_nmos w=2.5u l=0.5u
.ends pcf_stage
"""


def test_order_zero_keeps_the_netlist():
    assert node_orders.shuffle(NETLIST, 0) == NETLIST


def test_shuffle_keeps_each_device_whole():
    text = node_orders.shuffle(NETLIST, 3)
    lines = text.splitlines()
    assert lines[1].startswith(".subckt") and lines[-1].startswith(".ends")
    assert sorted(lines) == sorted(NETLIST.splitlines())
    assert lines[lines.index("X0 a b vee rppd l=38.19u w=0.5u") + 1] == "+ b=0"
    assert [line[:2] for line in lines[2:-1] if line.startswith("X")] != ["X0", "X1", "X2", "X3"]


@pytest.mark.parametrize("text, says", [
    (NETLIST.replace(".ends pcf_stage\n", ""), "without its .ends"),
    ("* no cell\nX0 a b c rppd\n", "no .subckt"),
    (NETLIST.replace("X0 a b vee rppd l=38.19u w=0.5u\n", ""), "continuation line"),
])
def test_garbled_netlist_fails(text, says):
    with pytest.raises(SystemExit, match=says):
        node_orders.shuffle(text, 1)


def test_figures_are_read_with_trailing_words():
    log = "No. of Data Rows : 91\npsrr_db             =  4.283903e+01 at=  3.981072e+05\nvos_mv = -0.480221\n"
    assert node_orders.verdict(log) == {"psrr_db": 42.83903, "vos_mv": -0.480221}


@pytest.mark.parametrize("log", [
    "Error: The operating point could not be simulated successfully.\nvos_mv = 0.1\n",
    "doAnalyses: Timestep too small\nvos_mv = 0.1\n",
    "No. of Data Rows : 1\n",
    "",
])
def test_run_with_an_error_or_no_figure_fails(log):
    assert node_orders.verdict(log) is None


def test_deck_points_at_the_shuffled_netlist_and_adds_options(tmp_path):
    text = ".option seed=27 klu gmin=1e-11\n.include cells.spice\nxdut inp inn outp outn ibias vcc vee pcf_stage\n"
    out = node_orders.deck(text, tmp_path / "cells.spice", "gminfactor=3")
    assert ".option seed=27 klu gmin=1e-11 gminfactor=3\n" in out
    assert f".include {tmp_path / 'cells.spice'}\n" in out


def test_deck_of_the_solver_ladder_points_at_the_shuffled_netlist(tmp_path):
    text = ".option seed=27 klu\n.include /signoff/spec/offset/tt_sample_27/cells.spice\n.include /kit/models.lib\n"
    out = node_orders.deck(text, tmp_path / "cells.spice", "")
    assert out.splitlines()[1:] == [f".include {tmp_path / 'cells.spice'}", ".include /kit/models.lib"]


def test_deck_without_a_seed_fails(tmp_path):
    with pytest.raises(SystemExit, match="no .option seed"):
        node_orders.deck(".include cells.spice\n", tmp_path / "cells.spice", "")


def runs_folder(tmp_path, benches):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    for bench in benches:
        folder = tmp_path / "spec" / bench / "tt_sample_1"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(".option seed=1\n.include cells.spice\n")
    return tmp_path


def test_runs_of_one_bench_are_taken(tmp_path):
    folder = runs_folder(tmp_path, ["offset", "psrr"])
    assert [run.parent.parent.name for run in node_orders.mismatch_runs(folder, "psrr")] == ["psrr"]


def test_runs_of_the_solver_ladder_are_taken_from_their_first_rung(tmp_path):
    folder = tmp_path / "spec" / "psrr" / "tt_sample_1" / "rung_1"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".option seed=1\n")
    (folder.parent / "rung_2").mkdir()
    (folder.parent / "rung_2" / "run.sp").write_text(".option seed=1 pivrel=0.1\n")
    runs = node_orders.mismatch_runs(tmp_path)
    assert runs == [folder / "run.sp"]
    assert node_orders.home(runs[0]) == folder.parent


def test_runs_of_two_benches_without_a_name_fail(tmp_path):
    with pytest.raises(SystemExit, match="name one with --bench"):
        node_orders.mismatch_runs(runs_folder(tmp_path, ["offset", "psrr"]))


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no mismatch runs"):
        node_orders.mismatch_runs(runs_folder(tmp_path, []))


@pytest.mark.parametrize("status, figures", [(0, {"vos_mv": 0.25}), (1, None)])
def test_run_that_exits_non_zero_fails(tmp_path, monkeypatch, status, figures):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(f"#!/bin/sh\necho 'vos_mv = 0.25'\nexit {status}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert node_orders.run(tmp_path / "run", "* one run\n") == figures
