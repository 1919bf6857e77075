"""Tests of the mismatch split, without simulation"""

import math
import os
import re
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import mismatch_split as split  # noqa: E402

DECK = os.path.join(CASES, "split_deck.sp")
MODELS = [os.path.join(CASES, "libs.tech", "split_models.spice")]
LOG = os.path.join(CASES, "minswing_run.log")
LATCH = ("latch", "latch pair", ["latch:xmpl", "latch:xmnl"])
BUFFERS = ("buffers", "buffers", ["latch:xbuf", ":xdrive"])


def netlist():
    return split.Netlist(DECK, [DECK])


def masters(text):
    """{instance: master} of the instance cards of a text, in lower case"""
    found = {}
    for _, _, card in split.cards_of(text):
        words = split.split_words(card)
        if words and words[0][0] in "xX":
            found[words[0].lower()] = words[split.master_index(words)].lower()
    return found


def subckt_blocks(copies):
    return sorted(block.strip() for block in re.split(r"\n\s*\n", copies) if block.strip())


# statistics

def test_sigma_divides_by_n_minus_1():
    values = [2, 4, 4, 4, 5, 5, 7, 9]
    assert split.mean(values) == pytest.approx(5.0, abs=1e-12)
    assert split.sigma(values) == pytest.approx(math.sqrt(32 / 7), abs=1e-9)
    assert split.sigma([10.0, 12.0]) == pytest.approx(math.sqrt(2), abs=1e-9)


def test_sigma_needs_two_values():
    with pytest.raises(split.SplitError):
        split.sigma([3.0])
    with pytest.raises(split.SplitError):
        split.mean([])


def test_root_sum_square():
    assert split.root_sum_square([3.0, 4.0]) == pytest.approx(5.0, abs=1e-12)
    assert split.root_sum_square([30.0, 40.0, 0.0]) == pytest.approx(50.0, abs=1e-12)
    assert split.root_sum_square([12.0]) == pytest.approx(12.0, abs=1e-12)


# run logs

def test_log_gives_both_figures():
    figures = split.read_figures(open(LOG).read())
    assert figures == {"vmin_mv": pytest.approx(174.108, abs=1e-9), "vmin_mirror_mv": pytest.approx(180.707, abs=1e-9)}


@pytest.mark.parametrize("old, new", [
    ("vmin_mirror_mv = 180.707\n", ""),
    ("vmin_mv = 174.108\n", ""),
    ("vmin_mv = 174.108", "vmin_mv = 17a.108"),
    ("vmin_mv = 174.108", "vmin_mv = nan"),
    ("vmin_mv = 174.108", "vmin_mv ="),
    ("vmin_mirror_mv = 180.707", "vmin_mirror_mv = 180.707\nvmin_mirror_mv = 181.0"),
    ("ngspice-45 done", "Error: unknown subckt: xslice.xcell0 bitcell8t__mismatch\nngspice-45 done"),
    ("ngspice-45 done", "doAnalyses: TRAN:  Timestep too small; time = 2.5e-09\nngspice-45 done"),
])
def test_missing_or_garbled_figure_fails(old, new):
    text = open(LOG).read()
    assert old in text
    with pytest.raises(split.SplitError):
        split.read_figures(text.replace(old, new))


def test_search_ends_inside_its_range():
    assert split.search_ends(open(LOG).read()) == {}


def test_search_that_never_writes_ends_at_the_top():
    text = open(LOG).read()
    levels = iter([0.0, 1.45] + [1.45 * (1 - 2.0 ** -step) for step in range(1, 11)] + [0.0, 1.45] + [0.725] * 10)
    changed = re.sub(r"(?m)^vg_source\s+\S+$", lambda _: f"vg_source {next(levels)}", text)
    assert split.search_ends(changed) == {"vmin_mv": "top"}


def test_search_that_always_writes_ends_at_the_bottom():
    text = open(LOG).read()
    levels = iter([0.0, 1.45] + [0.725] * 10 + [0.0, 1.45] + [1.45 * 2.0 ** -step for step in range(1, 11)])
    changed = re.sub(r"(?m)^vg_source\s+\S+$", lambda _: f"vg_source {next(levels)}", text)
    assert split.search_ends(changed) == {"vmin_mirror_mv": "bottom"}


def test_log_without_every_step_fails():
    text = open(LOG).read()
    with pytest.raises(split.SplitError):
        split.search_ends(re.sub(r"(?m)^vg_source .*\n", "", text, count=1))


# netlists

def test_words_keep_expressions_whole():
    words = split.split_words("XM1 d g s b nfet l = 0.3 ad='int((nf+1)/2) * W/nf' w={2 * l}")
    assert words[5:] == ["nfet", "l", "=", "0.3", "ad='int((nf+1)/2) * W/nf'", "w={2 * l}"]
    assert words[split.master_index(words)] == "nfet"
    assert split.master_index("xslice a b 0 slice".split()) == 4


def test_groups_split_the_fixture():
    assert split.check_groups(netlist(), [LATCH, BUFFERS]) == 6


@pytest.mark.parametrize("groups", [
    [LATCH],
    [LATCH, BUFFERS, ("whole", "whole latch", [":xlatch"])],
    [LATCH, ("inverters", "inverter NMOS", ["inv:xmn", "inv:xmp"])],
])
def test_groups_that_miss_or_repeat_a_device_fail(groups):
    with pytest.raises(split.SplitError):
        split.check_groups(netlist(), groups)


def test_unknown_instance_fails():
    with pytest.raises(split.SplitError):
        split.switch_on(netlist(), ["latch:xmissing"], MODELS)


def test_latch_group_renames_its_devices_alone():
    texts, copies = split.switch_on(netlist(), LATCH[2], MODELS)
    found = masters(texts[DECK])
    assert found["xmpl"] == "sky130_fd_pr__pfet_01v8__mismatch"
    assert found["xmnl"] == "sky130_fd_pr__nfet_01v8__mismatch"
    assert found["xbuf"] == "inv"
    assert found["xdrive"] == "inv"
    assert found["xmn"] == "sky130_fd_pr__nfet_01v8"
    assert found["xmp"] == "sky130_fd_pr__pfet_01v8"
    assert "inv__mismatch" not in copies


def test_buffer_group_renames_its_devices_alone():
    texts, copies = split.switch_on(netlist(), BUFFERS[2], MODELS)
    found = masters(texts[DECK])
    assert found["xbuf"] == "inv__mismatch"
    assert found["xdrive"] == "inv__mismatch"
    assert found["xmpl"] == "sky130_fd_pr__pfet_01v8"
    assert found["xmnl"] == "sky130_fd_pr__nfet_01v8"
    assert found["xmn"] == "sky130_fd_pr__nfet_01v8"

    # the copy of the inverter uses the switched kit devices
    inner = masters(copies)
    assert inner["xmn"] == "sky130_fd_pr__nfet_01v8__mismatch"
    assert inner["xmp"] == "sky130_fd_pr__pfet_01v8__mismatch"
    assert ".subckt inv__mismatch a y vdd vss" in copies


def test_two_groups_in_either_order_give_the_same_decks():
    first_texts, first_copies = split.switch_on(netlist(), LATCH[2] + BUFFERS[2], MODELS)
    second_texts, second_copies = split.switch_on(netlist(), BUFFERS[2] + LATCH[2], MODELS)
    assert first_texts == second_texts
    assert subckt_blocks(first_copies) == subckt_blocks(second_copies)
    found = masters(first_texts[DECK])
    assert found["xmpl"] == "sky130_fd_pr__pfet_01v8__mismatch"
    assert found["xdrive"] == "inv__mismatch"
    assert found["xmn"] == "sky130_fd_pr__nfet_01v8"


def test_continued_card_is_rewritten_whole():
    texts, _ = split.switch_on(netlist(), [":xdrive"], MODELS)
    assert "xdrive in q vdd 0 inv__mismatch" in texts[DECK]
    assert "\n+ q vdd 0 inv" not in texts[DECK]
    assert "xlatch q qb vdd 0 latch\n" in texts[DECK]


def test_kit_copy_switches_its_mismatch_on():
    text = split.kit_copy("sky130_fd_pr__nfet_01v8", MODELS, {})
    assert text.startswith(".subckt  sky130_fd_pr__nfet_01v8__mismatch ")
    assert text.rstrip().endswith(".ends sky130_fd_pr__nfet_01v8__mismatch")
    assert "mc_mm_switch" not in text.lower()
    assert "mismatch_factor*1*AGAUSS" in text
    assert "pfet" not in text


def test_kit_device_without_a_switch_fails():
    with pytest.raises(split.SplitError):
        split.kit_copy("sky130_fd_pr__nfet_01v8_lvt", MODELS, {})
    with pytest.raises(split.SplitError):
        split.kit_copy("sky130_fd_pr__nfet_05v0_nvt", MODELS, {})


def test_deck_settings():
    text = open(DECK).read()
    changed = split.set_deck(text, seed=17, switch=0)
    assert ".option seed=17" in changed
    assert "MC_MM_SWITCH=1" not in changed
    assert changed.count(".param MC_MM_SWITCH=0") == 2
    with pytest.raises(split.SplitError):
        split.set_deck(text.replace(".option seed=1", ""), seed=3)
    with pytest.raises(split.SplitError):
        split.set_deck(text, includes=["/tmp/cells.spice"])


def test_part_of_a_shared_master_gets_its_own_copy():
    texts, copies = split.switch_on(netlist(), ["latch:xbuf.xmn"], MODELS)
    found = masters(texts[DECK])
    assert found["xbuf"] == "inv__part_xmn"
    assert found["xdrive"] == "inv"
    assert ".subckt inv__part_xmn a y vdd vss" in copies
    part = copies[copies.index(".subckt inv__part_xmn"):]
    part = part[:part.index(".ends")]
    inner = masters(part)
    assert inner == {"xmn": "sky130_fd_pr__nfet_01v8__mismatch", "xmp": "sky130_fd_pr__pfet_01v8"}


def test_parts_of_a_shared_master_split_the_fixture():
    groups = [LATCH, ("nmos", "buffer NMOS", ["latch:xbuf.xmn"]), ("pmos", "buffer PMOS", ["latch:xbuf.xmp"]),
              ("drive", "driving inverter", [":xdrive"])]
    assert split.check_groups(netlist(), groups) == 6
    with pytest.raises(split.SplitError):
        split.check_groups(netlist(), groups[:2] + groups[3:])
    with pytest.raises(split.SplitError):
        split.switch_on(netlist(), ["latch:xbuf.xmissing"], MODELS)


def test_parts_in_either_order_give_the_same_decks():
    first_texts, first_copies = split.switch_on(netlist(), ["latch:xbuf.xmp", "latch:xbuf.xmn", ":xdrive"], MODELS)
    second_texts, second_copies = split.switch_on(netlist(), [":xdrive", "latch:xbuf.xmn", "latch:xbuf.xmp"], MODELS)
    assert first_texts == second_texts
    assert subckt_blocks(first_copies) == subckt_blocks(second_copies)
    assert masters(first_texts[DECK])["xbuf"] == "inv__part_xmn_xmp"
