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
    assert len(cycles) == 64
    assert [cycle["we"] for cycle in cycles[16:32]] == [0] * 16
    assert cycles[0]["data"][1] == 1 and cycles[32]["data"][1] == 0
    assert [cycle["address"] for cycle in cycles[32:48]] == list(range(16))


def test_every_cell_starts_at_zero():
    lines = stimulus.initial_state()
    assert len(lines) == 256
    assert lines[0] == ".ic v(xmacro.xcolumn0.xslice.xcell0.q)=0 v(xmacro.xcolumn0.xslice.xcell0.qb)={vdd}"


def test_data_changes_ahead_of_the_rising_edge():
    levels = stimulus.pin_levels(stimulus.macro_sequence())
    text = stimulus.pwl(levels["A0"])
    times = [float(value) for value in re.findall(r"([0-9.]+)n", text)]
    # A0 changes for cycle 1 ten nanoseconds before its edge at 30 ns
    assert times[1] == pytest.approx(20.0)
    assert times[2] == pytest.approx(20.1)


def test_unknown_sequence_fails(tmp_path):
    with pytest.raises(SystemExit):
        stimulus.main(["nosuch", str(tmp_path / "out.sp")])
