import pytest

from cedar_peak import compare
from cedar_peak.record import InputError

LIMITS = """
kind = "analog"

[[spec]]
name = "bandwidth"
figure = "ac.bw_ghz"
min = 18

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1.0

[[spec]]
name = "area"
figure = "pcf_stage.area_um2"
max = 20000
stretch = true

[[spec]]
name = "breakdown"
figure = "dc.vce_max_v"
max = 1.4
"""


def design_table(folder, rows, extractor="kpex"):
    lines = ["# pcf_stage, kpex netlist", "", "| corner | extractor | bw_ghz | peaking_db |", "|---|---|---|---|"]
    lines += [f"| {corner} | {extractor} | {bandwidth} | {peaking} |" for corner, bandwidth, peaking in rows]
    (folder / "pcf_stage").mkdir(parents=True, exist_ok=True)
    (folder / "pcf_stage" / "table.md").write_text("\n".join(lines) + "\n")


def signoff_values(path, values):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,layout" for row, where, value in values]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def inputs(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text("")
    return tmp_path


def run(folder):
    return compare.compare("pcf_stage", folder / "values.csv", folder / "pex", folder / "limits.toml", folder / "pending")


def test_only_binding_rows_of_the_printed_figures_are_compared(inputs):
    found = compare.rows(inputs / "limits.toml", {"bw_ghz", "peaking_db"})
    assert [row.name for row in found] == ["bandwidth", "peaking"]


@pytest.mark.parametrize("signoff, design", [(18.01, 17.99), (17.99, 18.01)])
def test_a_row_just_past_its_limit_on_one_netlist_is_a_disagreement(inputs, signoff, design):
    design_table(inputs / "pex", [("slow_hot", design, 0.1)])
    signoff_values(inputs / "values.csv", [("bandwidth", "slow_hot", signoff), ("peaking", "slow_hot", 0.2)])
    text, (unlisted, stale) = run(inputs)
    assert unlisted == ["miss:extract:pcf_stage:bandwidth:slow_hot"] and stale == []
    assert "| bandwidth | slow_hot |" in text and "| no |" in text
    (inputs / "pending").write_text("miss:extract:pcf_stage:bandwidth:slow_hot  listed\n")
    assert run(inputs)[1] == ([], [])


def test_a_listed_row_that_no_longer_disagrees_is_stale(inputs):
    design_table(inputs / "pex", [("tt", 24.0, 0.1)])
    signoff_values(inputs / "values.csv", [("bandwidth", "tt", 25.0), ("peaking", "tt", 1.01)])
    (inputs / "pending").write_text("miss:extract:pcf_stage:bandwidth:tt  old\n")
    _, (unlisted, stale) = run(inputs)
    assert unlisted == ["miss:extract:pcf_stage:peaking:tt"]
    assert stale == ["miss:extract:pcf_stage:bandwidth:tt"]


def test_figures_at_other_supplies_are_left_out(inputs):
    design_table(inputs / "pex", [("tt", 24.0, 0.1)])
    signoff_values(inputs / "values.csv", [("bandwidth", "tt vdd=3.465", 1.0), ("bandwidth", "tt", 25.0), ("peaking", "tt", 0.2)])
    text, _ = run(inputs)
    assert "| 25 | 24 |" in text


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda folder: None, "cannot read the design-loop table"),
        (lambda folder: design_table(folder / "pex", [("tt", "fast", 0.1)]), "no number"),
        (lambda folder: design_table(folder / "pex", []), "holds no table"),
        (lambda folder: (design_table(folder / "pex", [("tt", 24.0, 0.1)]), (folder / "pex" / "pcf_stage" / "table.md").write_text((folder / "pex" / "pcf_stage" / "table.md").read_text() + "| slow_hot | estimate | 18 | 0 |\n")), "mixes the extractors"),
    ],
)
def test_a_missing_or_garbled_design_table_fails(inputs, make, message):
    make(inputs)
    signoff_values(inputs / "values.csv", [("bandwidth", "tt", 25.0), ("peaking", "tt", 0.2)])
    with pytest.raises(InputError, match=message):
        run(inputs)


@pytest.mark.parametrize(
    "values, message",
    [
        (None, "cannot read the sign-off's values"),
        ([("bandwidth", "tt", "fast"), ("peaking", "tt", 0.2)], "is no number"),
        ([("peaking", "tt", 0.2)], "no bandwidth at tt"),
    ],
)
def test_missing_or_garbled_signoff_values_fail(inputs, values, message):
    design_table(inputs / "pex", [("tt", 24.0, 0.1)])
    if values is not None:
        signoff_values(inputs / "values.csv", values)
    with pytest.raises(InputError, match=message):
        run(inputs)


def test_a_garbled_specification_fails(inputs):
    (inputs / "limits.toml").write_text("[[spec]\n")
    with pytest.raises(InputError, match="garbled"):
        compare.rows(inputs / "limits.toml")
