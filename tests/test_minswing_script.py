"""Tests of the minimum-swing script: timing hand-over, supplies and figures"""

import os
import re
import subprocess
import sys

import pytest

from conftest import fake_ngspice

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import minswing  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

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


def test_non_finite_figure_fails():
    with pytest.raises(minswing.MeasurementError, match="not finite"):
        minswing.read_figures("vmin_mv = nan\n", ["vmin_mv"])


def test_high_supply_names():
    assert minswing.high_name("vmin_mv") == "vmin_high_mv"
    assert minswing.high_name("vmin_mirror_mv") == "vmin_high_mirror_mv"
    assert minswing.high_name("wlwr_fall_diff_mirror_mv") == "wlwr_fall_diff_high_mirror_mv"
    assert minswing.high_name("edge_close_ns") == "edge_close_high_ns"
    assert minswing.high_name("supply_v") == "supply_high_v"


def test_supply_difference_takes_the_worst_direction_either_way():
    # the write of 1 moves most in the first case, the write of 0 in the second
    corner = {"vmin_mv": 80.0, "vmin_mirror_mv": 70.0}
    high = {"vmin_mv": 150.0, "vmin_mirror_mv": 75.0}
    assert minswing.supply_difference(corner, high) == pytest.approx(70.0)
    corner = {"vmin_mv": 70.0, "vmin_mirror_mv": 80.0}
    high = {"vmin_mv": 75.0, "vmin_mirror_mv": 150.0}
    assert minswing.supply_difference(corner, high) == pytest.approx(70.0)


def test_supply_difference_is_a_magnitude():
    corner = {"vmin_mv": 150.0, "vmin_mirror_mv": 75.0}
    high = {"vmin_mv": 80.0, "vmin_mirror_mv": 70.0}
    assert minswing.supply_difference(corner, high) == pytest.approx(70.0)


def test_wrong_supply_fails():
    minswing.check_supply(1.95, 1.95, "the search deck")
    with pytest.raises(minswing.MeasurementError, match="ran at 1.45 V, not at 1.95 V"):
        minswing.check_supply(1.45, 1.95, "the search deck")


def test_swing_outside_the_supply_fails():
    minswing.check_swings({"vmin_mv": 138.9, "vmin_mirror_mv": 125.1}, 1.45)
    with pytest.raises(minswing.MeasurementError, match="vmin_mirror_mv = 0"):
        minswing.check_swings({"vmin_mv": 138.9, "vmin_mirror_mv": 0.0}, 1.45)
    with pytest.raises(minswing.MeasurementError, match="vmin_mv = 2000"):
        minswing.check_swings({"vmin_mv": 2000.0, "vmin_mirror_mv": 125.1}, 1.95)


# A stand-in for ngspice that prints the logs of sample 1 at fs, 1.45 V, -40 C
# (signoff sim minswing, 2026-12-23), chosen by the deck's title and supply.
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
cases, mode = os.environ["FAKE_CASES"], os.environ.get("FAKE_MODE", "")
deck = open(sys.argv[-1]).read()
kind = "timing" if deck.startswith("minswing timing") else "search"
high = ".param vdd=1.95" in deck and mode != "ignore_supply"
name = f"minswing_fs_{kind}{'_high' if high else ''}"
text = open(os.path.join(cases, name + ".log")).read()
if mode.startswith("drop:") and name == mode.split(":")[1]:
    text = "".join(line for line in text.splitlines(True) if not line.startswith(mode.split(":")[2]))
if mode.startswith("garble:") and name == mode.split(":")[1]:
    text = text.replace(mode.split(":")[2], mode.split(":")[2][:-2] + "e-x")
sys.stdout.write(text)
sys.exit(1 if mode == "fail:" + name else 0)
"""


def run_script(tmp_path, mode="", corner_supply="1.45"):
    tools = fake_ngspice(tmp_path, FAKE_NGSPICE)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FAKE_CASES=CASES, FAKE_MODE=mode,
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER="/h/header.spice",
                       SIGNOFF_NETLIST="/h/cells.spice", SIGNOFF_VDD=corner_supply)
    done = subprocess.run([sys.executable, os.path.join(minswing.ROOT, "scripts", "minswing.py")],
                          env=environment, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done, {name: float(value) for name, value in figures.items()}, folder


def test_script_prints_both_supplies_and_their_worst_difference(tmp_path):
    done, figures, _ = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vmin_mv"] == pytest.approx(138.94, abs=0.01)
    assert figures["vmin_mirror_mv"] == pytest.approx(125.14, abs=0.01)
    assert figures["vmin_high_mv"] == pytest.approx(279.26, abs=0.01)
    assert figures["vmin_high_mirror_mv"] == pytest.approx(259.18, abs=0.01)
    assert figures["wlwr_fall_diff_mv"] == pytest.approx(66.33, abs=0.01)
    assert figures["wlwr_fall_diff_mirror_mv"] == pytest.approx(55.27, abs=0.01)
    assert figures["wlwr_fall_diff_high_mv"] == pytest.approx(65.17, abs=0.01)
    assert figures["wlwr_fall_diff_high_mirror_mv"] == pytest.approx(49.74, abs=0.01)
    assert figures["vmin_supply_diff_mv"] == pytest.approx(140.32, abs=0.01)
    assert figures["supply_v"] == 1.45
    assert figures["supply_high_v"] == 1.95
    assert figures["wlwr_width_ns"] == pytest.approx(0.8026, abs=1e-4)
    assert figures["wlwr_width_high_ns"] == pytest.approx(0.3748, abs=1e-4)


def test_each_search_gets_its_own_supply_and_timing(tmp_path):
    done, _, folder = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    corner = parameters(line for line in (folder / "minswing_search.sp").read_text().splitlines()
                        if line.startswith(".param "))
    high = parameters(line for line in (folder / "minswing_search_high.sp").read_text().splitlines()
                      if line.startswith(".param "))
    assert "vdd" not in corner
    assert high["vdd"] == 1.95
    assert corner["t_close"] - corner["t_open"] == pytest.approx((4.92098 - 4.11833) * 1e-9)
    assert high["t_close"] - high["t_open"] == pytest.approx((2.26705 - 1.89227) * 1e-9)
    assert ".param vdd=1.95" in (folder / "minswing_timing_high.sp").read_text()
    assert ".param vdd=" not in (folder / "minswing_timing.sp").read_text()


def test_search_left_at_the_header_supply_fails(tmp_path):
    done, figures, _ = run_script(tmp_path, mode="ignore_supply")
    assert done.returncode != 0
    assert "the timing deck ran at 1.45 V, not at 1.95 V" in done.stderr
    assert not any(name.startswith("vmin") for name in figures)


def test_corner_supply_unlike_the_header_fails(tmp_path):
    done, figures, _ = run_script(tmp_path, corner_supply="1.8")
    assert done.returncode != 0
    assert "ran at 1.45 V, not at 1.8 V" in done.stderr
    assert not any(name.startswith("vmin") for name in figures)


def test_failed_simulation_at_the_high_supply_fails(tmp_path):
    done, figures, _ = run_script(tmp_path, mode="fail:minswing_fs_search_high")
    assert done.returncode != 0
    assert "ngspice failed on minswing_search_high.sp" in done.stderr
    assert not any(name.startswith("vmin") for name in figures)


def test_missing_high_supply_figure_fails(tmp_path):
    done, figures, _ = run_script(tmp_path, mode="drop:minswing_fs_search_high:vmin_mirror_mv")
    assert done.returncode != 0
    assert "vmin_mirror_mv printed 0 times" in done.stderr
    assert not any(name.startswith("vmin") for name in figures)


def test_garbled_high_supply_figure_fails(tmp_path):
    done, figures, _ = run_script(tmp_path, mode="garble:minswing_fs_search_high:65.173")
    assert done.returncode != 0
    assert "is not a number" in done.stderr
    assert not any(name.startswith("vmin") for name in figures)


def test_missing_supply_of_the_timing_deck_fails(tmp_path):
    done, _, _ = run_script(tmp_path, mode="drop:minswing_fs_timing:supply_v")
    assert done.returncode != 0
    assert "supply_v printed 0 times" in done.stderr
