"""Tests of the calibrated bench: code search, energy, power and reads"""

import os
import re
import subprocess
import sys

import pytest

from conftest import fake_ngspice

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import calibrated  # noqa: E402
import stimulus  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def search(lowest):
    tried = []

    def passes(code):
        tried.append(code)
        return code >= lowest

    found, results = calibrated.bisect(passes)
    return found, tried, results


# code search

@pytest.mark.parametrize("lowest, order", [(0, [3, 1, 0]), (3, [3, 1, 2]), (7, [3, 5, 6, 7]),
                                           (8, [3, 5, 6, 7]), (1, [3, 1, 0]), (6, [3, 5, 6])])
def test_bisection_finds_the_lowest_code_in_three_or_four_trials(lowest, order):
    found, tried, results = search(lowest)
    assert found == lowest
    assert tried == order
    assert all(results[code] == (code >= lowest) for code in tried)


def test_every_lowest_code_is_found_in_at_most_four_trials():
    for lowest in range(9):
        found, tried, _ = search(lowest)
        assert found == lowest
        assert 3 <= len(tried) <= 4


def test_bisection_ends_on_a_passing_code_with_a_failing_code_below():
    for lowest in range(1, 8):
        _, _, results = search(lowest)
        assert results[lowest] is True and results[lowest - 1] is False


def test_a_lowest_code_that_was_not_tried_fails():
    with pytest.raises(calibrated.MeasurementError, match="code 2 was not shown to write"):
        calibrated.check_bracket(2, {1: False, 3: True})
    with pytest.raises(calibrated.MeasurementError, match="code 1 was not shown to fail"):
        calibrated.check_bracket(2, {2: True, 3: True})


def test_codes_that_disagree_with_one_threshold_fail():
    # a pass below the lowest code, and a failure above it
    with pytest.raises(calibrated.MeasurementError, match="code 0 writes"):
        calibrated.check_bracket(2, {0: True, 1: False, 2: True})
    with pytest.raises(calibrated.MeasurementError, match="code 5 fails"):
        calibrated.check_bracket(2, {1: False, 2: True, 5: False})


def test_calibrated_code_is_one_step_up_and_full_swing_after_code_7():
    assert [calibrated.calibrated_code(lowest) for lowest in range(9)] == [1, 2, 3, 4, 5, 6, 7, 8, 8]
    assert calibrated.pin_code(8) == 7 and calibrated.pin_code(2) == 2


# cell decisions

def trial(full, inverse, first, supply=1.8):
    return {"supply_v": supply, "cell_after_full_v": full, "cell_after_inverse_v": inverse,
            "cell_after_first_v": first}


def test_a_code_passes_only_when_both_writes_flip_the_cell():
    assert calibrated.trial_passes(trial(-1.8, 1.8, -1.8))
    assert not calibrated.trial_passes(trial(-1.8, -1.8, -1.8))
    assert not calibrated.trial_passes(trial(-1.8, 1.8, 1.8))
    assert not calibrated.trial_passes(trial(-1.8, -1.8, 1.8))


def test_a_cell_left_at_1_by_the_full_swing_write_fails():
    with pytest.raises(calibrated.MeasurementError, match="holds 1 after the full-swing write"):
        calibrated.trial_passes(trial(1.8, 1.8, -1.8))


def test_a_cell_between_the_rails_fails():
    with pytest.raises(calibrated.MeasurementError, match="cell_after_inverse_v = 0.4 V is not a settled cell"):
        calibrated.trial_passes(trial(-1.45, 0.4, -1.45, supply=1.45))
    with pytest.raises(calibrated.MeasurementError, match="cell_after_first_v = -1000.0 V"):
        calibrated.trial_passes(trial(-1.8, 1.8, -1000.0))


# energy arithmetic

# two writes: 32 pJ on the drivers is 1000 fJ a bit over 32 bit writes, and
# 0.2 pJ on the array is 100 fJ a bit over the slice's two
FULL_ENERGY = {"energy_driver_j": 32e-12, "energy_array_j": 0.2e-12, "energy_bias_j": 0.1e-12,
               "energy_control_j": 6.4e-12, "energy_reference_j": 0.64e-12}
CODE_ENERGY = {"energy_driver_j": 6.4e-12, "energy_array_j": 0.16e-12, "energy_bias_j": 0.1e-12,
               "energy_control_j": 6.4e-12, "energy_reference_j": 0.64e-12}


def test_energy_split_divides_shared_supplies_over_32_and_the_slice_over_2():
    split = calibrated.energy_split_fj(FULL_ENERGY)
    assert split == pytest.approx({"global": 1000.0, "local": 100.0, "rails": 50.0, "control": 200.0,
                                   "reference": 20.0})


def test_write_ratio_against_full_swing():
    # 200 + 80 + 50 + 200 + 20 = 550 fJ against 1370 fJ
    code = calibrated.energy_split_fj(CODE_ENERGY)
    full = calibrated.energy_split_fj(FULL_ENERGY)
    assert sum(code.values()) == pytest.approx(550.0)
    assert calibrated.write_ratio_pct(code, full) == pytest.approx(40.146, abs=1e-3)


def test_energy_left_at_its_start_value_fails():
    with pytest.raises(calibrated.MeasurementError, match="energy_bias_j = -1"):
        calibrated.energy_split_fj(dict(FULL_ENERGY, energy_bias_j=-1))


def test_driver_energy_of_the_wrong_sign_fails():
    with pytest.raises(calibrated.MeasurementError, match="delivered no energy"):
        calibrated.energy_split_fj(dict(FULL_ENERGY, energy_driver_j=-32e-12))


# power arithmetic

# 45 pJ over six 25 ns cycles is 0.3 mW
MACRO_ENERGY = {"energy_vdd_j": 45e-12, "energy_bias_j": 0.3e-12, "energy_vref_j": 1.5e-12,
                "energy_pins_j": -0.15e-12, "window_s": 150e-9}


def test_power_split_is_energy_over_the_window():
    split = calibrated.power_split_mw(MACRO_ENERGY)
    assert split == pytest.approx({"vdd": 0.3, "bias": 0.002, "vref": 0.01, "pins": -0.001})
    assert sum(split.values()) == pytest.approx(0.311)


def test_power_from_a_vdd_that_takes_energy_fails():
    with pytest.raises(calibrated.MeasurementError, match="VDD delivered no power"):
        calibrated.power_split_mw(dict(MACRO_ENERGY, energy_vdd_j=-45e-12))


def test_power_over_an_empty_window_fails():
    with pytest.raises(calibrated.MeasurementError, match="window_s = 0"):
        calibrated.power_split_mw(dict(MACRO_ENERGY, window_s=0.0))


# cycles of the macro

SEQUENCE = stimulus.calibrated_sequence()


def cycle_figures(energies):
    return {f"energy_cycle_{cycle}_j": joules for cycle, joules in zip(range(17, 23), energies)}


def test_cycle_energies_are_averaged_by_kind():
    # writes in cycles 17, 19 and 21, reads in 18, 20 and 22
    figures = cycle_figures([10e-12, 20e-12, 12e-12, 26e-12, 14e-12, 23e-12])
    means = calibrated.cycle_energies_pj(figures, SEQUENCE, 105e-12)
    assert means == pytest.approx({"write": 12.0, "read": 23.0})


def test_cycles_that_miss_the_window_energy_fail():
    figures = cycle_figures([10e-12, 20e-12, 12e-12, 26e-12, 14e-12, 23e-12])
    with pytest.raises(calibrated.MeasurementError, match="add up to 105.000 pJ, not to the window's 110.000 pJ"):
        calibrated.cycle_energies_pj(figures, SEQUENCE, 110e-12)


def test_cycle_energy_left_at_its_start_value_fails():
    figures = cycle_figures([10e-12, 20e-12, -1, 26e-12, 14e-12, 23e-12])
    with pytest.raises(calibrated.MeasurementError, match="energy_cycle_19_j = -1"):
        calibrated.cycle_energies_pj(figures, SEQUENCE, 105e-12)


def test_read_line_outside_the_rails_fails():
    assert calibrated.check_read_line({"grbl_low_v": 0.43, "supply_v": 1.8}) == 0.43
    with pytest.raises(calibrated.MeasurementError, match="grbl_low_v = -1 V"):
        calibrated.check_read_line({"grbl_low_v": -1, "supply_v": 1.8})


# global lines in the macro

def test_line_peak_is_the_higher_of_both_lines_either_way():
    assert calibrated.check_line({"line_peak_v": 0.21, "line_bar_peak_v": 0.18, "supply_v": 1.8}, 2) == 0.21
    assert calibrated.check_line({"line_peak_v": 0.18, "line_bar_peak_v": 0.21, "supply_v": 1.8}, 2) == 0.21


def test_full_swing_on_either_line_at_a_code_fails():
    with pytest.raises(calibrated.MeasurementError, match="reach 1.7 V in writes at code 2"):
        calibrated.check_line({"line_peak_v": 1.7, "line_bar_peak_v": 0.2, "supply_v": 1.8}, 2)
    with pytest.raises(calibrated.MeasurementError, match="reach 1.7 V in writes at code 2"):
        calibrated.check_line({"line_peak_v": 0.2, "line_bar_peak_v": 1.7, "supply_v": 1.8}, 2)


def test_low_lines_in_full_swing_writes_fail():
    with pytest.raises(calibrated.MeasurementError, match="reach only 0.3 V in full-swing writes"):
        calibrated.check_line({"line_peak_v": 0.3, "line_bar_peak_v": 0.2, "supply_v": 1.8}, 8)


# reads in the macro

def word_lines(words):
    return "".join(f"word_{cycle} = {word}\n" for cycle, word in words.items())


def test_stimulus_reads_return_the_checkerboard_of_their_row():
    words = stimulus.read_words(stimulus.calibrated_sequence())
    assert {cycle: word for cycle, word in words.items() if cycle >= 17} == {18: 0xAAAA, 20: 0x5555, 22: 0xAAAA}


def test_reads_of_the_written_words_pass():
    text = word_lines({17: 0x5555, 18: 0xAAAA, 19: 0xAAAA, 20: 0x5555, 21: 0x5555, 22: 0xAAAA})
    assert calibrated.check_reads(text, stimulus.calibrated_sequence()) == 3


def test_a_wrong_word_fails():
    text = word_lines({17: 0x5555, 18: 0xAAAA, 19: 0xAAAA, 20: 0x5554, 21: 0x5554, 22: 0xAAAA})
    with pytest.raises(calibrated.MeasurementError, match="cycle 20 returned 0x5554, not 0x5555"):
        calibrated.check_reads(text, stimulus.calibrated_sequence())


def test_a_missing_word_fails():
    text = word_lines({17: 0x5555, 18: 0xAAAA, 19: 0xAAAA, 20: 0x5555})
    with pytest.raises(calibrated.MeasurementError, match="word_22 printed 0 times"):
        calibrated.check_reads(text, stimulus.calibrated_sequence())


# A stand-in for ngspice. A write trial prints the cell as the codes in
# FAKE_PASSING would leave it, at the supply of the corner, with the energies of
# a trimmed log: the code-2 and full-swing trials and the macro of signoff sim
# calibrated at tt, 2026-12-23. Each deck's name is appended to FAKE_CALLS.
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, re, sys
cases, mode = os.environ["FAKE_CASES"], os.environ.get("FAKE_MODE", "")
name = os.path.basename(sys.argv[-1])[:-3]
deck = open(sys.argv[-1]).read()
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(name + "\\n")
supply = float(os.environ.get("FAKE_SUPPLY") or os.environ["SIGNOFF_VDD"])
if deck.startswith("calibrated write"):
    code, full = map(int, re.search(r"^\\.param code=(\\d) low_full=(\\d)$", deck, re.M).groups())
    passing = full or str(code) in os.environ["FAKE_PASSING"].split(",")
    text = open(os.path.join(cases, "calibrated_write_full.log" if full else "calibrated_write_code.log")).read()
    text += f"supply_v = {supply}\\ncell_after_full_v = {-supply}\\n"
    text += f"cell_after_inverse_v = {supply if passing else -supply}\\ncell_after_first_v = {-supply}\\n"
else:
    text = open(os.path.join(cases, "calibrated_macro.log")).read()
    if re.search(r"^\\.include \\S*/calibrated_full\\.sp$", deck, re.M):
        text = re.sub(r"(?m)^line_peak_v = .*$", "line_peak_v = 1.79", text)
if mode.startswith("drop:") and name == mode.split(":")[1]:
    text = "".join(line for line in text.splitlines(True) if not line.startswith(mode.split(":")[2]))
if mode.startswith("garble:") and name == mode.split(":")[1]:
    text = re.sub(rf"(?m)^({mode.split(':')[2]} = \\S+)", r"\\1x", text)
sys.stdout.write(text)
sys.exit(1 if mode == "fail:" + name else 0)
"""


def run_script(tmp_path, passing, mode="", corner="tt", supply="1.8", printed_supply=""):
    tools = fake_ngspice(tmp_path, FAKE_NGSPICE)
    folder = tmp_path / "run"
    folder.mkdir()
    calls = tmp_path / "calls"
    calls.write_text("")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FAKE_CASES=CASES, FAKE_MODE=mode,
                       FAKE_PASSING=",".join(map(str, passing)), FAKE_CALLS=str(calls), FAKE_SUPPLY=printed_supply,
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER="/h/header.spice",
                       SIGNOFF_NETLIST="/h/cells.spice", SIGNOFF_CORNER=corner, SIGNOFF_VDD=supply)
    done = subprocess.run([sys.executable, os.path.join(calibrated.ROOT, "scripts", "calibrated.py")],
                          env=environment, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done, {name: float(value) for name, value in figures.items()}, calls.read_text().split()


def test_script_at_typical_prints_the_code_energy_and_power(tmp_path):
    done, figures, calls = run_script(tmp_path, range(1, 8))
    assert done.returncode == 0, done.stderr
    assert calls == ["calibrated_write_code3", "calibrated_write_code1", "calibrated_write_code0",
                     "calibrated_write_code2", "calibrated_write_full", "calibrated_macro"]
    assert figures["lowest_code"] == 1
    assert figures["code"] == 2
    assert figures["search_trials"] == 3
    # hand-computed from the trimmed logs: 7.81972 pJ on the drivers over 32 bit
    # writes, 0.177183 pJ on the array over 2, and 639.975 against 1586.264 fJ
    assert figures["energy_code_global_fj"] == pytest.approx(244.37, abs=0.01)
    assert figures["energy_code_local_fj"] == pytest.approx(88.59, abs=0.01)
    assert figures["energy_code_control_fj"] == pytest.approx(232.31, abs=0.01)
    assert figures["energy_code_fj"] == pytest.approx(639.98, abs=0.01)
    assert figures["energy_full_global_fj"] == pytest.approx(1213.40, abs=0.01)
    assert figures["energy_full_fj"] == pytest.approx(1586.26, abs=0.01)
    assert figures["write_ratio_pct"] == pytest.approx(40.34, abs=0.01)
    # 106.95 pJ from VDD over 150 ns, and the other sources beside it
    assert figures["power_vdd_uw"] == pytest.approx(713.00, abs=0.01)
    assert figures["power_vref_uw"] == pytest.approx(-0.03, abs=0.01)
    assert figures["power_mw"] == pytest.approx(0.7150, abs=1e-4)
    assert figures["energy_write_cycle_pj"] == pytest.approx(11.630, abs=1e-3)
    assert figures["energy_read_cycle_pj"] == pytest.approx(24.020, abs=1e-3)
    assert figures["reads_ok"] == 3
    assert figures["line_peak_mv"] == pytest.approx(323.2)
    assert figures["grbl_low_mv"] == pytest.approx(426.9)


def test_script_at_a_skew_corner_searches_the_code_alone(tmp_path):
    done, figures, calls = run_script(tmp_path, range(3, 8), corner="fs", supply="1.45")
    assert done.returncode == 0, done.stderr
    assert calls == ["calibrated_write_code3", "calibrated_write_code1", "calibrated_write_code2",
                     "calibrated_write_code4"]
    assert figures["lowest_code"] == 3 and figures["code"] == 4
    assert "write_ratio_pct" not in figures and "power_mw" not in figures


def test_lowest_code_0_needs_no_further_trial(tmp_path):
    done, figures, calls = run_script(tmp_path, range(8), corner="ss", supply="1.45")
    assert done.returncode == 0, done.stderr
    assert calls == ["calibrated_write_code3", "calibrated_write_code1", "calibrated_write_code0"]
    assert figures["lowest_code"] == 0 and figures["code"] == 1


def test_lowest_code_7_selects_full_swing(tmp_path):
    done, figures, calls = run_script(tmp_path, [7])
    assert done.returncode == 0, done.stderr
    assert calls == ["calibrated_write_code3", "calibrated_write_code5", "calibrated_write_code6",
                     "calibrated_write_code7", "calibrated_write_full", "calibrated_macro"]
    assert figures["lowest_code"] == 7 and figures["code"] == 8
    assert figures["write_ratio_pct"] == pytest.approx(100.0)


def test_no_passing_code_prints_8_and_runs_the_macro_at_full_swing(tmp_path):
    done, figures, calls = run_script(tmp_path, [])
    assert done.returncode == 0, done.stderr
    assert figures["lowest_code"] == 8 and figures["code"] == 8
    assert figures["write_ratio_pct"] == pytest.approx(100.0)
    macro = (tmp_path / "run" / "calibrated_macro.sp").read_text()
    assert re.search(r"^\.include \S*/build/stimulus/calibrated_full\.sp$", macro, re.M)
    assert ".param code=7" in macro


def test_calibrated_code_that_fails_above_a_passing_code_fails_the_run(tmp_path):
    # codes 1 and 3 to 7 write, code 2 does not
    done, figures, _ = run_script(tmp_path, [1, 3, 4, 5, 6, 7])
    assert done.returncode != 0
    assert "code 1 writes but the calibrated code 2 does not" in done.stderr
    assert "code" not in figures and "write_ratio_pct" not in figures


def test_failed_trial_fails_the_run(tmp_path):
    done, figures, _ = run_script(tmp_path, range(1, 8), mode="fail:calibrated_write_code1")
    assert done.returncode != 0
    assert "ngspice failed on calibrated_write_code1.sp" in done.stderr
    assert not figures


def test_missing_cell_figure_fails(tmp_path):
    done, figures, _ = run_script(tmp_path, range(1, 8), mode="drop:calibrated_write_code0:cell_after_first_v")
    assert done.returncode != 0
    assert "cell_after_first_v printed 0 times" in done.stderr
    assert not figures


@pytest.mark.parametrize("mode, message, absent", [
    ("garble:calibrated_write_full:energy_driver_j", "is not a number", "write_ratio_pct"),
    ("drop:calibrated_macro:energy_vdd_j", "energy_vdd_j printed 0 times", "power_mw"),
    ("garble:calibrated_macro:word_20", "is not a number", "power_mw"),
    ("fail:calibrated_macro", "ngspice failed on calibrated_macro.sp", "power_mw"),
])
def test_bad_energy_or_macro_output_fails(tmp_path, mode, message, absent):
    done, figures, _ = run_script(tmp_path, range(1, 8), mode=mode)
    assert done.returncode != 0
    assert message in done.stderr
    assert absent not in figures


def test_trial_at_the_wrong_supply_fails(tmp_path):
    done, figures, calls = run_script(tmp_path, range(1, 8), corner="ss", supply="1.45", printed_supply="1.8")
    assert done.returncode != 0
    assert "calibrated_write_code3 ran at 1.8 V, not at 1.45 V" in done.stderr
    assert calls == ["calibrated_write_code3"]
    assert not figures
