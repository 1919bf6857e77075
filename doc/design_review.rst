Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. Each case below held for the plan and is covered by
a run. Severity is the reviewers' grading. The status says what the latest run
showed; figures name their bench and corner and come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - DR1
     - A 15 uA buffer cannot hold the swing while 16 columns flip back to back
       at code 7 (1.44 pC per write), so the swing sags 20 to 40%.
     - serious
     - Each line has its own NMOS follower on a shared gate line VG, set by a
       replica loop that carries only gate current.
     - ``swing_droop.droop_mv`` at most 25 mV (row ``swing_droop``), and the
       locked row ``swing_loop_phase_margin``. Met: 2.6 mV at tt in the whole run; 0.9 to 3.2 mV at the other corners in single runs. Phase margin at least 73 degrees.
   * - DR2
     - Taps proportional to VDD give 282 mV for code 5 at 1.45 V, so a code
       calibrated at 1.95 V writes too little after the supply sags.
     - serious
     - Absolute taps, VSW = VBP x (CODE + 2) / 2, from a loop on a filtered
       copy of VBP with nine equal res_high_po units.
     - ``swing_levels.line_err_mv`` at most 10 mV at 1.45 and 1.95 V, every
       code (row ``swing_levels``). Open: 6.2 and 7.2 mV at tt, 5.2 and 7.4 mV at ss, but 26.3 mV at ff, 14.9 mV at sf and 14.6 mV at fs. Listed in signoff/pending.
   * - DR3
     - The kit's sf section has the fast NMOS, so rows named SF would run at
       the easiest write, and slow-NMOS corners were run only cold.
     - serious
     - Offset and minimum-swing rows run at both sf and fs, write time at both
       temperature ends of every corner.
     - Locked rows ``lwr_offset_sigma``, ``min_swing_mean``,
       ``min_swing_sigma`` and ``write_time``. Offset sigma 13.1 mV at sf and 12.1 mV at fs (met). Write time at most 2.66 ns, at sf and -40 C (met). Minimum swing misses its goal at fs (357 mV at -40 C alone). Listed in signoff/pending (whole CI run of 2026-12-22 20:03).
   * - DR4
     - After full-swing writes, a line left at VDD hands the next low-swing
       write of the same data several codes too much, so calibration can latch
       a code that is too low.
     - serious
     - A full-swing write returns both global lines to VSS (RZ) at the end of
       its cycle.
     - ``write.full_then_low_start_mv`` at most 20 mV and
       ``write.full_then_low_line_mv`` within 100 +/- 10 mV at code 0
       (rows ``full_then_low_*``). Met at tt: the line starts at -7.2 mV and settles at 93.2 mV.
   * - DR5
     - The 50 mV between VDD and VREF must hold the latch offset, the GRBL
       droop of a 1-read and the kickback of 16 latches.
     - serious
     - The LRBL device of the buffer sits at GRBL, VREF is decoupled at every
       amplifier, and the StrongARM offset sigma is held to 5.5 mV.
     - ``read.reads_ok`` equal to 2 at every corner with the other 15 amplifiers reading the
       opposite value (row ``read_both_values``), and ``sa_offset.offset_mv``
       sigma at most 5.5 mV (row ``sense_offset_sigma``). Met: a 1-read and then a 0-read at every corner (whole CI run of 2026-12-22 20:03), and 80 of 80 reads on the sense bench. Offset sigma 2.9 mV at tt (3.0 and 3.1 mV at ss and ff in single runs). The fix also needed 250 fF on GRBL at the amplifier, so that the kickback is equal on both inputs.
   * - DR6
     - With ASSIST low the calibrated code has lost its tilt and VSS raising,
       so a marginal column fails with no flag.
     - serious
     - The control forces full swing whenever the captured ASSIST is low.
     - ``write_modes.assist_off_swing_v`` at least 1.3 V and
       ``write_modes.assist_off_written`` equal to 1 (rows ``assist_off_*``). Met at tt: the line reaches 1.71 V and the cell is written.
   * - DR7
     - Receiver crowbar current during WL_WR adds about 115 fJ per bit and
       breaks the 50% energy row.
     - serious
     - Receiver PMOS with L of 0.5 um, and the term budgeted.
     - The write bench prints the energy split (``write.energy_*_fj``); the
       locked row ``write_energy_ratio``. Printed: 566 fJ per bit at tt and -40 C, of which the control takes 209 fJ and the global lines 199 fJ (whole CI run of 2026-12-22 03:40). The locked energy row waits for the calibrated bench, which is not built yet.
   * - DR8
     - The global lines are about 330 fF and 1.5 kohm, not 200 fF and 1 kohm,
       so read access grows past a fixed SAE.
     - moderate
     - Budget 330 fF and 1.5 kohm, size the LVT buffer on that load and time
       SAE from it.
     - Locked row ``read_access``. Met: 1.17 ns at ss and -40 C, 1.45 ns at 105 C, on a 0-read after a 1-read, with the lumped 330 fF and 1.5 kohm (whole CI run of 2026-12-22 20:03).
   * - DR9
     - Standby leakage at FF, 1.95 V, 105 C is about 2.9 uA, over the 2 uA
       stretch row.
     - moderate
     - A PMOS header on the periphery and array rails raised to VBP in
       standby, after the specification's rows are built.
     - Locked stretch row ``standby_leakage``. Missed (stretch): 17.1 uA at ff, 1.95 V, 105 C. The header and raised rails are not built yet.
   * - DR10
     - After a long standby VG has decayed, and a write on the same edge as
       CE rising goes out with almost no swing and no flag.
     - serious
     - The control forces full-swing writes for the first 16 cycles after CE
       is captured high, longer than the swing reference takes to recover.
     - ``swing_wake.vg_wake_ns`` against the 400 ns window (row
       ``swing_wake``), and the control bench's wake case. Open: VG needs 3.6 us at tt and 8.3 us at ss, far more than the 400 ns window. The loop needs a wake boost. Listed in signoff/pending.
   * - DR11
     - The StrongARM offset and the LRBL fall before WL_RD decide a read, but
       no mismatch run covered them.
     - serious
     - Fixed-seed Monte Carlo benches for both.
     - ``sa_offset.offset_mv`` sigma (row ``sense_offset_sigma``), and a
       ``lrbl.t_lrbl_ns`` (rows ``lrbl_fall_mean`` and ``lrbl_fall_sigma``,
       goal ``lrbl_fall_mean_plus_4p5_sigma``): RWL 50% to LRBL of a 1-cell
       below 300 mV, 30 samples at ss, -40 and 105 C, against the plan's
       0.8 ns budget before WL_RD. Offset met (see DR5). LRBL met: mean plus 4.5 sigma is 0.65 ns at ss (whole CI run of 2026-12-22 20:03), and the slack to the control's own WL_RD is covered by R6.
   * - DR12
     - Taking the worse of both write directions, or both rail polarities, per
       sample folds the distribution and understates the 4.5 sigma tail.
     - serious
     - Each sample reports one fixed direction and one fixed polarity with its
       critical lobe. The mirrored case is a separate figure against the same
       goal.
     - ``minswing.vmin_mv`` and ``hold_snm.snm_mv`` (locked rows), and
       ``minswing.vmin_mirror_mv`` and ``hold_snm.snm_mirror_mv`` (rows
       ``*_mirror_*``). Hold SNM met for both polarities at every corner (worst 374 - 4.5 x 29.9 mV at sf). Minimum swing misses for both directions at fs. Listed in signoff/pending.
   * - DR13
     - Phase margin was run at code 7 only, where the loop gain is lowest.
     - moderate
     - The loop bench runs every code and reports the lowest margin.
     - Locked row ``swing_loop_phase_margin``. Met: the lowest margin is 73.0 degrees, at code 0 at ff.
   * - DR14
     - FULL and ASSIST were not captured, so a write could change mode within
       its cycle.
     - serious
     - FULL and ASSIST are captured with the other inputs and held for the
       whole cycle. CODE may change only while no write is under way, and
       needs the settling time given in the datasheet.
     - The control bench's case with FULL changing 0.5 ns after the edge
       (row ``control_checks``). Met: all 409 checks pass at every corner (whole CI run of 2026-12-22 20:03). Cutting the output drivers had cost 25 checks on WL_WR, fixed by its buf_16.

Review of the first circuit
---------------------------

The first whole circuit was reviewed from its netlists, benches, pending list
and documents, with a 25-cycle whole-macro run at ss and the macro deck's
solver statistics at tt. Each finding is covered by the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R1
     - The whole-macro runs take 79 to 105 minutes against the 15-minute
       budget, so CI cut them and the function rows were never judged.
     - serious
     - A control whose pulses come from the clock edges and a few kit delay
       cells, a 2 ns print step and a tolerance chosen on WL_WR.
     - Rows ``function_typical`` and ``function_corners`` in every CI run,
       the ``macro_tolerance`` rows, and the profile in CPU time, Whole-macro run.
       Met: 512 of 512 bits at every corner in the whole CI run of 2026-12-22 20:03, 28 to 34 minutes per run beside the other runs. The 15-minute budget is missed and listed (macro-run-time), and the WL_WR width at trtol=2 is 6.0% off trtol=1 against 5%, listed, with the same 32 bits read.
   * - R2
     - LRBL, precharged through an NMOS, came back only to about 0.7 V at ss,
       so a 0 that followed a 1 in a column read as 1 (272 of 512 bits).
     - serious
     - LRBL precharged to VDD through a PMOS on RDEN, and VSSRD through an
       NMOS on PCHL, floating near VDD less a threshold between reads.
     - Rows ``read_access`` and ``read_both_values`` on a read bench that
       reads a 1 and then a 0 in one column at every corner, with
       ``read.lrbl_before_zero_v`` printed. Met: both values at every corner, LRBL at 1.47 V before the 0-read at ss, read access 1.17 and 1.45 ns at ss, -40 and 105 C (whole CI run of 2026-12-22 20:03).
   * - R3
     - The minimum-swing search printed 0 mV for a cell that never wrote.
     - serious
     - VG = 0 must leave the cell alone and VG = VDD must write it, or the
       bench exits non-zero.
     - tests/test_minswing.py with WWL tied low (tests/cases). The test
       passes in every CI run.
   * - R4
     - The offset bench averaged both directions, which passed a dead
       receiver and hid a reversed bias.
     - serious
     - A bracket check at +150 and -150 mV, ``offset_mv`` written as a 1
       with its own bias, and ``offset_mirror_mv`` as a row of its own.
     - Rows ``lwr_offset_sigma`` and ``lwr_offset_mirror_sigma``, and
       tests/test_lwr_offset.py with WL_WR tied low and with the bias
       swapped. Met: 13.1 mV at sf and 12.1 mV at fs (whole CI run of 2026-12-22 20:03). The tests pass.
   * - R5
     - The ASSIST-low write wrote 0 over a 0, so its row could not fail.
     - serious
     - The ASSIST-low write writes 1 over a cell shown to hold 0.
     - Rows ``assist_off_swing`` and ``assist_off_written`` (figures
       ``write_modes.assist_off_*``), and tests/test_write_modes.py, where a
       control that ignores ASSIST low gives 0.31 V against 1.3 V. Met: 1.66 V and the cell written at tt (whole CI run of 2026-12-22 20:03). The test passes.
   * - R6
     - WL_RD rose 0.457 ns after RWL at fs, 105 C, before LRBL of a 1-cell
       had fallen at 4.5 sigma.
     - serious
     - The LRBL bench is driven by the control and the decoder, and each
       sample prints the slack from LRBL below 300 mV to WL_RD.
     - Rows ``lrbl_slack_mean_*`` and ``lrbl_slack_sigma_*`` with their
       goals, 20 samples at each corner and both temperature ends. Met: the slack at mean minus 4.5 sigma is 0.49, 0.25, 0.38, 0.65 and 0.55 ns at tt, ss, ff, sf and fs (whole CI run of 2026-12-22 20:03), after a delay cell was added before WL_RD for ss, -40 C.
   * - R7
     - The first read of the inverse pass expected the word that the last
       checkerboard read had left on Q.
     - serious
     - The inverse pass reads rows 1 to 15 and then 0.
     - tests/test_macro_count.py, whose case with one read leaving Q
       unchanged counts 496 bits. The test passes in every CI run.
   * - R8
     - swing_levels and swing_droop sample the line 3 ns after DRVEN, while
       WL_WR opens earlier.
     - moderate
     - Sample at WL_WR's 50% point, from the real control.
     - Rows ``swing_levels`` and ``swing_droop``, now at every corner. Done:
       both take the far-end line as WL_WR rises through 50%, and the
       minimum-swing search takes its level there too. Sampled there, the
       line is far off its tap (R10). With the later WL_WR of R13 the
       droop met its row at ss (21.8 mV, against 35.8 mV), but the writes
       of 1 and 0 differed by 23.4 to 33.4 mV at the other corners, because
       the toggling delay line was slower rising than falling. With the
       edge turned inside it, the droop is 1.5 to 4.7 mV at every corner
       (signoff sim swing_droop at every corner, 2026-12-23), and the row
       is met. swing_levels is still listed in signoff/pending.
   * - R9
     - The minimum swing misses its goal at fs, with a sigma four times the
       receiver's offset sigma.
     - serious
     - A split by device group (see the document on the minimum-swing spread)
       put 39 of the 42 mV sigma at fs, -40 C on the written cell's access
       transistors, because the receiver had not resolved when WWL rose and
       the cell pushed back. The search now takes the control's own pulses at
       each corner and sample. A PMOS header gated by WL_WR keeps the
       receiver's pair off while the mux is open, and the pair is W 2, L 0.3.
     - Locked rows ``min_swing_*`` and their mirror. Met: 30 samples at each of
       sf and fs at both temperature ends gave goals of 140.7 mV (write 1)
       and 128.8 mV (write 0) against 300 mV, and the offset row holds at
       10.7 mV (sf) and 10.3 mV (fs), in the whole CI run of 2026-12-23 00:20.
   * - R10
     - VG needs 3.6 us to settle after standby, and the line level is 15 to
       26 mV off its tap at ff, sf and fs.
     - serious
     - A wake boost of the loop, timed by its own RC timer. The replica was not
       changed, because sampled at WL_WR the line is still charging, and at
       ss no VG gives code 7 by then.
     - Rows ``swing_wake``, ``swing_startup`` and ``swing_levels`` at every
       corner. With a five-fold boost, a timer that also fires at power-up
       and a slew kick, VG wakes in 219 ns at tt and starts up within 400 ns
       at tt and ff, but needs 402 ns to 3.37 us at the other corners, and
       the line is up to 66.3 mV off its tap (ss, 1.45 V) (signoff sim runs
       at each corner, 2026-12-23). Open after three attempts each, listed in
       signoff/pending. The boost ends by itself (row
       ``swing_wake_boost_off``) and the phase margin is at least 69.9 degrees
       with the boost held on.
   * - R11
     - The old control took 209 of 566 fJ per bit of a write.
     - moderate
     - The lean control of R1.
     - The write bench's energy split. The control takes 170 of 523 fJ per bit at tt, -40 C (whole CI run of 2026-12-22 20:03), against 209 of 566 fJ before.
   * - R12
     - Standby drew 17.1 uA at ff, 1.95 V, 105 C.
     - moderate
     - A breakdown by block, then the header and raised rails of DR9.
     - Stretch row ``standby_leakage``. The standby bench averaged the magnitude of a ringing supply current, and now averages each pin first. The breakdown by block is built. The macro draws 2.206 uA at ff, 1.95 V, 105 C, and the 256 cells take 1.971 uA of it, nearly all the off current of their pull-up PMOS (signoff sim standby and standby_cell at ff, 2026-12-24). The header and raised rails are not built, and the row is still missed.

Review of the receiver header
-----------------------------

The PMOS header on the receiver and the new minimum-swing search were
reviewed by a reviewer who had no part in them, with the specification, the
plan and the change. The reviewer found no case that makes a row fail. The
cases below are what the reviewer showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - H1
     - No row judges the header's job. With its gate tied to VSS every row
       still passes, and only the local-line energy rises, from 72.5 to 115.2
       fJ per bit at tt.
     - moderate
     - Row ``write_local_energy`` (at most 95 fJ per bit at tt) and the planted
       fault tests/faults/header_always_on.patch, which must fail it.
     - The fault gave 105.3 fJ at tt, 105 C (signoff sim write on a patched
       copy, 2026-12-23). Judged in every CI run.
   * - H2
     - The search's timing deck ran to 14 ns, so a sample cost 28 to 32 s
       against about 14 s before.
     - moderate
     - The timing deck stops at 11 ns, after WWL, and no longer waits for the
       cell to flip.
     - CPU time, Minimum-swing timing deck.
   * - H3
     - At fs, -40 C LWBL reaches 90% of VDD 0.76 to 0.92 ns after WL_WR falls,
       against the plan's 0.6 ns, and WWL rises at 0.63 ns. The write still
       succeeds.
     - minor
     - None. A header of W 6 would give 0.58 ns but adds about 8 fF per column
       on WL_WR. The write time row holds (2.64 ns at sf, -40 C).
     - Row ``write_time``.
   * - H4
     - At VG = 0 the data line sits 19 mV up by coupling, so at sf about 12 of
       30 samples stop at that floor and skip the check at VG = VDD, which
       understates the sigma there.
     - minor
     - The search always checks VG = VDD. The floor stays the figure, because
       the driver gives no lower swing. The goal is set by fs.
     - tests/test_minswing.py.
   * - H5
     - The offset bench drives its own 0.6 ns WL_WR, not the control's edges.
       With the control's edges the sigma at sf moves from 9.9 to 7.8 mV.
     - minor
     - None yet. The row holds either way.
     - Row ``lwr_offset_sigma``.
   * - H6
     - The header nearly doubles each column's gate load on WL_WR, and the
       write path carried no WL_WR or BIASEN load for the other 15 columns.
     - minor
     - 145 fF on WL_WR for 15 columns (155 fF for 16 in the control bench),
       and 122 fF on BIASEN in the write path.
     - Rows ``write_time`` and ``control_checks``.
   * - H7
     - The search deck's ramps lasted the measured 10 to 90% time, so its
       edges were about 20% faster than the control's.
     - minor
     - Each ramp lasts 1.25 times the measured edge.
     - tests/test_minswing_script.py.
   * - H8
     - The write_modes rows run at tt only, on the reason that the modes do
       not depend on the corner, but at ss the ASSIST-low line reaches 0.84 V
       and at fs, -40 C the code-0 line is 129.5 mV.
     - moderate
     - Not fixed yet. The reason now says so.
     - Listed in signoff/pending as write-modes-corners.
   * - H9
     - The hold SNM bench holds both local lines at VDD, while the receiver
       holds one of them at a rail, down to -100 mV.
     - minor
     - Not run.
     - Open.

Review of the lean control and the receiver header
--------------------------------------------------

The lean control, the receiver header and the minimum-swing search were
reviewed with whole-macro runs on data patterns and codes that the benches do
not use. The cases below are what the review showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R13
     - At 1.95 V the delay cells open WL_WR 1.04 ns after DRVEN and close it
       0.42 ns later, before the far-end line has charged, so the minimum
       swing doubles against 1.45 V and a code calibrated at the low supply
       stops writing at the high one.
     - serious
     - The minimum swing is now the far-end level that the sample's VG sets
       10 ns after DRVEN, searched on the same sample at the corner's supply
       and at 1.95 V, with the difference at WL_WR's fall printed beside it.
       WL_WR's width now comes from a res_high_po ramp onto a MIM capacitor,
       and its delay after DRVEN from clkdlybuf4s50 cells, which slow down at ss with the
       followers. The macro reads 512 of 512 bits at every corner with it.
     - Rows ``min_swing_high_*``, their goals and ``min_swing_supply_diff``.
       With the write delay line levelled and lengthened by two
       clkdlybuf4s15 cells, both 1.95 V goals are met, with 288.2 mV writing
       1 and 279.6 mV writing 0. Open, listed in signoff/pending after three
       attempts: the supply difference, 67.2 to 140.8 mV against 50 mV
       (30 samples at sf and fs and both temperature ends, signoff sim
       minswing, 2026-12-23), because a delay that covers the line at 1.95 V
       breaks write_time at ss.
   * - R14
     - The swing reference follows the CE pin, so CE low between two edges at
       which it is high discharges VG while the control sees no standby.
     - serious
     - The reference takes the control's captured CE.
     - Row ``ce_glitch_write`` at every corner (CE low for 10 ns, then a
       low-swing write of 1 over a 0). At tt the cell is written and VG moves
       by 15.4 mV, while a copy whose reference takes the pin loses 665 mV of
       VG and does not write (signoff sim ce_glitch at tt, 2026-12-23).
   * - R15
     - A code search followed by the whole 81-cycle macro would take 37 to
       52 minutes in series.
     - serious, budget
     - The calibrated bench bisects the code on the write path in three
       trials and takes the power from a short whole-macro deck.
     - Rows ``write_energy_ratio``, ``supply_power`` and ``calibrated_code``.
       At tt the bench finds code 0 on its nominal write path, with no
       mismatch, and takes code 1: a ratio of 38.98% and 0.565 mW, both met
       (whole CI run of 2026-12-24 04:30). A die's calibration can latch a
       higher code. The bench took 679 s of one core (signoff sim calibrated
       at tt, 2026-12-23, with seven other runs beside it).
   * - R16
     - The write benches gave the global lines no initial level, so a
       full-swing write drew less than C x VDD^2 of its own line.
     - moderate
     - Every write and write_modes sequence starts with a full-swing write,
       whose return leaves each line at VSS.
     - Row ``full_swing_line_energy``. Met: 1212.5 fJ per bit against
       1069.2 fJ, and the ratio at code 5 moved from 55.1% to 46.4% (signoff
       sim write_modes at tt, 2026-12-23).

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - D1
     - The datasheet gave the nominal path's calibrated code as a die's, and
       rows from a superseded run.
     - moderate
     - Corrected; CODE comes from each die's calibration.
     - Rows from the whole CI run of 2026-12-24 18:53.
