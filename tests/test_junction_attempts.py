import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import junction_attempts  # noqa: E402
from cedar_peak import procedure, record, sizing  # noqa: E402


def test_only_the_cascodes_of_1_ma_change():
    stage = sizing.size(50)
    stage["self_heating"] = {"ambient_c": 125.0, "rise_k": {"Q1": 3.5}}
    changed = junction_attempts.with_nx(stage, 4)
    assert (changed["sink"]["cascode"]["nx"], changed["tail"]["cascode"]["nx"], changed["loop"]["correction"]["cascode"]["nx"]) == (4, 4, 4)
    assert changed["q1"] == stage["q1"] and changed["loop"]["amplifier"] == stage["loop"]["amplifier"]
    assert "self_heating" not in changed and "self_heating" in stage
    record.check(changed)


@pytest.mark.parametrize("rises", [(6.9, 13.4), (13.4, 6.9)])
def test_the_hottest_group_is_printed_in_either_order(monkeypatch, tmp_path, rises):
    def fake(sized, folder):
        return {
            "Q1": procedure.Heat(3.5, "slow_hot", 3.465, "XQ1p0", 125.0),
            "QS": procedure.Heat(rises[0], "gain_low", 3.465, "XQSp0", 125.0, 2),
            "QT": procedure.Heat(rises[1], "slow_hot", 3.3, "XQT0", 125.0, 2),
        }

    monkeypatch.setattr(procedure, "self_heating", fake)
    line = junction_attempts.attempt(sizing.size(50), 2, tmp_path)
    device = "XQSp0 rises 13.40 K to 138.4 C at gain_low and 3.465 V" if rises[0] > rises[1] else "XQT0 rises 13.40 K to 138.4 C at slow_hot and 3.3 V"
    assert line == f"cascodes at Nx=2: {device}, Q1 3.50 K"


def test_a_record_without_a_cascode_fails():
    stage = sizing.size(50)
    del stage["tail"]["cascode"]
    with pytest.raises(KeyError):
        junction_attempts.with_nx(stage, 2)
