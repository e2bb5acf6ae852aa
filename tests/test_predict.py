import subprocess
import sys
from pathlib import Path

import pytest

from cedar_peak import cli, corners, model, predict
from cedar_peak.record import InputError

ROOT = Path(__file__).resolve().parent.parent

EXTRACTED = """* pcf_stage, extracted
.subckt pcf_stage inp inn outp outn ibias vcc vee
X1 c1p inp tail vee npn13g2 nx=1
X2 c1n inn tail vee npn13g2 nx=1
X3 c2p vcas c1p vee npn13g2 nx=1
X4 c2n vcas c1n vee npn13g2 nx=1
X5 vcc c2p outn vee npn13g2 nx=1
X6 vcc c2n outp vee npn13g2 nx=1
X7 outn c1p cap_cmim l=3.27u w=3.27u
X8 outp c1n cap_cmim l=3.27u w=3.27u
X9 c2p vcc vee rppd l=1.87u w=4u b=0
X10 c2n vcc vee rppd l=1.87u w=4u b=0
Cw0 c1p vee 10f
Cw1 c1n vee 10f
.ends
"""


def comparison(simulated_ghz, predicted_ghz, simulated_db=0.0, predicted_db=0.0, where="tt", variant="C"):
    return predict.Comparison(
        where,
        variant,
        model.Response(10.0, simulated_ghz, simulated_db),
        model.Response(10.0, predicted_ghz, predicted_db),
        [],
    )


def cell_with(*wiring):
    cell = predict.read_cell(EXTRACTED, "pcf_stage")
    cell.wiring = list(wiring)
    return predict.half_caps(cell)


@pytest.mark.parametrize("predicted, misses", [(11.99, False), (12.01, True), (8.01, False), (7.99, True)])
def test_bandwidth_error_just_inside_and_past_20_percent(predicted, misses):
    found = comparison(10.0, predicted)
    assert found.misses() is misses


@pytest.mark.parametrize(
    "simulated, predicted, misses",
    [(0.5, 0.699, False), (0.5, 0.701, True), (2.0, 2.398, False), (2.0, 2.402, True), (2.0, 1.602, False), (2.0, 1.598, True)],
)
def test_peaking_error_just_inside_and_past_20_percent(simulated, predicted, misses):
    found = comparison(10.0, 10.0, simulated, predicted)
    assert found.misses() is misses


@pytest.mark.parametrize("simulated, predicted", [(float("nan"), 10.0), (10.0, float("nan"))])
def test_response_without_a_bandwidth_misses(simulated, predicted):
    assert comparison(simulated, predicted).misses()


def test_peaking_error_is_taken_over_one_db_when_smaller():
    assert comparison(10.0, 10.0, 0.1, 0.3).peaking_error_pct == pytest.approx(20.0)
    assert comparison(10.0, 10.0, 4.0, 4.8).peaking_error_pct == pytest.approx(20.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_largest_errors_in_either_order(order):
    entries = [comparison(10.0, 11.0, 1.0, 1.5, where="small"), comparison(10.0, 13.0, 1.0, 1.1, where="large")]
    entries = [entries[index] for index in order]
    bandwidth, peaking = predict.worst(entries)
    assert bandwidth.where == "large"
    assert peaking.where == "small"


def test_worst_of_nothing_fails():
    with pytest.raises(InputError):
        predict.worst([])


def test_judge_names_unlisted_misses_and_stale_rows():
    entries = [comparison(10.0, 13.0, where="hbt_wcs-res_bcs", variant="2C"), comparison(10.0, 10.5, where="hbt_typ-res_typ")]
    listed = {"miss:predict:hbt_typ-res_typ:C", "unbuilt:cell:vco"}
    unlisted, stale = predict.judge(entries, listed)
    assert unlisted == ["miss:predict:hbt_wcs-res_bcs:2C"]
    assert stale == ["miss:predict:hbt_typ-res_typ:C"]


def test_judge_passes_when_every_miss_is_listed():
    entries = [comparison(10.0, 13.0, where="hbt_wcs-res_bcs", variant="2C")]
    assert predict.judge(entries, {"miss:predict:hbt_wcs-res_bcs:2C"}) == ([], [])


def test_groups_of_an_extracted_netlist():
    cell = predict.read_cell(EXTRACTED, "pcf_stage")
    assert [instance.name for _, instance in predict.group(cell, "q1")] == ["x1", "x2"]
    assert [instance.name for _, instance in predict.group(cell, "q3")] == ["x5", "x6"]
    assert [instance.name for _, instance in predict.feedback(cell)] == ["x7", "x8"]
    assert [instance.name for instance in predict.load_chain(cell, 1)] == ["x10"]


def test_load_resistor_is_found_through_pieces_of_its_nets():
    text = EXTRACTED.replace("X9 c2p vcc vee", "X9 c2p__2 vcc__1 vee")
    assert [instance.name for instance in predict.load_chain(predict.read_cell(text, "pcf_stage"), 0)] == ["x9"]


def test_missing_load_resistor_fails():
    text = EXTRACTED.replace("X9 c2p vcc vee rppd l=1.87u w=4u b=0\n", "")
    with pytest.raises(InputError, match="no single rppd path from c2p to vcc"):
        predict.load_chain(predict.read_cell(text, "pcf_stage"), 0)


def test_unequal_halves_fail():
    text = EXTRACTED.replace("X2 c1n inn tail vee npn13g2 nx=1\n", "")
    with pytest.raises(InputError, match="Q1 has 1 and 0"):
        predict.group(predict.read_cell(text, "pcf_stage"), "q1")


@pytest.mark.parametrize(
    "text, message",
    [
        (EXTRACTED.replace("pcf_stage", "other"), "no subcircuit pcf_stage"),
        (EXTRACTED.replace(".ends\n", ""), "has no .ends"),
        (EXTRACTED.replace("Cw1 c1n vee 10f", "M1 a b c d nmos"), "cannot read the line"),
        (EXTRACTED.replace("Cw1 c1n vee 10f", "Cw1 c1n vee ten"), "not a SPICE number"),
    ],
)
def test_garbled_netlist_fails(text, message):
    with pytest.raises(InputError, match=message):
        predict.read_cell(text, "pcf_stage")


def test_wiring_to_ground_is_averaged_over_the_halves():
    caps = cell_with(("c1p", "vee", 10e-15), ("c1n", "vee", 12e-15))
    assert caps.ground["c1"] == pytest.approx(11e-15)


def test_wiring_between_twins_counts_twice():
    caps = cell_with(("c1p", "c1n", 4e-15))
    assert caps.ground["c1"] == pytest.approx(8e-15)


def test_wiring_within_a_half_lies_between_its_nodes():
    caps = cell_with(("c1p", "outn", 1e-15), ("c1n", "outp", 1e-15))
    assert caps.pair("c1", "out") == pytest.approx(1e-15)
    assert caps.ground["c1"] == 0


def test_wiring_across_the_halves_goes_to_ground_and_negatively_between():
    caps = cell_with(("c1p", "outp", 1e-15), ("c1n", "outn", 1e-15))
    assert caps.ground["c1"] == pytest.approx(2e-15)
    assert caps.ground["out"] == pytest.approx(2e-15)
    assert caps.pair("c1", "out") == pytest.approx(-1e-15)


def test_pieces_of_an_extracted_net_belong_to_it():
    caps = cell_with(("c2p__3", "vee", 2e-15), ("c2n__1", "vee", 2e-15))
    assert caps.ground["c2"] == pytest.approx(2e-15)


def test_doubled_schematic_repeats_each_capacitor():
    text = (ROOT / "cells" / "pcf_stage.spice").read_text()
    twice = predict.read_cell(predict.doubled(text), "pcf_stage")
    assert len(predict.feedback(twice)) == 4


def test_doubling_a_plain_pair_fails():
    with pytest.raises(InputError, match="0 feedback capacitors"):
        predict.doubled((ROOT / "cells" / "cdp_stage.spice").read_text())


def test_bench_circuit_gives_the_source_resistance():
    assert predict.source_ohm(predict.testbench(ROOT / "benches" / "ac.sp")) == 50.0


def test_missing_bench_fails(tmp_path):
    with pytest.raises(InputError, match="cannot be read"):
        predict.testbench(tmp_path / "ac.sp")


def test_nine_pairings():
    pairings = corners.pairings()
    assert len(pairings) == 9
    assert {(corner.hbt, corner.res) for corner in pairings.values()} == {
        (hbt, res) for hbt in corners.LEVELS for res in corners.LEVELS
    }
    assert all(corner.temp == 27 and corner.process == "tt" and corner.cap == "typ" for corner in pairings.values())


def test_signoff_corners_come_from_the_locked_table():
    found = corners.signoff_corners(ROOT / "signoff" / "pcf_stage.limits.toml")
    assert found["gain_low"] == corners.Corner("gain_low", "ss", "bcs", "bcs", "wcs", 125.0, 3.3)
    assert found["tt"].hbt == "typ"


@pytest.mark.parametrize("text, message", [("[[corner]\n", "not TOML"), ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"), ("[[corner]]\nname = 'x'\n", "without a valid")])
def test_garbled_corner_table_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        corners.signoff_corners(path)


def test_unknown_corner_fails():
    with pytest.raises(InputError, match="unknown corner 'nokit'"):
        corners.find("nokit", ROOT / "signoff" / "pcf_stage.limits.toml")


def test_header_names_each_model_corner():
    text = corners.header(corners.pairings()["hbt_wcs-res_bcs"])
    assert "cornerHBT.lib hbt_wcs" in text
    assert "cornerRES.lib res_bcs" in text
    assert ".temp 27" in text


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--netlist", "nosuchfile.spice", "--header", "nosuchheader.spice"], "cannot be read"),
        (["--netlist", "cells/pcf_stage.spice"], "--netlist and --header go together"),
        (["--pending", "nosuchpending"], "pending list nosuchpending cannot be read"),
        (["--records", "nosuchfolder"], "cannot be read"),
    ],
)
def test_bad_input_to_predict_fails_in_one_line(tmp_path, arguments, message):
    done = subprocess.run(
        [sys.executable, "-m", "cedar_peak", "predict", "--folder", str(tmp_path / "runs"), *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1
    assert message in done.stderr


@pytest.mark.parametrize(
    "listed, code, message",
    [
        ("miss:predict:hbt_wcs-res_bcs:2C  listed\n", 0, ""),
        ("", 1, "1 misses of the study are not in"),
        ("miss:predict:hbt_wcs-res_bcs:2C  listed\nmiss:predict:hbt_typ-res_typ:C  stale\n", 1, "no longer miss"),
    ],
)
def test_study_gate(tmp_path, monkeypatch, capsys, listed, code, message):
    entries = [comparison(10.0, 13.0, where="hbt_wcs-res_bcs", variant="2C"), comparison(10.0, 10.5, where="hbt_typ-res_typ")]
    monkeypatch.setattr(predict, "study", lambda records, folder: entries)
    pending = tmp_path / "pending"
    pending.write_text(listed)
    assert cli.main(["predict", "--folder", str(tmp_path / "runs"), "--pending", str(pending)]) == code
    assert message in capsys.readouterr().err
    assert "| hbt_wcs-res_bcs | 2C | 10.00 | 13.00 | 30.0 |" in (tmp_path / "runs" / "study.md").read_text()


def test_bench_without_a_bandwidth_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(predict, "bench", lambda netlist, header, folder: comparison(float("nan"), 10.0))
    arguments = ["predict", "--netlist", "cells/pcf_stage.spice", "--header", "header.spice", "--folder", str(tmp_path)]
    assert cli.main(arguments) == 1
    error = capsys.readouterr()
    assert "no bandwidth to compare" in error.err
    assert "bw_error_pct" not in error.out
