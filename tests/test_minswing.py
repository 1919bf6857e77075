"""Tests of the minimum-swing search"""


def test_unpatched_copy_prints_both_swings(signoff_sim, capsys):
    run = signoff_sim("minswing")
    assert run.returncode == 0, run.output
    one = run.figure("vmin_mv")
    zero = run.figure("vmin_mirror_mv")
    with capsys.disabled():
        print(f"\n  vmin_mv = {one}, vmin_mirror_mv = {zero}", flush=True)
    # both lie between the idle line level and the top tap
    assert 5 < one < 450
    assert 5 < zero < 450


def test_word_line_tied_low_fails_without_a_swing(signoff_sim):
    run = signoff_sim("minswing", patch="minswing_wwl_low.patch")
    assert run.returncode != 0, run.output
    assert "vmin" not in run.output
    assert "vmin" not in run.log
    assert "data 1 is not written at VG = VDD" in run.log
