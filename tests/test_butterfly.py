"""Tests of the butterfly noise-margin measurement."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import butterfly  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sweep(points=401, top=1.0):
    return [top * index / (points - 1) for index in range(points)]


def inverter(levels, threshold, low=0.0, high=1.0, softness=0.002):
    return [low + (high - low) / (1.0 + math.exp((level - threshold) / softness)) for level in levels]


def test_ideal_inverters_give_half_the_supply():
    levels = sweep()
    q_low, q_high = butterfly.lobes(levels, inverter(levels, 0.5), inverter(levels, 0.5))
    assert q_low == pytest.approx(0.5, abs=0.02)
    assert q_high == pytest.approx(0.5, abs=0.02)


def test_weak_right_inverter_shrinks_the_q_low_lobe():
    # QB flips once Q passes 0.3, so the state with Q low holds only 0.3
    levels = sweep()
    q_low, q_high = butterfly.lobes(levels, inverter(levels, 0.5), inverter(levels, 0.3))
    assert q_low == pytest.approx(0.3, abs=0.02)
    assert q_high == pytest.approx(0.5, abs=0.02)


def test_weak_left_inverter_shrinks_the_q_high_lobe():
    # the same skew on the other side must land in the other lobe
    levels = sweep()
    q_low, q_high = butterfly.lobes(levels, inverter(levels, 0.3), inverter(levels, 0.5))
    assert q_low == pytest.approx(0.5, abs=0.02)
    assert q_high == pytest.approx(0.3, abs=0.02)


def test_monostable_cell_has_no_lobe():
    # inverters with a gain under one cross once, so the cell holds nothing
    levels = sweep()
    soft = inverter(levels, 0.5, softness=0.3)
    assert butterfly.lobes(levels, soft, soft) == (0.0, 0.0)


def test_unequal_curves_fail():
    levels = sweep()
    with pytest.raises(butterfly.MeasurementError):
        butterfly.lobes(levels, inverter(levels, 0.5)[:-3], inverter(levels, 0.5))


def test_not_a_number_fails():
    levels = sweep()
    broken = inverter(levels, 0.5)
    broken[10] = float("nan")
    with pytest.raises(butterfly.MeasurementError):
        butterfly.lobes(levels, broken, inverter(levels, 0.5))


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(butterfly.MeasurementError):
        butterfly.read_curves(str(tmp_path / "absent.txt"), 6)


def test_garbled_sweep_file_fails():
    with pytest.raises(butterfly.MeasurementError):
        butterfly.read_curves(os.path.join(CASES, "garbled_curves.txt"), 6)


def test_loop_is_opened_at_both_storage_nodes():
    with open(os.path.join(CASES, "bitcell_netlist.spice")) as handle:
        opened = butterfly.open_loop(handle.read())
    lines = opened.splitlines()
    assert lines[0].split()[-4:] == ["Q_IN", "QB_IN", "Q", "QB"]
    gates = {line.split()[0]: line.split()[2] for line in lines[1:-1]}
    assert gates["XMPUL"] == "QB_IN"
    assert gates["XMPDR"] == "Q_IN"
    assert gates["XMPGL"] == "WWL"


def test_netlist_without_the_cell_fails():
    with pytest.raises(butterfly.MeasurementError):
        butterfly.open_loop(".subckt other A B\nR1 A B 1k\n.ends other\n")
