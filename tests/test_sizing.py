import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from cedar_peak import cli, netlist, record, sizing
from cedar_peak.record import InputError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def sized():
    return sizing.size(50)


def run(*arguments, cwd, env=None):
    return subprocess.run([sys.executable, "-m", "cedar_peak", *arguments], cwd=cwd, env=env, capture_output=True, text=True)


def test_first_sizing_starts_from_the_review(sized):
    assert 8 <= sized["q1"]["count"] <= 12
    assert sized["q3"]["count"] == 4
    assert sized["tail_ma"] + 2 * sized["follower_ma"] == pytest.approx(8.0)
    assert sized["source_ohm"] == 50.0


def test_plain_pair_is_the_same_record_without_c(sized):
    plain = sizing.size(50, "cdp_stage")
    assert "c" not in plain
    assert {key: value for key, value in sized.items() if key not in ("c", "cell")} == {
        key: value for key, value in plain.items() if key != "cell"
    }


def test_resistor_sizes_give_back_their_resistance():
    part = sizing.resistor(2400.0, 0.5, 20.0)
    assert part["count"] * sizing.rppd_ohm(part["w_um"], part["l_um"]) == pytest.approx(2400.0, rel=0.01)


@pytest.mark.parametrize("ma, width, contacts", [(2.16, 3.4, 9), (2.17, 3.7, 10), (0.23, 0.6, 1), (0.25, 1.0, 2)])
def test_rppd_width_gives_each_head_the_contacts_its_current_needs(ma, width, contacts):
    # 9 contacts of 0.3 mA hold 2.7 mA, which is 2.16 mA with the 1.25 margin
    assert sizing.rppd_width(ma) == pytest.approx(width)
    assert sizing.head_contacts(width) == contacts


def test_follower_sink_resistor_heads_carry_the_follower_current(sized):
    width = sized["sink"]["series"]["w_um"]
    assert sizing.head_contacts(width) * sizing.CONTACT_MA >= sized["follower_ma"] * sizing.MARGIN


def test_cmim_side_against_hand_calculation():
    assert sizing.cmim_side(37.5) == pytest.approx(5.0, abs=0.01)


def test_committed_records_are_the_sizing_of_a_whole_ohm_and_whole_femtofarad_point():
    # The sizing's ngspice runs add the self-heating table, which sizing.size alone does not draw up.
    pcf = json.loads((ROOT / "cells" / "pcf_stage.json").read_text())
    heat = pcf.pop("self_heating")
    counts = {"q1": pcf["q1"]["count"], "q1_nx": pcf["q1"]["nx"], "q3": pcf["q3"]["count"], "q2": pcf["q2"]["count"], "tail_ma": pcf["tail_ma"]}
    farad_ff = round(pcf["c"]["w_um"] * pcf["c"]["l_um"] * sizing.CMIM_FF_UM2)
    found = [ohm for ohm in range(40, 401) if sizing.size(50, "pcf_stage", sizing.Point(**counts, rc_ohm=float(ohm), c_ff=float(farad_ff))) == pcf]
    assert len(found) == 1
    point = sizing.Point(**counts, rc_ohm=float(found[0]), c_ff=float(farad_ff))
    plain = json.loads((ROOT / "cells" / "cdp_stage.json").read_text())
    assert set(plain.pop("self_heating")["rise_k"]) == set(heat["rise_k"])
    assert plain == sizing.size(50, "cdp_stage", point)


@pytest.mark.parametrize("path", [("q1", "count"), ("rc", "w_um"), ("vcas", "top"), ("layout",)])
def test_missing_field_is_named(sized, path):
    broken = copy.deepcopy(sized)
    part = broken
    for key in path[:-1]:
        part = part[key]
    del part[path[-1]]
    with pytest.raises(InputError, match=r"record\.%s is missing" % r"\.".join(path)):
        record.check(broken)


@pytest.mark.parametrize("value", ["eight", None, 2.5, True, float("nan")])
def test_garbled_count_is_refused(sized, value):
    sized["q1"]["count"] = value
    with pytest.raises(InputError, match=r"record\.q1\.count"):
        record.check(sized)


@pytest.mark.parametrize("value", [-50.0, 0.0])
def test_source_resistance_of_zero_or_less_is_refused(sized, value):
    sized["source_ohm"] = value
    with pytest.raises(InputError, match="source_ohm must be greater than zero"):
        record.check(sized)


def test_smallest_positive_source_resistance_passes(sized):
    sized["source_ohm"] = 1e-3
    record.check(sized)


def test_unknown_field_is_refused(sized):
    sized["q4"] = {"count": 1, "nx": 1}
    with pytest.raises(InputError, match="unknown field 'q4'"):
        record.check(sized)


def test_c_must_match_the_cell(sized):
    del sized["c"]
    with pytest.raises(InputError, match="record.c"):
        record.check(sized)


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "pcf_stage.json"
    path.write_text('{"cell": "pcf_stage",')
    with pytest.raises(InputError, match="is not JSON"):
        record.load(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(InputError, match="cannot be read"):
        record.load(tmp_path / "nokit.json")


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["size", "--source", "-50"], "greater than zero"),
        (["size", "--source", "0"], "greater than zero"),
        (["size", "--source", "fifty"], "resistance in ohm"),
        (["size", "--corner", "nokit"], "unrecognized arguments"),
        (["netlist", "nokit"], "unknown cell 'nokit'"),
    ],
)
def test_bad_input_gives_one_line_and_writes_nothing(tmp_path, arguments, message):
    done = run(*arguments, "--out", str(tmp_path / "out"), cwd=ROOT)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert message in done.stderr
    assert not (tmp_path / "out").exists()


def test_unset_kit_root_gives_one_line_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["size", "--out", str(tmp_path / "out")]) != 0
    assert not (tmp_path / "out").exists()


def test_netlist_leaves_earlier_output_when_a_record_is_garbled(tmp_path):
    records = tmp_path / "records"
    records.mkdir()
    (records / "pcf_stage.json").write_text((ROOT / "cells" / "pcf_stage.json").read_text())
    (records / "cdp_stage.json").write_text("{}")
    earlier = tmp_path / "pcf_stage.spice"
    earlier.write_text("earlier\n")
    assert cli.main(["netlist", "--records", str(records), "--out", str(tmp_path)]) != 0
    assert earlier.read_text() == "earlier\n"


def test_size_writes_both_records_and_the_report(tmp_path):
    out = tmp_path / "records"
    assert cli.main(["size", "--source", "200", "--out", str(out), "--folder", str(tmp_path / "runs")]) == 0
    assert record.load(out / "pcf_stage.json")["source_ohm"] == 200.0
    assert "c" not in record.load(out / "cdp_stage.json")
    assert "Sizing of pcf_stage at 200 ohm" in (out / "sizing.md").read_text()
