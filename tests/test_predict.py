import math
import subprocess
import sys
from pathlib import Path

import pytest

from cedar_peak import cli, corners, model, predict
from cedar_peak.record import InputError
from cedar_peak.spice import SimulationError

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


def comparison(simulated_ghz, predicted_ghz, simulated_db=0.0, predicted_db=0.0, where="tt", variant="C", name="nodal"):
    return predict.Comparison(
        name,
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
    listed = {"miss:predict:nodal:hbt_typ-res_typ:C", "unbuilt:cell:vco"}
    unlisted, stale = predict.judge(entries, listed)
    assert unlisted == ["miss:predict:nodal:hbt_wcs-res_bcs:2C"]
    assert stale == ["miss:predict:nodal:hbt_typ-res_typ:C"]


def test_judge_passes_when_every_miss_is_listed():
    entries = [comparison(10.0, 13.0, where="hbt_wcs-res_bcs", variant="2C")]
    assert predict.judge(entries, {"miss:predict:nodal:hbt_wcs-res_bcs:2C"}) == ([], [])


def test_each_model_has_keys_of_its_own():
    entries = [comparison(10.0, 13.0, where="hbt_typ-res_bcs", name="paper"), comparison(10.0, 10.5, where="hbt_typ-res_bcs")]
    assert predict.judge(entries, {"miss:predict:nodal:hbt_typ-res_bcs:C"}) == (
        ["miss:predict:paper:hbt_typ-res_bcs:C"],
        ["miss:predict:nodal:hbt_typ-res_bcs:C"],
    )


def both(where, variant, nodal_ghz, paper_ghz):
    return [comparison(10.0, nodal_ghz, where=where, variant=variant), comparison(10.0, paper_ghz, where=where, variant=variant, name="paper")]


def test_table_prints_the_paper_beside_the_nodal_model():
    text = predict.table(both("hbt_typ-res_typ", "C", 10.5, 13.0))
    assert "| hbt_typ-res_typ | C | 10.00 | 10.50 | 5.0 | 13.00 | 30.0 |" in text
    assert text.rstrip().endswith("| within 20% | miss |")


def test_table_without_one_model_fails():
    with pytest.raises(InputError, match="lacks the figures of one model"):
        predict.table(both("hbt_typ-res_typ", "C", 10.5, 13.0)[:1])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_gives_each_model_its_own_largest_errors(order):
    entries = both("small", "C", 10.5, 12.5) + both("large", "C", 11.5, 10.2)
    text = predict.report([entries[index] for index in ((0, 1, 2, 3) if order == (0, 1) else (2, 3, 0, 1))])
    assert "Largest bandwidth error of the nodal model 15.0% at large, C." in text
    assert "Largest bandwidth error of the equations (2) to (7) 25.0% at small, C." in text


@pytest.mark.parametrize(
    "poles, words",
    [
        ([complex(-1e11, 0)], "15.9 GHz"),
        ([complex(-1e11, 2e11), complex(-1e11, -2e11)], "35.6 GHz Q=1.12"),
        ([complex(1e10, 2e11), complex(1e10, -2e11)], "31.9 GHz unstable"),
        ([complex(5e10, 0)], "8.0 GHz unstable"),
    ],
)
def test_poles_are_described_once_a_pair_and_never_with_a_negative_quality_factor(poles, words):
    assert predict.describe_poles(poles) == words


def test_groups_of_an_extracted_netlist():
    cell = predict.read_cell(EXTRACTED, "pcf_stage")
    assert [instance.name for _, instance in predict.group(cell, "q1")] == ["x1", "x2"]
    assert [instance.name for _, instance in predict.group(cell, "q3")] == ["x5", "x6"]
    assert [instance.name for _, instance in predict.feedback(cell)] == ["x7", "x8"]
    assert [instance.name for instance in predict.load_chain(cell, 1)] == ["x10"]


def test_load_resistor_is_found_through_pieces_of_its_nets():
    text = EXTRACTED.replace("X9 c2p vcc vee", "X9 c2p__2 vcc__1 vee")
    assert [instance.name for instance in predict.load_chain(predict.read_cell(text, "pcf_stage"), 0)] == ["x9"]


def test_bias_deck_reads_the_drop_to_the_piece_where_the_load_resistor_starts(tmp_path, monkeypatch):
    text = EXTRACTED.replace("X9 c2p vcc vee", "X9 c2p__2 vcc__1 vee")
    decks = []

    def stop(deck, folder, names):
        decks.append(deck)
        raise SimulationError("stopped")

    monkeypatch.setattr(predict, "run", stop)
    with pytest.raises(SimulationError, match="stopped"):
        predict.operating_point("* header", tmp_path / "cells.spice", predict.testbench(ROOT / "benches" / "ac.sp"), predict.read_cell(text, "pcf_stage"), tmp_path)
    assert "let vrcnear = v(vcc) - v(xdut.c2p__2)" in decks[0]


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


def test_bench_circuit_gives_the_load_stage_its_load():
    assert predict.load_farad(predict.testbench(ROOT / "benches" / "ac.sp")) == pytest.approx(20e-15)


def test_bench_circuit_without_its_load_fails():
    circuit = predict.testbench(ROOT / "benches" / "ac.sp").replace("cloadp loadp vee 20f\n", "")
    with pytest.raises(InputError, match="no cloadp"):
        predict.load_farad(circuit)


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
        ("miss:predict:paper:hbt_wcs-res_bcs:2C  listed\n", 0, ""),
        ("", 1, "1 misses of the study are not in"),
        ("miss:predict:paper:hbt_wcs-res_bcs:2C  listed\nmiss:predict:nodal:hbt_typ-res_typ:C  stale\n", 1, "no longer miss"),
    ],
)
def test_study_gate(tmp_path, monkeypatch, capsys, listed, code, message):
    entries = both("hbt_wcs-res_bcs", "2C", 10.5, 13.0) + both("hbt_typ-res_typ", "C", 10.5, 10.5)
    monkeypatch.setattr(predict, "study", lambda records, folder: entries)
    pending = tmp_path / "pending"
    pending.write_text(listed)
    assert cli.main(["predict", "--folder", str(tmp_path / "runs"), "--pending", str(pending)]) == code
    assert message in capsys.readouterr().err
    assert "| hbt_wcs-res_bcs | 2C | 10.00 | 10.50 | 5.0 | 13.00 | 30.0 |" in (tmp_path / "runs" / "study.md").read_text()


def test_bench_without_a_bandwidth_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(predict, "bench", lambda netlist, header, folder: (comparison(float("nan"), 10.0), comparison(10.0, 10.0, name="paper")))
    arguments = ["predict", "--netlist", "cells/pcf_stage.spice", "--header", "header.spice", "--folder", str(tmp_path)]
    assert cli.main(arguments) == 1
    error = capsys.readouterr()
    assert "no bandwidth to compare" in error.err
    assert "bw_error_pct" not in error.out


def test_bench_prints_the_nodal_rows_and_the_paper_beside_them(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(predict, "bench", lambda netlist, header, folder: (comparison(10.0, 10.5, 1.0, 1.1), comparison(10.0, float("nan"), 1.0, 1.3, name="paper")))
    arguments = ["predict", "--netlist", "cells/pcf_stage.spice", "--header", "header.spice", "--folder", str(tmp_path)]
    assert cli.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "bw_error_pct = 5\n" in printed
    assert "peaking_paper_error_pct = 30\n" in printed
    assert "bw_paper_error_pct =" not in printed
    assert "bw_paper_error_pct is not printed" in printed


def test_follower_sink_and_sense_string_are_found_on_the_output():
    text = EXTRACTED.replace(
        ".ends\n",
        "X11 outn__1 sinkp vee rppd l=5u w=3u b=0\nX12 outp sinkn vee rppd l=5u w=3u b=0\n"
        "X13 sinkp vb sinkdp vee npn13g2 nx=2\nX14 sinkn vb sinkdn vee npn13g2 nx=2\n"
        "X15 outn rfn_1 vee rppd l=38u w=0.5u b=0\nX16 rfn_1 rfn_2 vee rppd l=38u w=0.5u b=0\n.ends\n",
    )
    pieces = predict.resistor_pieces(predict.read_cell(text, "pcf_stage"))
    assert [(key, [instance.name for instance in chain], far) for key, (chain, near, far) in pieces.items()] == [
        ("rc", ["x9"], "vcc"),
        ("sink", ["x11"], "sinkp"),
        ("string0", ["x15"], "rfn_1"),
    ]


def test_follower_cascode_without_its_rppd_fails():
    text = EXTRACTED.replace(".ends\n", "X13 sinkp vb sinkdp vee npn13g2 nx=2\nX14 sinkn vb sinkdn vee npn13g2 nx=2\n.ends\n")
    with pytest.raises(InputError, match="no single rppd path from outn to sinkp"):
        predict.resistor_pieces(predict.read_cell(text, "pcf_stage"))


PI_PRINTED = {"rc_near_near": complex(1 / 100, 2e-5), "rc_near_far": complex(-1 / 100, -1e-7), "rc_far_far": complex(1 / 100, 3e-5), "rc_far_near": complex(-1 / 100, -1e-7)}


def test_pi_of_a_resistor_against_hand_calculation():
    found = predict.pi_of(PI_PRINTED, "rc", "fixture")
    omega = 2 * math.pi * 1e9
    assert found.ohm == pytest.approx(100.0)
    assert found.near_farad == pytest.approx((2e-5 - 1e-7) / omega)
    assert found.far_farad == pytest.approx((3e-5 - 1e-7) / omega)


def test_pi_of_an_open_string_fails():
    with pytest.raises(SimulationError, match="conducts nothing"):
        predict.pi_of(PI_PRINTED | {"rc_near_far": complex(0, -1e-7)}, "rc", "fixture")


def test_pieces_of_the_first_half():
    assert predict.piece("c2p__label17xt4") == ("c2", "label17xt4")
    assert predict.piece("outn") == ("out", "")
    assert predict.piece("sinkp__label39xt2") == ("sink", "label39xt2")
    assert predict.piece("c2n") is None
    assert predict.piece("vcc__label5xt8") is None


def wired(*lines):
    return predict.nodal_wiring(predict.read_cell(EXTRACTED.replace(".ends\n", "\n".join(lines) + "\n.ends\n"), "pcf_stage"))


def test_nodal_wiring_keeps_the_first_half_on_its_pieces():
    found = wired("Rw1 c1p c1p__a 9.1", "Rw2 c1n c1n__a 9.5", "Cw2 c1p__a outn 1f", "Cw3 c1n__a outp 1f")
    assert found.resistors == ((("c1", ""), ("c1", "a"), 9.1),)
    assert [(first, second) for first, second, _ in found.capacitors] == [(("c1", ""), None), (("c1", "a"), ("out", ""))]
    assert [farad for _, _, farad in found.capacitors] == pytest.approx([10e-15, 1e-15])


def test_nodal_wiring_across_the_halves_goes_twice_to_ground_and_half_negatively_to_the_main_node():
    found = wired("Cw2 c1p__a outp__b 1f")
    assert [(first, second) for first, second, _ in found.capacitors[-2:]] == [(("c1", "a"), None), (("c1", "a"), ("out", ""))]
    assert [farad for _, _, farad in found.capacitors[-2:]] == pytest.approx([2e-15, -0.5e-15])


def test_nodal_wiring_of_twins_counts_at_the_first_half_only():
    found = wired("Cw2 c1n c1p 4f")
    assert [(first, second) for first, second, _ in found.capacitors[-2:]] == [(("c1", ""), None), (("c1", ""), ("c1", ""))]
    assert [farad for _, _, farad in found.capacitors[-2:]] == pytest.approx([8e-15, -2e-15])


def test_wire_resistor_between_two_nets_of_the_half_fails():
    with pytest.raises(InputError, match="two nets of the half circuit"):
        wired("Rw1 c1p outn 3.0")


def test_garbled_wire_resistor_fails():
    with pytest.raises(InputError, match="not a SPICE number"):
        predict.read_cell(EXTRACTED.replace(".ends\n", "Rw1 c1p c1p__a ten\n.ends\n"), "pcf_stage")


def test_group_on_different_pieces_fails():
    text = EXTRACTED.replace("X1 c1p inp tail", "X1 c1p__a inp tail").replace(".ends\n", "X11 c1p inp tail vee npn13g2 nx=1\nX12 c1n inn tail vee npn13g2 nx=1\n.ends\n")
    with pytest.raises(InputError, match="different pieces"):
        predict.terminals(predict.read_cell(text, "pcf_stage"), "q1")


def test_terminals_and_feedback_of_an_extracted_netlist():
    text = EXTRACTED.replace("X7 outn c1p cap_cmim", "X7 outn__2 c1p__8 cap_cmim")
    cell = predict.read_cell(text, "pcf_stage")
    assert predict.terminals(cell, "q2") == (("c2", ""), None, ("c1", ""))
    assert predict.feedback_pieces(cell) == (("out", "2"), ("c1", "8"))
