"""Tests of the receiver offset search"""


def test_write_mux_tied_low_fails_without_an_offset(signoff_sim):
    run = signoff_sim("lwr_offset", patch="lwr_offset_wlwr_low.patch")
    assert run.returncode != 0, run.output
    assert "offset_mv" not in run.output
    assert "offset_mv =" not in run.log
    assert "data 1, LWBL is not high at dv = +150 mV" in run.log


def test_swapped_bias_moves_the_offset(signoff_sim, capsys):
    right = signoff_sim("lwr_offset")
    assert right.returncode == 0, right.output
    swapped = signoff_sim("lwr_offset", patch="lwr_offset_swapped_bias.patch")
    assert swapped.returncode == 0, swapped.output

    # report both figures
    offset = right.figure("offset_mv")
    moved = swapped.figure("offset_mv")
    with capsys.disabled():
        print(f"\n  offset_mv = {offset} with the bias right, {moved} with VBP and VBN swapped", flush=True)
    assert abs(moved - offset) > 20
