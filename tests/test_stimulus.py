"""Tests of the macro stimulus."""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stimulus  # noqa: E402


def test_checkerboard_alternates_in_rows_and_columns():
    assert stimulus.checkerboard(0, 0, 0) == 0
    assert stimulus.checkerboard(0, 1, 0) == 1
    assert stimulus.checkerboard(1, 0, 0) == 1
    assert stimulus.checkerboard(1, 1, 1) == 1


def test_macro_sequence_has_both_patterns_and_reads():
    cycles = stimulus.macro_sequence()
    assert stimulus.PRESET_CYCLES == 17
    assert len(cycles) == 17 + 64
    # the checked pattern: writes at 17 and 49, reads at 33 and 65
    assert [cycle["we"] for cycle in cycles[17:33]] == [1] * 16
    assert [cycle["we"] for cycle in cycles[33:49]] == [0] * 16
    assert [cycle["we"] for cycle in cycles[49:65]] == [1] * 16
    assert [cycle["we"] for cycle in cycles[65:81]] == [0] * 16
    assert cycles[17]["data"][1] == 1 and cycles[49]["data"][1] == 0
    assert [cycle["address"] for cycle in cycles[33:49]] == list(range(16))
    assert [cycle["address"] for cycle in cycles[65:81]] == list(range(1, 16)) + [0]
    assert all(cycle["full"] == 0 for cycle in cycles[17:])


def test_preset_writes_the_inverse_at_full_swing_so_every_checked_write_flips():
    cycles = stimulus.macro_sequence()
    preset = cycles[:16]
    assert all(cycle["we"] == 1 and cycle["full"] == 1 for cycle in preset)
    assert cycles[16]["we"] == 0
    for row in range(16):
        first = cycles[17 + row]
        assert first["address"] == preset[row]["address"] == row
        assert all(a != b for a, b in zip(first["data"], preset[row]["data"]))


def test_every_read_expects_a_word_other_than_the_one_before():
    cycles = stimulus.macro_sequence()
    stored = {}
    previous = None
    for cycle in cycles:
        if cycle["we"]:
            stored[cycle["address"]] = cycle["data"]
            continue
        word = stored[cycle["address"]]
        if previous is not None:
            assert word != previous
        previous = word


def test_deck_sets_no_initial_condition():
    lines = stimulus.deck_lines("macro", stimulus.macro_sequence())
    assert not any(line.startswith(".ic") for line in lines)
    assert lines[1] == ".param stimulus_cycles=81"


def test_data_changes_ahead_of_the_rising_edge():
    levels = stimulus.pin_levels(stimulus.macro_sequence())
    text = stimulus.pwl(levels["A0"])
    times = [float(value) for value in re.findall(r"([0-9.]+)n", text)]
    # A0 changes for cycle 1 with the falling clock, 12.5 ns before its edge at 30 ns
    assert times[1] == pytest.approx(17.5)
    assert times[2] == pytest.approx(17.6)


def test_unknown_sequence_fails(tmp_path):
    with pytest.raises(SystemExit):
        stimulus.main(["nosuch", str(tmp_path / "out.sp")])


def test_calibrated_sequence_alternates_writes_and_reads_after_the_preset():
    cycles = stimulus.calibrated_sequence()
    assert len(cycles) == 17 + 6
    assert cycles[:17] == stimulus.preset_pass()
    alternating = cycles[17:]
    assert [cycle["we"] for cycle in alternating] == [1, 0, 1, 0, 1, 0]
    assert [cycle["address"] for cycle in alternating] == [0, 0, 1, 1, 2, 2]
    assert all(cycle["full"] == 0 and cycle["assist"] == 1 and cycle["ce"] == 1 for cycle in alternating)


def test_each_calibrated_write_flips_its_cells_and_every_later_one_the_data():
    cycles = stimulus.calibrated_sequence()
    writes = [cycle for cycle in cycles[17:] if cycle["we"]]
    preset = {cycle["address"]: cycle["data"] for cycle in cycles[:16]}
    for write in writes:
        assert all(a != b for a, b in zip(write["data"], preset[write["address"]]))
    for before, write in zip(writes, writes[1:]):
        assert all(a != b for a, b in zip(write["data"], before["data"]))


def test_full_swing_variant_differs_only_in_full():
    low = stimulus.calibrated_sequence()
    full = stimulus.calibrated_full_sequence()
    assert full[:17] == low[:17]
    for a, b in zip(low[17:], full[17:]):
        assert b["full"] == 1
        assert dict(a, full=1) == b


def test_read_words_put_d0_in_bit_0():
    cycles = [dict(ce=1, we=1, address=3, full=0, assist=1, data=[1] + [0] * 15),
              dict(ce=1, we=1, address=4, full=0, assist=1, data=[0] * 15 + [1]),
              dict(ce=1, we=0, address=4, full=0, assist=1, data=None),
              dict(ce=1, we=0, address=3, full=0, assist=1, data=None)]
    assert stimulus.read_words(cycles) == {2: 0x8000, 3: 0x0001}


def test_every_calibrated_read_changes_q():
    words = stimulus.read_words(stimulus.calibrated_sequence())
    reads = [words[cycle] for cycle in sorted(words)]
    assert all(a != b for a, b in zip(reads, reads[1:]))


def test_makefile_builds_every_sequence():
    with open(os.path.join(os.path.dirname(__file__), "..", "Makefile")) as handle:
        text = handle.read()
    listed = re.search(r"^STIMULUS := \$\(patsubst %,build/stimulus/%\.sp,(.*)\)$", text, re.M)
    assert listed is not None
    assert sorted(listed[1].split()) == sorted(stimulus.SEQUENCES)
