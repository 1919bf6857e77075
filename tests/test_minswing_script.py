"""Tests of the minimum-swing script's timing hand-over"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import minswing  # noqa: E402

# control timing at fs, 1.45 V, -40 C (signoff sim minswing, no mismatch)
TIMING = {"drven_ns": 1.6079, "biasen_ns": 1.8738, "open_ns": 4.0693, "close_ns": 4.9523,
          "wwl_ns": 5.553, "edge_drven_ns": 0.5198, "edge_biasen_ns": 0.712,
          "edge_open_ns": 0.1782, "edge_close_ns": 0.0924, "edge_wwl_ns": 0.3133}


def parameters(lines):
    values = {}
    for line in lines:
        name, value = line.split()[1].split("=")
        values[name] = float(value)
    return values


def test_figures_are_read_by_name():
    text = "minswing\nopen_ns = 4.0693\nclose_ns = 4.9523\nother = 1\n"
    assert minswing.read_figures(text, ["open_ns", "close_ns"]) == {"open_ns": 4.0693, "close_ns": 4.9523}


def test_missing_figure_fails():
    with pytest.raises(minswing.MeasurementError, match="close_ns printed 0 times"):
        minswing.read_figures("open_ns = 4.0693\n", ["open_ns", "close_ns"])


def test_garbled_figure_fails():
    with pytest.raises(minswing.MeasurementError, match="not a number"):
        minswing.read_figures("open_ns = 4.06e-x\n", ["open_ns"])


def test_figure_printed_twice_fails():
    with pytest.raises(minswing.MeasurementError, match="printed 2 times"):
        minswing.read_figures("open_ns = 4.1\nopen_ns = 4.2\n", ["open_ns"])


def test_pulses_move_so_that_the_first_edge_starts_at_half_a_nanosecond():
    values = parameters(minswing.pulse_parameters(TIMING))
    assert values["t_drven"] - values["e_drven"] / 1.6 == pytest.approx(0.5e-9)
    assert values["t_open"] - values["t_drven"] == pytest.approx((4.0693 - 1.6079) * 1e-9)
    assert values["t_close"] - values["t_open"] == pytest.approx(0.883e-9)
    assert values["t_wwl"] - values["t_close"] == pytest.approx(0.6007e-9)
    assert values["e_open"] == pytest.approx(0.1782e-9)
    assert values["e_close"] == pytest.approx(0.0924e-9)
    assert values["t_stop"] == pytest.approx(values["t_wwl"] + 4e-9)


def test_slow_biasen_edge_sets_the_start():
    # at sf, -40 C the BIASEN edge is the longest and starts first
    slow = dict(TIMING, edge_biasen_ns=1.41)
    values = parameters(minswing.pulse_parameters(slow))
    assert values["t_biasen"] - values["e_biasen"] / 1.6 == pytest.approx(0.5e-9)
    assert values["t_drven"] - values["e_drven"] / 1.6 > 0.5e-9


def test_swapped_wlwr_edges_fail():
    swapped = dict(TIMING, open_ns=TIMING["close_ns"], close_ns=TIMING["open_ns"])
    with pytest.raises(minswing.MeasurementError, match="out of order"):
        minswing.pulse_parameters(swapped)


def test_word_line_before_wlwr_falls_fails():
    early = dict(TIMING, wwl_ns=4.5)
    with pytest.raises(minswing.MeasurementError, match="out of order"):
        minswing.pulse_parameters(early)


def test_wlwr_shorter_than_its_edges_fails():
    with pytest.raises(minswing.MeasurementError, match="too short"):
        minswing.pulse_parameters(dict(TIMING, close_ns=4.2))


def test_edge_in_seconds_fails():
    with pytest.raises(minswing.MeasurementError, match="not a pulse edge"):
        minswing.pulse_parameters(dict(TIMING, edge_open_ns=1.782e-10))


def test_missing_time_fails():
    partial = dict(TIMING)
    del partial["wwl_ns"]
    with pytest.raises(minswing.MeasurementError, match="no wwl_ns"):
        minswing.pulse_parameters(partial)


def test_project_includes_become_absolute(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include spice/slice.spice\n.include /elsewhere/x.spice\nr1 a 0 1k\n")
    text = minswing.compose("title", "/h/header.spice", "/h/cells.spice", str(deck), [".param x=1"])
    lines = text.splitlines()
    assert lines[:4] == ["title", ".include /h/header.spice", ".include /h/cells.spice", ".param x=1"]
    assert f".include {minswing.ROOT}/spice/slice.spice" in lines
    assert ".include /elsewhere/x.spice" in lines
