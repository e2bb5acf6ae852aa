import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from cedar_peak import cli, rules

ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests" / "cases" / "rules" / "planted.py"
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL1, VIA1, METAL2, TOPMETAL2 = (8, 0), (19, 0), (10, 0), (134, 0)


def rectangle(layer, left, bottom, right, top):
    return gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1])


def tie(left, bottom, net="vee", contacted=True, text=(8, 25)):
    shapes = [rectangle(ACTIV, left, bottom, left + 1, bottom + 1), rectangle(PSD, left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1),
              rectangle(METAL1, left + 0.25, bottom + 0.25, left + 0.75, bottom + 0.75)]
    if contacted:
        shapes.append(rectangle(CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58))
    return shapes, [gdstk.Label(net, (left + 0.5, bottom + 0.5), layer=text[0], texttype=text[1])]


def n_activ(left, bottom, size=1):
    return rectangle(ACTIV, left, bottom, left + size, bottom + size)


def write(folder, shapes, labels=(), name="probe"):
    cell = gdstk.Cell(name)
    for shape in shapes:
        cell.add(shape)
    for text in labels:
        cell.add(text)
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(cell)
    path = Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return path


def checked(folder, shapes, labels=()):
    tied, texts = tie(-10, -10)
    return rules.check("probe", write(folder, [*tied, *shapes], [*texts, *labels]))


def named(result, rule):
    return [one for one in result.violations if one.rule == rule]


@pytest.mark.parametrize("gap, broken", [(19.9, False), (20.1, True)])
def test_n_activ_just_past_20_um_from_a_tie_breaks_lu_b(tmp_path, gap, broken):
    # the farthest corner of the N+ box lies gap to the right of the tie's right edge
    tied, texts = tie(0, 0)
    result = rules.check("probe", write(tmp_path, [*tied, n_activ(gap, 0)], texts))
    assert bool(named(result, "LU.b")) == broken
    assert result.farthest_um == pytest.approx(gap, abs=1e-3)


@pytest.mark.parametrize("gap, broken", [(19.9, False), (20.1, True)])
def test_a_diagonal_distance_just_past_20_um_breaks_lu_b(tmp_path, gap, broken):
    tied, texts = tie(0, 0)
    side = gap / math.sqrt(2)
    corner = round(side, 3)
    result = rules.check("probe", write(tmp_path, [*tied, rectangle(ACTIV, corner - 0.5, corner - 0.5, 1 + corner, 1 + corner)], texts))
    assert bool(named(result, "LU.b")) == broken


def test_an_lu_b_distance_agrees_with_the_hand_figure(tmp_path):
    # farthest corner (14, 11) against the tie's corner (1, 1)
    tied, texts = tie(0, 0)
    result = rules.check("probe", write(tmp_path, [*tied, n_activ(13, 10)], texts))
    assert result.farthest_um == pytest.approx(math.hypot(13, 10), abs=1e-3)
    assert result.farthest_at == pytest.approx((14, 11))
    assert not result.violations


@pytest.mark.parametrize("first, second", [(22, 25), (25, 22)])
def test_the_farthest_lu_b_breach_comes_first_in_either_order(tmp_path, first, second):
    tied, texts = tie(0, 0)
    result = rules.check("probe", write(tmp_path, [*tied, n_activ(first, 0), n_activ(-second, 0)], texts))
    assert [round(one.measured_um, 3) for one in named(result, "LU.b")] == [25.0, 22.0]


@pytest.mark.parametrize("contacted, net", [(False, "vee"), (True, "vcc")])
def test_a_tie_uncontacted_or_on_another_net_does_not_count(tmp_path, contacted, net):
    tied, texts = tie(0, 0)
    near, near_texts = tie(3, 0, net=net, contacted=contacted)
    result = rules.check("probe", write(tmp_path, [*tied, *near, n_activ(25, 0)], [*texts, *near_texts]))
    assert [round(one.measured_um, 3) for one in named(result, "LU.b")] == [25.0]
    assert result.uncounted == 1


def test_n_activ_with_no_counted_tie_at_all_breaks_lu_b(tmp_path):
    near, texts = tie(0, 0, contacted=False)
    result = rules.check("probe", write(tmp_path, [*near, n_activ(3, 0)], texts))
    (one,) = result.violations
    assert one.rule == "LU.b" and one.measured_um == math.inf and "no contacted pSD tie on vee" in one.text


def test_a_tie_reached_through_vias_counts(tmp_path):
    tied, _ = tie(0, 0)
    rise = [rectangle(METAL1, 0.25, 0.25, 3, 0.75), rectangle(VIA1, 2.5, 0.4, 2.7, 0.6), rectangle(METAL2, 2.3, 0.2, 5, 0.8)]
    label = gdstk.Label("vee", (4.5, 0.5), layer=10, texttype=25)
    result = rules.check("probe", write(tmp_path, [*tied, *rise, n_activ(15, 0)], [label]))
    assert result.ties == 1 and not result.violations


def test_n_activ_in_an_nwell_is_not_held(tmp_path):
    tied, texts = tie(0, 0)
    well = rectangle((31, 0), 29, -1, 32, 2)
    result = rules.check("probe", write(tmp_path, [*tied, n_activ(30, 0), well], texts))
    assert not result.violations and result.n_activ == 0


def parallel(layer, width, gap, run, x=0.0, y=0.0, narrow=0.2):
    """A wide line and a narrow neighbour over it, the neighbour's run from x + 0.5."""
    return [rectangle(layer, x, y, x + run + 1, y + width), rectangle(layer, x + 0.5, y + width + gap, x + 0.5 + run, y + width + gap + narrow)]


@pytest.mark.parametrize("gap, broken", [(0.21, True), (0.23, False)])
def test_metal1_just_under_0_22_um_beside_a_wide_line_breaks_m1_e(tmp_path, gap, broken):
    result = checked(tmp_path, parallel(METAL1, 0.5, gap, 2))
    assert bool(named(result, "M1.e")) == broken


@pytest.mark.parametrize("width, broken", [(0.29, False), (0.31, True)])
def test_only_metal1_wider_than_0_3_um_is_wide(tmp_path, width, broken):
    result = checked(tmp_path, parallel(METAL1, width, 0.21, 2))
    assert bool(named(result, "M1.e")) == broken


@pytest.mark.parametrize("run, broken", [(0.9, False), (1.1, True)])
def test_only_a_run_over_1_um_counts(tmp_path, run, broken):
    result = checked(tmp_path, parallel(METAL1, 0.5, 0.21, run))
    assert bool(named(result, "M1.e")) == broken


@pytest.mark.parametrize("width, run, broken", [(10.1, 10.1, True), (9.9, 10.1, False), (10.1, 9.9, False)])
@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), ((50, 0), "M4.f")])
def test_width_and_run_over_10_um_need_0_6_um(tmp_path, width, run, broken, layer, rule):
    result = checked(tmp_path, parallel(layer, width, 0.5, run, narrow=0.3))
    assert bool(named(result, rule)) == broken
    assert [one.rule for one in result.violations] == ([rule] if broken else [])


@pytest.mark.parametrize("width, gap, broken", [(0.4, 0.23, True), (0.4, 0.25, False), (0.38, 0.23, False)])
def test_metal2_beside_a_line_wider_than_0_39_um_needs_0_24_um(tmp_path, width, gap, broken):
    result = checked(tmp_path, parallel(METAL2, width, gap, 2, narrow=0.3))
    assert bool(named(result, "M2.e")) == broken


@pytest.mark.parametrize("width, run, broken", [(5.1, 50.1, True), (4.9, 50.1, False), (5.1, 49.9, False)])
def test_topmetal2_wider_than_5_um_over_50_um_needs_5_um(tmp_path, width, run, broken):
    result = checked(tmp_path, parallel(TOPMETAL2, width, 4.9, run, narrow=2))
    assert bool(named(result, "TM2.bR")) == broken


@pytest.mark.parametrize("first, second", [(0.19, 0.21), (0.21, 0.19)])
def test_the_narrowest_spacing_comes_first_in_either_order(tmp_path, first, second):
    result = checked(tmp_path, parallel(METAL1, 0.5, first, 2) + parallel(METAL1, 0.5, second, 2, y=20))
    assert [round(one.measured_um, 3) for one in named(result, "M1.e")] == [0.19, 0.21]


def test_two_wide_lines_give_one_breach(tmp_path):
    result = checked(tmp_path, parallel(METAL1, 0.5, 0.21, 2, narrow=0.5))
    assert len(named(result, "M1.e")) == 1


def test_a_breach_names_its_place_and_run(tmp_path):
    result = checked(tmp_path, parallel(METAL1, 0.5, 0.21, 2, x=3, y=4))
    (one,) = named(result, "M1.e")
    assert (one.x_um, one.y_um) == pytest.approx((4.5, 4.605))
    assert "run of 2.000 um" in one.text


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.check("probe", tmp_path / "probe.gds")


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "probe.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07not a stream")
    with pytest.raises(rules.RuleError, match="cannot be read"):
        rules.check("probe", path)


def test_a_truncated_layout_fails(tmp_path):
    tied, texts = tie(0, 0)
    path = write(tmp_path, [*tied, n_activ(5, 0)], texts)
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(rules.RuleError):
        rules.check("probe", path)


def test_another_top_cell_fails(tmp_path):
    tied, texts = tie(0, 0)
    with pytest.raises(rules.RuleError, match="top cells other"):
        rules.check("probe", write(tmp_path, tied, texts, name="other"))


def test_a_layout_without_shapes_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no shape"):
        rules.check("probe", write(tmp_path, [], [gdstk.Label("vee", (0, 0), layer=8, texttype=25)]))


def test_a_layout_without_a_vee_label_fails(tmp_path):
    tied, _ = tie(0, 0)
    with pytest.raises(rules.RuleError, match="labels no net vee"):
        rules.check("probe", write(tmp_path, [*tied, n_activ(5, 0)]))


def test_the_command_fails_on_a_breach_and_names_the_rule(tmp_path, capsys):
    tied, texts = tie(0, 0)
    path = write(tmp_path, [*tied, n_activ(25, 0)], texts)
    assert cli.main(["rules", "probe", "--gds", str(path), "--folder", str(tmp_path / "reports")]) == 1
    assert "probe breaks LU.b" in capsys.readouterr().err
    assert "LU.b: N+ Activ at (26.000, 0.000) um lies 25.000 um" in (tmp_path / "reports" / "probe.txt").read_text()


def test_the_command_passes_a_clean_layout(tmp_path, capsys):
    tied, texts = tie(0, 0)
    path = write(tmp_path, [*tied, n_activ(5, 0)], texts)
    assert cli.main(["rules", "probe", "--gds", str(path), "--folder", str(tmp_path / "reports")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "probe: rules passed"


def test_the_command_fails_with_one_line_on_a_missing_layout(tmp_path, capsys):
    assert cli.main(["rules", "probe", "--gds", str(tmp_path / "none.gds"), "--folder", str(tmp_path)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def kit_deck(gds, folder):
    """The kit's KLayout deck, front and back end in one flat run, with the recommended rules that hold TM2.bR."""
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"
    report = Path(folder) / "kit.lyrdb"
    command = [shutil.which("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", "topcell=planted",
               "-rd", "thr=1", "-rd", "run_mode=flat", "-rd", f"log={Path(folder) / 'kit.log'}", "-rd", "no_recommended=false"]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and report.is_file(), run.stderr[-2000:]
    found = []
    for item in re.findall(r"<item>.*?</item>", report.read_text(), re.S):
        rule = re.search(r"<category>'?([^<']*)'?</category>", item).group(1)
        numbers = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?", re.search(r"<value>(.*?)</value>", item).group(1))]
        xs, ys = numbers[0::2], numbers[1::2]
        found.append((rule, (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2))
    return found


def test_the_kit_deck_flags_the_planted_breaches_at_the_same_places(tmp_path):
    # A comparison that cannot run fails, so a machine without the kit's deck fails here rather than skipping.
    if not shutil.which("klayout") or not os.environ.get("PDK_ROOT"):
        pytest.fail("the kit's deck needs klayout on PATH and PDK_ROOT set")
    gds = tmp_path / "planted.gds"
    subprocess.run([sys.executable, str(PLANTED), str(gds)], check=True)
    own = rules.check("planted", gds)
    kit = kit_deck(gds, tmp_path)

    # the wide-line breach beside a narrow line, at the middle of the facing edges
    wide = [(round(one.x_um, 3), round(one.y_um, 3)) for one in named(own, "M1.e")]
    assert [(round(x, 3), round(y, 3)) for rule, x, y in kit if rule == "M1.e"] == [(3.0, 0.605)]
    assert (3.0, 0.605) in wide

    # Two wide lines 0.21 um apart are flagged by the project's script only: the kit's deck checks Metal1 against its
    # own wide part with shielding, and each wide line shields itself. Held as the kit's second miss.
    assert (3.0, 10.605) in wide

    # the N+ Activ 30 um from the tie, which both flag
    assert [(x, y) for rule, x, y in kit if rule == "LU.b"] == [(-59.5, 0.5)]
    assert (-60.0, 0.0) in [(one.x_um, one.y_um) for one in named(own, "LU.b")]

    # The N+ Activ inside the uncontacted p+ ring, 40 um from the tie, is flagged by the project's script only: the kit's
    # deck counts the ring as a tie. This is the kit's known miss, held here so that a change of either is seen.
    assert (-30.0, 41.0) in [(one.x_um, one.y_um) for one in named(own, "LU.b")]
    assert not [1 for rule, x, y in kit if rule == "LU.b" and y > 30]
    assert own.farthest_um == pytest.approx(40.0, abs=1e-3)
