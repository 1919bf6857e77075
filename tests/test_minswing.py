"""Tests of the minimum-swing search"""

import pytest

# each swing with the difference at the fall of WL_WR that the receiver took
SWINGS = {"vmin_mv": "wlwr_fall_diff_mv", "vmin_mirror_mv": "wlwr_fall_diff_mirror_mv",
          "vmin_high_mv": "wlwr_fall_diff_high_mv", "vmin_high_mirror_mv": "wlwr_fall_diff_high_mirror_mv"}


def test_unpatched_copy_prints_both_supplies(signoff_sim, capsys):
    run = signoff_sim("minswing")
    assert run.returncode == 0, run.output
    swings = {name: run.printed(name) for name in SWINGS}
    with capsys.disabled():
        print("\n  " + ", ".join(f"{name} = {value}" for name, value in swings.items()), flush=True)
    assert run.printed("supply_v") == 1.8
    assert run.printed("supply_high_v") == 1.95

    # each lies between the idle line level and the top tap, above what the receiver took
    for name, value in swings.items():
        assert 5 < value < 450, name
        assert 0 < run.printed(SWINGS[name]) <= value, name
    worst = max(abs(swings["vmin_high_mv"] - swings["vmin_mv"]),
                abs(swings["vmin_high_mirror_mv"] - swings["vmin_mirror_mv"]))
    assert run.printed("vmin_supply_diff_mv") == pytest.approx(worst, abs=0.011)


def test_ideal_lines_give_the_known_levels(signoff_sim, capsys):
    # the data line ramps at VG per 20 ns from DRVEN, so 10 ns after DRVEN it sits at VG / 2
    run = signoff_sim("minswing", patch="minswing_ideal_lines.patch")
    assert run.returncode == 0, run.output
    for suffix in ["", "_high"]:
        ramp_ns = run.printed(f"close{suffix}_ns") - run.printed(f"drven{suffix}_ns")
        for direction in ["", "_mirror"]:
            gate = run.printed(f"vg{suffix}{direction}_mv")
            level = run.printed(f"vmin{suffix}{direction}_mv")
            taken = run.printed(f"wlwr_fall_diff{suffix}{direction}_mv")
            with capsys.disabled():
                print(f"\n  vmin{suffix}{direction}_mv: VG {gate} mV, level {level} mV, {taken} mV at the fall",
                      flush=True)
            assert level == pytest.approx(gate / 2, rel=0.005)
            assert taken == pytest.approx(gate * ramp_ns / 20, rel=0.03)


def test_word_line_tied_low_fails_without_a_swing(signoff_sim):
    run = signoff_sim("minswing", patch="minswing_wwl_low.patch")
    assert run.returncode != 0, run.output
    assert "vmin" not in run.output
    assert "vmin" not in run.log
    assert "data 1 is not written at VG = VDD" in run.log
