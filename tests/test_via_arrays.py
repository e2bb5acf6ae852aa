import json
from pathlib import Path

import pytest

from cedar_peak.layout import generator
from cedar_peak.layout.generator import Instance, LayoutError, Pin

ROOT = Path(__file__).resolve().parent.parent


def test_one_cut_carries_a_current_up_to_its_limit_over_the_margin():
    limit = generator.CUT_LIMIT / generator.MARGIN
    assert generator.cut_count(limit) == 1
    assert generator.cut_count(limit + 0.001) == 2
    assert generator.cut_count(0.0, least=2) == 2


def test_a_wire_is_as_wide_as_its_current_needs():
    assert generator.needed(2.0, generator.METAL_LIMIT) == 1250
    assert generator.width("c2p", {"c2p": 0.5}) == generator.TRACK
    assert generator.width("c2p", {"c2p": 2.0}) == 1250
    assert generator.width("vcc:left", {"vcc:left": 8.0}) == 5000
    assert generator.spine_width("tail", {"tail": 0.1}) == generator.SPINE_WIDE


def test_cuts_fit_in_a_metal_with_their_margin():
    assert generator.fitting(generator.span(3)) == 3
    assert generator.fitting(generator.span(3) - 1) == 2
    assert generator.fitting(generator.span(2), generator.EDGE) == 2


def bar(*members):
    return [Pin("c2p", "Metal2", (x, 0, x + 10, 10), x, "up", 0, None, "c", "c2p", current, 380, [], [], sense) for x, current, sense in members]


@pytest.mark.parametrize("flip", [1, -1])
def test_a_bar_carries_the_largest_sum_from_either_end(flip):
    fed_at_the_end = bar((0, 2.0, -1), (flip * 1000, 0.5, 1), (flip * 2000, 0.5, 1), (flip * 3000, 1.0, 1))
    assert generator.run_currents(fed_at_the_end)["c2p"] == pytest.approx(2.0)
    fed_in_the_middle = bar((flip * -1000, 1.0, 1), (0, 2.0, -1), (flip * 1000, 0.5, 1), (flip * 2000, 0.5, 1))
    assert generator.run_currents(fed_in_the_middle)["c2p"] == pytest.approx(1.0)


def test_a_run_over_two_gaps_carries_half_its_pins_and_a_supply_all_of_them():
    pins = bar((0, 2.0, -1), (1000, 2.0, 1))
    pins[1].row = 3
    assert generator.run_currents(pins)["c2p"] == pytest.approx(2.0)
    for pin in pins:
        pin.net = pin.run = "vcc"
    assert generator.run_currents(pins)["vcc"] == pytest.approx(4.0)


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_a_supply_is_whole_in_the_gap_that_draws_the_most(first, second):
    pins = [Pin("vcc", "Metal1", (x, 0, x + 10, 10), x, "down", row, None, "1", "vcc", current) for x, row, current in ((-5000, 2, first), (5000, 4, second))]
    generator.split_supplies(pins)
    whole = 2 if first > second else 4
    assert [pin.run for pin in pins] == ["vcc" if pin.row == whole else f"vcc:{'left' if pin.access < 0 else 'right'}" for pin in pins]


def terminal(box, access, direction="up", layer="Metal1"):
    return {"layer": layer, "box": list(box), "access": access, "direction": direction}


def test_a_resistor_head_takes_every_column_and_two_rows():
    head = terminal((20, -430, 3980, -130), 2000, "down")
    resistor = Instance("XRCp0", "rppd", {}, {}, "RC", "p")
    cuts, pads = generator.cut_array(resistor, "1", head, 7, 20, 3980)
    columns = generator.fitting(3960)
    assert len(cuts) == 2 * columns
    assert len(pads) == 1 and pads[0][1] < -430


def test_an_npn_collector_with_four_cuts_takes_two_columns_from_its_outer_end():
    collector = terminal((-925, 1010, 925, 1250), -625)
    npn = Instance("XQTp0", "npn13G2", {}, {}, "QT", "")
    low, high = generator.window(npn, "c", collector, {}, 325)
    cuts, pads = generator.cut_array(npn, "c", collector, 4, low, high)
    assert len(cuts) == 4 and len(pads) == 1
    assert min(cut[0] for cut in cuts) == -925 + generator.ENCLOSURE
    assert max(cut[2] for cut in cuts) + generator.ENCLOSURE + generator.M2_SPACE_WIDE <= generator.EMITTER_UP - 325


def test_an_npn_terminal_with_no_room_raises():
    collector = terminal((-925, 1010, -700, 1250), -800)
    npn = Instance("XQTp0", "npn13G2", {}, {}, "QT", "")
    with pytest.raises(LayoutError, match="no room for a cut"):
        generator.cut_array(npn, "c", collector, 1, -925, -700)


def test_branch_currents_follow_the_record():
    record = json.loads((ROOT / "cells" / "pcf_stage.json").read_text())
    currents = generator.branch_currents(record)
    loop = record["loop"]

    def mirrored(part):
        width = part["finger_w_um"] * part["fingers"] * part["count"]
        mirror = record["mirror"]
        return record["ibias_ua"] / 1000 * width / (mirror["finger_w_um"] * mirror["fingers"] * mirror["count"])

    correction = mirrored(loop["correction"]["mos"])
    assert currents["RC"] == pytest.approx(record["tail_ma"] / 2 + correction / 2)
    assert currents["Q2"] == pytest.approx(currents["RC"] / record["q2"]["count"])
    assert currents["QT"] == pytest.approx(record["tail_ma"] / record["tail"]["cascode"]["count"])
    assert currents["MR"] == pytest.approx(record["ibias_ua"] / 1000)
    assert currents["QK"] == pytest.approx(correction / 2 / loop["correction"]["count"])
    assert currents["QKS"] == pytest.approx(correction)
    assert currents["RFC"] == currents["RFS"] == pytest.approx(mirrored(loop["follower"]["mos"]))
    assert currents["RA"] == currents["RL"] == pytest.approx(mirrored(loop["amplifier"]["mos"]) / 2)


@pytest.mark.parametrize("missing", ["tail_ma", "follower_ma", "q1"])
def test_a_record_without_branch_currents_raises(missing):
    record = json.loads((ROOT / "cells" / "pcf_stage.json").read_text())
    del record[missing]
    with pytest.raises(LayoutError, match="no branch currents"):
        generator.branch_currents(record)


def test_every_load_resistor_head_holds_the_cuts_of_its_current(tmp_path):
    made = generator.layout(ROOT / "cells" / "pcf_stage.json", ROOT / "cells" / "pcf_stage.spice", devices(tmp_path))
    cuts = made["drawing"].shapes["Via1"]
    wanted = generator.cut_count(made["record"]["currents"]["RC"])
    for one in made["placed"]:
        if one.instance.group != "RC":
            continue
        for name, head in made["facts"][one.instance.cell]["terminals"].items():
            left, bottom, right, top = generator.world_box(one, head["box"])
            on = [cut for cut in cuts if left <= cut[0] and cut[2] <= right and bottom - 1000 <= cut[1] and cut[3] <= top + 1000]
            assert len(on) >= wanted, (one.instance.name, name)


def devices(tmp_path):
    from cedar_peak.layout import device_cells

    return device_cells(ROOT / "cells" / "pcf_stage.spice", tmp_path)[1]


STRIP = (-925, 1010, 925, 1250)


def test_a_strip_carries_the_share_of_its_bar_beyond_the_cuts():
    bar = STRIP[2] - STRIP[0] - 2 * generator.BAR_INSET
    assert generator.lengthwise(1.0, STRIP, [(-95, 0, 95, 0)]) == pytest.approx((bar / 2 - 95) / bar)
    assert generator.lengthwise(1.0, STRIP, [(-865, 0, -195, 0)]) == pytest.approx((825 + 195) / bar)
    assert generator.lengthwise(1.0, STRIP, [(195, 0, 865, 0)]) == pytest.approx((825 + 195) / bar)
    assert generator.lengthwise(1.0, STRIP, [(-825, 0, 825, 0)]) == 0.0


def collector(current, group):
    facts = {"npn13G2_nx1": {"box": [-3350, -3330, 3350, 3780], "terminals": {
        "c": {"layer": "Metal1", "box": list(STRIP), "access": -625, "direction": "up"},
        "b": {"layer": "Metal1", "box": [-975, -1260, 975, -1020], "access": 775, "direction": "down"},
        "e": {"layer": "Metal2", "box": [-745, -785, 745, 770], "access": 0, "direction": "up"}}}}
    nets = {"c": "vcc", "b": "vb", "e": "tail", "bn": "vee"}
    one = generator.Placed(Instance(f"X{group}0", "npn13G2", nets, {}, group, "", "npn13G2_nx1"), 0, 0, False, 0)
    return next(pin for pin in generator.pins([one], facts, {group: current}) if pin.terminal == "c")


def collector_pads(current, group):
    return [pad for pad in collector(current, group).pads if pad[0] == STRIP[0] and pad[2] == STRIP[2]]


def test_a_collector_strip_is_widened_only_past_the_narrow_limit():
    narrow = generator.METAL1_NARROW / generator.MARGIN
    share = generator.lengthwise(1.0, STRIP, [(-720, 0, -530, 0)])
    assert collector_pads(0.99 * narrow / share, "Q3") == []
    (pad,) = collector_pads(1.01 * narrow / share, "Q3")
    assert pad[3] - pad[1] >= generator.needed(1.01 * narrow, generator.METAL1_LIMIT)


def test_the_cascode_collector_rises_at_its_middle():
    assert collector(0.5, "Q2").access == 0
    assert collector(0.5, "Q3").access == -625
    assert collector_pads(0.5, "Q2") == [] and len(collector_pads(0.5, "Q3")) == 1
