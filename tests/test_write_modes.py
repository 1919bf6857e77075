"""Tests of the write-modes bench"""

# the limit of the assist_off_swing row in signoff/polarbias.toml
FULL_SWING_V = 1.3


def test_control_that_ignores_assist_low_fails_the_full_swing_row(signoff_sim, capsys):
    run = signoff_sim("write_modes", patch="control_ignores_assist.patch")
    swing = run.figure("assist_off_swing_v")
    with capsys.disabled():
        print(f"\n  assist_off_swing_v = {swing} on the patched copy", flush=True)
    assert swing < FULL_SWING_V
