import dataclasses
import math
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from cedar_peak import cli, frontier, procedure, sizing
from cedar_peak.record import InputError
from cedar_peak.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BOUNDS = frontier.Limits(offset_mv=2.0, bandwidth_ghz=18.0, gain_db=12.0)
SVG = "{http://www.w3.org/2000/svg}"


def made(q1=8, q2=4, q3=4, tail_ma=4.0, offset=2.5, bandwidth=17.0, gain=12.8, nx=1):
    return frontier.Row(
        q1=q1, q1_nx=nx, q2=q2, q3=q3, tail_ma=tail_ma, follower_ma=round((8.0 - tail_ma) / 2, 6), rc_ohm=120.0,
        offset_slow_hot_mv=offset, offset_gain_low_mv=offset + 0.05, bw_slow_hot_ghz=bandwidth, bw_gain_low_ghz=bandwidth + 0.1,
        gain_gain_low_db=gain, loop_gain_gain_low=3.5, q1_rise_k=3.4, extractor=frontier.EXTRACTOR,
    )


@pytest.fixture
def written(tmp_path):
    rows = [made(q1=16, offset=1.66, bandwidth=12.1), made(), made(q1=12, tail_ma=5.0, q2=5, offset=2.06, bandwidth=16.5)]
    path = tmp_path / "frontier.csv"
    path.write_text(frontier.write_table(rows))
    return rows, path


def test_sigma_against_hand_calculation():
    # four values about a mean of zero, whose squares sum to 10 over n - 1 = 3
    assert frontier.sigma([1.0, -1.0, 2.0, -2.0]) == pytest.approx(math.sqrt(10 / 3), rel=1e-12)

    # forty values of plus and minus one give sqrt(40/39), where the population's sigma would be 1
    assert frontier.sigma([1.0, -1.0] * 20) == pytest.approx(1.012739367, rel=1e-9)


@pytest.mark.parametrize("values", [[], [2.5], [1.0, float("nan")], [1.0, float("inf")]])
def test_sigma_of_too_few_or_unfinished_values_fails(values):
    with pytest.raises(frontier.FrontierError):
        frontier.sigma(values)


def test_csv_round_trip_keeps_every_field_in_the_grid_order(written):
    rows, path = written
    text = path.read_text()
    assert text.splitlines()[0] == frontier.MARK
    assert "cedar-peak frontier" in text.splitlines()[0]
    assert frontier.read_table(path) == sorted(rows, key=lambda row: row.key)
    assert frontier.write_table(list(reversed(rows))) == text


def test_csv_holding_one_point_twice_is_not_written():
    with pytest.raises(frontier.FrontierError, match="twice"):
        frontier.write_table([made(), made()])


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda lines: lines[1:], "line 1 is not the mark"),
        (lambda lines: [lines[0], lines[1].replace("rc_ohm", "rc")] + lines[2:], "line 2 does not name the columns"),
        (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:], "line 4 has 14 fields, not 15"),
        (lambda lines: lines[:3] + [lines[3].replace("1.66", "1.6.6")] + lines[4:], r"line 4: offset_slow_hot_mv = '1.6.6' is not a number"),
        (lambda lines: lines[:3] + [lines[3].replace("16,", "16.5,", 1)] + lines[4:], r"line 4: q1 = '16.5' is not a whole count"),
        (lambda lines: lines[:3] + [lines[3].replace("1.66", "nan")] + lines[4:], "is not a finite number"),
        (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0] + ", "] + lines[4:], "line 4: extractor is empty"),
        (lambda lines: lines + [lines[3]], "line 6 repeats the point q1_16x1-q2_4-q3_4-tail_4ma"),
        (lambda lines: lines[:2], "holds no point"),
        (lambda lines: [], "line 1 is not the mark"),
    ],
)
def test_garbled_csv_gives_a_one_line_error(written, change, reason):
    _, path = written
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(InputError, match=reason) as caught:
        frontier.read_table(path)
    assert "\n" not in str(caught.value)


def test_missing_csv_gives_a_one_line_error(tmp_path):
    with pytest.raises(InputError, match="cannot be read") as caught:
        frontier.read_table(tmp_path / "frontier.csv")
    assert "\n" not in str(caught.value)


def test_plot_command_without_csv_fails_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["frontier", "--plot"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "cells/frontier.csv cannot be read" in error


def test_grid_order_and_content():
    points = frontier.grid()
    found = [(point.q1, point.q1_nx, point.cascodes, point.q3, point.tail_ma) for point in points]
    assert found == [(1, 4, 4, 4, 4.0), (2, 2, 4, 4, 4.0), (2, 4, 4, 4, 4.0), (4, 1, 4, 4, 4.0), (4, 2, 4, 4, 4.0), (6, 1, 4, 4, 4.0), (8, 1, 4, 4, 4.0)]
    assert all(point.tail_ma + 2 * point.follower_ma == pytest.approx(8.0) for point in points)
    assert all(point.rc_ohm == 0.0 and point.c_ff == sizing.FEEDBACK_FF for point in points)
    assert len({frontier.point_label(point) for point in points}) == len(points)


def points_of(svg):
    tree = ElementTree.fromstring(svg)
    circles = {circle.get("id"): (float(circle.get("cx")), float(circle.get("cy"))) for circle in tree.iter(f"{SVG}circle")}
    lines = {line.get("id"): line for line in tree.iter(f"{SVG}line") if line.get("id")}
    return circles, lines


@pytest.mark.parametrize("reverse", [False, True])
def test_points_just_past_a_row_land_beyond_its_line(reverse):
    rows = [
        made(q1=4, offset=2.01, bandwidth=17.99),
        made(q1=16, offset=1.99, bandwidth=18.01),
        made(q1=12, offset=1.69, bandwidth=25.0),
        made(q1=8, offset=1.71, bandwidth=12.0),
    ]
    svg = frontier.plot(list(reversed(rows)) if reverse else rows, BOUNDS)
    assert "Generated by cedar-peak frontier" in svg.splitlines()[0]
    circles, lines = points_of(svg)
    bandwidth = float(lines["bandwidth_row"].get("x1"))
    offset = float(lines["offset_row"].get("y1"))
    aim = float(lines["offset_aim"].get("y1"))

    # bandwidth runs to the right and offset upwards
    assert circles[rows[0].name][0] < bandwidth < circles[rows[1].name][0]
    assert circles[rows[0].name][1] < offset < circles[rows[1].name][1]
    assert circles[rows[3].name][1] < aim < circles[rows[2].name][1]
    assert offset < aim


def test_labels_of_neighbouring_points_do_not_overlap():
    taken = [(96.0, 196.0, 104.0, 204.0), (106.0, 182.0, 190.0, 194.0)]
    box, anchor = frontier.label_box(100.0, 200.0, 12, taken)
    assert box == (106.0, 206.0, 190.0, 218.0) and anchor == (106.0, 218.0)


def test_scale_maps_its_ends_and_a_middle_value():
    x, y, x_ticks, y_ticks = frontier.axes([made(bandwidth=12.1, offset=1.66), made(q1=4, bandwidth=23.9, offset=2.49)], BOUNDS)
    frame = frontier.Frame()
    assert x(x_ticks[0]) == frame.left and x(x_ticks[-1]) == frame.width - frame.right
    assert y(y_ticks[0]) == frame.height - frame.bottom and y(y_ticks[-1]) == frame.top
    assert x((x_ticks[0] + x_ticks[-1]) / 2) == pytest.approx((frame.left + frame.width - frame.right) / 2)
    assert x_ticks[0] <= 12.1 and x_ticks[-1] >= 23.9 and y_ticks[0] <= 1.66 and y_ticks[-1] >= 2.49


@pytest.mark.parametrize(
    "change, missed",
    [
        ({}, []),
        ({"offset_slow_hot_mv": 2.0, "offset_gain_low_mv": 2.0}, []),
        ({"offset_slow_hot_mv": 2.001}, ["offset"]),
        ({"offset_gain_low_mv": 2.001}, ["offset"]),
        ({"bw_slow_hot_ghz": 17.999}, ["bandwidth"]),
        ({"bw_gain_low_ghz": 17.999}, ["bandwidth"]),
        ({"bw_slow_hot_ghz": 18.0, "bw_gain_low_ghz": 18.0}, []),
        ({"gain_gain_low_db": 11.999}, ["gain"]),
        ({"gain_gain_low_db": 12.0}, []),
        ({"offset_slow_hot_mv": 2.1, "bw_gain_low_ghz": 17.0, "gain_gain_low_db": 11.0}, ["offset", "bandwidth", "gain"]),
    ],
)
def test_misses_each_row_just_past_its_limit_at_either_corner(change, missed):
    passing = dataclasses.replace(made(), offset_slow_hot_mv=1.9, offset_gain_low_mv=1.95, bw_slow_hot_ghz=18.5, bw_gain_low_ghz=18.6, gain_gain_low_db=12.5)
    assert frontier.misses(dataclasses.replace(passing, **change), BOUNDS) == missed


def test_document_table_goes_between_the_markers():
    text = f"# title\n\n{frontier.BEGIN}\nold table\n{frontier.END}\n\nafter\n"
    filled = frontier.fill(text, frontier.markdown([made(offset=1.9, bandwidth=18.5, gain=12.5)], BOUNDS))
    assert "old table" not in filled
    assert filled.startswith("# title\n") and filled.endswith(f"{frontier.END}\n\nafter\n")
    assert "| 8 | 1 | 4 | 4 | 4 | 2 | 120 | 1.90 | 1.95 | 18.50 | 18.60 | 12.50 | 3.50 | 3.40 | none |" in filled


@pytest.mark.parametrize(
    "text",
    ["no markers\n", f"{frontier.BEGIN}\n", f"{frontier.END}\n{frontier.BEGIN}\n", f"{frontier.BEGIN}\n{frontier.BEGIN}\n{frontier.END}\n"],
)
def test_document_without_its_markers_fails(text):
    with pytest.raises(InputError, match="marker"):
        frontier.fill(text, "table\n")


def fake_design(point, folder):
    closed = dataclasses.replace(point, rc_ohm=100.0 + point.q1)
    figures = {"slow_hot": {"bw_ghz": 30.0 - point.q1, "gain_db": 13.0}, "gain_low": {"bw_ghz": 31.0 - point.q1, "gain_db": 12.0 + point.q3 / 10, "loop_gain": 3.0 + point.q1 / 10}}
    figures["q1_rise_k"] = 2.0 + point.q1_nx
    return frontier.Design(closed, {"q1": point.q1}, figures)


def fake_sample(sized, corner, seed, folder):
    # plus and minus one at slow_hot and twice that at gain_low, so a swap of corners shows
    return (1.0 if seed % 2 else -1.0) * (1.0 if corner == "slow_hot" else 2.0) * 8 / sized["q1"]


def test_study_gathers_forty_samples_a_corner_into_each_row(monkeypatch, tmp_path):
    monkeypatch.setattr(frontier, "design", fake_design)
    monkeypatch.setattr(frontier, "sample", fake_sample)
    points = [sizing.Point(q1=16, q3=2), sizing.Point(q1=8, q3=4)]
    rows = frontier.study(points, tmp_path)
    first, second = rows
    assert (first.q1, first.q3, first.rc_ohm) == (16, 2, 116.0)
    assert first.offset_slow_hot_mv == pytest.approx(0.5 * math.sqrt(40 / 39), abs=1e-4)
    assert first.offset_gain_low_mv == pytest.approx(1.0 * math.sqrt(40 / 39), abs=1e-4)
    assert (second.bw_slow_hot_ghz, second.bw_gain_low_ghz, second.gain_gain_low_db) == (22.0, 23.0, 12.4)
    assert (first.loop_gain_gain_low, second.loop_gain_gain_low) == (4.6, 3.8)
    assert (first.q1_nx, first.q1_rise_k) == (1, 3.0)
    assert second.extractor == frontier.EXTRACTOR


def test_failed_point_stops_the_study_with_one_line_naming_it(monkeypatch, tmp_path):
    def failing(point, folder):
        if point.q1 == 12:
            raise SimulationError(f"{folder}/gain3: ngspice exited with 1\nsecond line")
        return fake_design(point, folder)

    monkeypatch.setattr(frontier, "design", failing)
    monkeypatch.setattr(frontier, "sample", fake_sample)
    monkeypatch.setattr(frontier, "prepare", lambda doc: BOUNDS)
    doc = tmp_path / "frontier.md"
    doc.write_text(f"{frontier.BEGIN}\n{frontier.END}\n")
    table, picture = tmp_path / "frontier.csv", tmp_path / "frontier.svg"
    with pytest.raises(frontier.FrontierError) as caught:
        frontier.main(table, picture, doc, tmp_path / "runs", [sizing.Point(q1=8), sizing.Point(q1=12), sizing.Point(q1=16)])
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith("frontier point q1_12x1-q2_4-q3_4-tail_4ma: ")
    assert "ngspice exited with 1" in message
    assert not table.exists() and not picture.exists()
    assert doc.read_text() == f"{frontier.BEGIN}\n{frontier.END}\n"


def test_failed_sample_names_its_point(monkeypatch, tmp_path):
    def failing(sized, corner, seed, folder):
        if seed == 17 and corner == "gain_low":
            raise SimulationError("ngspice printed no value of vos_mv")
        return fake_sample(sized, corner, seed, folder)

    monkeypatch.setattr(frontier, "design", fake_design)
    monkeypatch.setattr(frontier, "sample", failing)
    with pytest.raises(frontier.FrontierError, match=r"^frontier point q1_8x1-q2_4-q3_4-tail_4ma: ngspice printed no value of vos_mv$"):
        frontier.study([sizing.Point(q1=8)], tmp_path)


def test_offset_deck_draws_the_seeded_sample_on_the_schematic():
    deck = frontier.offset_deck(sizing.size(50), frontier.corners.find("slow_hot"), 7)
    assert "hbt_wcs_mismatch" in deck and ".option seed=7\n" in deck and ".temp 125\n" in deck
    assert ".subckt pcf_stage" in deck and "vos_mv" in deck


def test_missing_offset_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(procedure, "BENCHES", tmp_path)
    with pytest.raises(InputError, match="offset.sp cannot be read"):
        frontier.offset_deck(sizing.size(50), frontier.corners.find("slow_hot"), 1)
