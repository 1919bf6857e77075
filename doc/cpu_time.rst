CPU time
========

Each bench run is one single-threaded ngspice process. The times below are the
wall time of one run, taken from its run folder, in the whole CI run of
2026-12-23 00:20 on a clean clone on an 8-core machine with 24 GB, while the
other runs filled the remaining cores. They are measured figures, not limits
that a test checks.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - One run
     - Budget
   * - macro
     - 5
     - 31.4 min on average, 36.0 min at most
     - 15 min (missed)
   * - macro_tolerance
     - 1
     - 4.4 min
     - 
   * - control
     - 5
     - 4.7 min on average, 5.4 min at most
     - 
   * - write
     - 10
     - 1.9 min on average, 2.2 min at most
     - 
   * - read
     - 7
     - 51 s on average, 59 s at most
     - 
   * - lrbl
     - 220
     - 16 s on average, 33 s at most
     - 
   * - standby
     - 1
     - 3.0 min
     - 
   * - minswing
     - 120
     - 28 s on average, 36 s at most (timing deck and search, 14 s before the timing deck)
     - 30 s
   * - lwr_offset
     - 60
     - 9 s on average, 12 s at most
     - 10 s
   * - hold_snm
     - 150
     - 1 s on average
     - 5 s
   * - sa_offset
     - 30
     - 5 s on average, 7 s at most
     - 
   * - swing_loop
     - 5
     - 42 s on average, 50 s at most
     - 
   * - swing_levels
     - 10
     - 4.8 min on average, 6.3 min at most
     - 
   * - swing_droop
     - 5
     - 6.0 min on average, 7.0 min at most
     - 
   * - swing_wake
     - 5
     - 42 s on average, 44 s at most
     - 
   * - swing_startup
     - 5
     - 23 s on average, 32 s at most
     - 
   * - write_modes
     - 1
     - 4.8 min
     - 
   * - sense
     - 1
     - 60 s
     - 

The whole CI run took 56 minutes, and the machine's memory in use
peaked at 24.1 GB of RAM and 5.8 GB of swap (``free``, read every
20 s). The CI script adds 16 GB of swap when the machine has less than 40 GB
of memory and swap together, because five macro runs hold about 21 GB.

Whole-macro run
---------------

The whole-macro run writes and reads 81 cycles. Its profile comes from
``rusage all``, which the macro bench prints after its transient. The first
circuit was profiled on an eight-cycle copy of the macro deck at tt, run
through ``signoff sim`` with three other runs beside it. The lean control is
profiled on the whole 81-cycle run at tt of the CI run above.

.. list-table::
   :header-rows: 1

   * - Figure
     - First circuit
     - Lean control
   * - Solver settings
     - trtol=2, 0.5 ns print step, bypass, KLU
     - trtol=2, 2 ns print step, bypass, KLU
   * - Subcircuit expansion and parsing
     - 74 s and 33 s
     - 41 s and 11 s
   * - Accepted time points per cycle
     - 329
     - 173
   * - Rejected time points per cycle
     - 89
     - 55
   * - Newton iterations per accepted point
     - 5.9
     - 6.2
   * - Time per iteration
     - 33.5 ms
     - 20.5 ms
   * - Time per cycle
     - about 65 s
     - 22 s
   * - Whole run at tt, in CI beside the other runs
     - 98 minutes
     - 30 minutes
   * - Memory of one run
     - 4.1 GB
     - 4.1 GB (peak resident set, /usr/bin/time -v on a run at tt outside CI)

The transistor count of each block, counted by expanding the netlists
(the kit's cells included):

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - In the macro
   * - control
     - 866 (1,210 with a device for each finger of the kit's drivers)
     - 866
   * - row_decoder
     - 376
     - 376
   * - swing_reference
     - 140
     - 140
   * - column (slice, write_driver, bias_switch, sense_amp, data flop)
     - 263 (139, 46, 22, 32, 24)
     - 4,208
   * - macro
     -
     - 5,590

Most of a cycle's points still fall in the 4 ns after the rising clock edge,
where the control's delay cells switch in sequence, and in the first ns after
the falling edge, where the pulses end. The control's large drivers (buf_4,
buf_8, buf_16, clkbuf_8, xor2_2) are now copies of the kit's cells with one
device for each group of equal fingers (see Fingered drivers in the control).
At the default trtol of 7 the run would need about 95
accepted points a cycle, but WL_WR then drifts by up to 60% from its width at
trtol=1, so the benches that hold the control run at trtol=2. The 15-minute
budget is missed and listed in signoff/pending (macro-run-time). The rest of
the gap is in the iterations per point and in the time per iteration, which
falls only with fewer devices in the control and in the column periphery.

Minimum-swing timing deck
-------------------------

The minimum-swing search now first runs a timing deck with the control,
decoder and one column, which makes a sample cost 28 s against 14 s for the
fixed-pulse deck before it (whole CI runs of 2026-12-23 00:20 and 2026-12-22
20:03). The timing deck first ran to 14 ns and waited for the cell to flip. It
now stops at 11 ns, after WWL, since only the pulse edges are used. Profile of
one write at tt, 1.8 V, 25 C (``rusage all``, two runs side by side on
2026-12-23):

.. list-table::
   :header-rows: 1

   * - Timing deck
     - Accepted points
     - Rejected points
     - Iterations per point
     - Load time
     - Analysis time
   * - to 14 ns, before
     - 335
     - 34
     - 3.99
     - 7.63 s
     - 12.44 s
   * - to 11 ns, after
     - 275
     - 34
     - 4.20
     - 7.15 s
     - 11.53 s

Both decks hold one cycle, so the figures are per cycle. The saving is the
idle time after WWL, about 7% of the deck.

Minimum swing at two supplies
-----------------------------

The minimum-swing bench now runs its timing deck and its search at the
corner's supply and again at 1.95 V, four decks per sample, and the search
adds one settling run per direction. To pay for this, both decks use KLU, and
the timing deck stops once WWL passes 95% of VDD instead of running to 11 ns.
Neither change moved a figure: the timing deck's ten pulse times agree to five
digits, and the search's swings are unchanged. The profile below is one
timing deck at fs, 1.45 V, -40 C, sample 1 of signoff sim minswing at fs,
2026-12-23, run by hand with ``rusage all``.

.. list-table::
   :header-rows: 1

   * - Timing deck
     - Accepted points
     - Rejected points
     - Iterations
     - Analysis time
     - Whole run
   * - to 11 ns, sparse solver, before
     - 258
     - 23
     - 1,191
     - 35.0 s
     - 44.8 s
   * - to WWL, sparse solver
     - 175
     - 23
     - 939
     - 29.9 s
     - 41.5 s
   * - to WWL, KLU, after
     - 175
     - 23
     - 944
     - 16.7 s
     - 28.9 s

The CPU time of each deck of that sample, the lower of two runs made one after
the other on 2026-12-23 on a machine that other work kept about 70% busy:

.. list-table::
   :header-rows: 1

   * - Deck
     - Before
     - After
   * - timing, 1.45 V
     - 30.8 s
     - 17.2 s
   * - search, 1.45 V
     - 14.1 s
     - 13.7 s
   * - timing, 1.95 V
     -
     - 14.9 s
   * - search, 1.95 V
     -
     - 12.0 s
   * - one sample
     - 44.9 s
     - 57.8 s

A sample therefore costs about 1.3 times what it did with one supply. Scaled
from the 28 s of the CI run of 2026-12-23 00:20, a run should take about
36 s, over the 30 s budget. In the 4-sample runs at fs, -40 C (signoff sim
minswing at fs, 2026-12-23, two at a time beside other work) the CPU time per
sample went from 81 to 114 s.

Other savings were tried on the search decks of the 4-sample runs at fs and
at sf, -40 C, and dropped because they moved the figure:

- A 100 ps print step in the bisection moved the swings by up to 9.7 mV,
  while 25 ps stayed within 2.3 mV of the present 50 ps.
- Judging the cell 2 ns after WWL in place of 4 ns moved them at sf,
  1.45 V by up to 8.3 mV (failure log, Late write decisions at sf, -40 C).
- A bisection bracket taken from the corner's result would save at most two
  of the twelve runs per direction at 1.95 V, and would have missed in every
  sample, because the found VG moved by 127 mV or more with the present
  control.

The settling run uses a 0.2 ns print step and takes about 110 time points. Its
figure is within 0.2 mV of a run with a 50 ps step.

Droop bench
-----------

The droop bench now holds the control, decoder and write path, so that it can
sample at WL_WR. To keep its time down it writes 8 times back to back in
place of 16. Profile at tt, 1.8 V, 25 C (``rusage all``): 16 writes in a run
of 2026-12-23 on a patched copy, 8 writes in the whole CI run of 2026-12-23
01:31.

.. list-table::
   :header-rows: 1

   * - Writes
     - Accepted points per cycle
     - Rejected points per cycle
     - Iterations per point
     - Load time
     - Analysis time
   * - 16, before
     - 355
     - 55
     - 4.48
     - 263 s
     - 458 s
   * - 8, after
     - 356
     - 55
     - 4.47
     - 125 s
     - 223 s

The cost per cycle is the same, so halving the writes halves the run. Both
gave 5.43 mV at tt, because the largest change came within the first 8
writes there.

Calibrated bench
----------------

The calibrated bench bisects the code on the write path at every corner, in
three or four trials, and then simulates the calibrated code if the search
has not. At tt it adds a full-swing trial and the whole macro, 17 preset cycles
and six alternating cycles at the code. The script prints the CPU time of its
ngspice runs by part (``cpu_search_s``, ``cpu_energy_s``, ``cpu_macro_s``),
and the macro deck prints ``rusage all``. The figures below come from signoff
sim calibrated at tt, ss and fs, 2026-12-23, with up to two of its runs side
by side and other work keeping the machine 5 to 12 cores busy.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - CPU time
   * - code search at tt (codes 3, 1, 0, then the calibrated code 2)
     - 4 write-path trials
     - 292 s (65 to 88 s a trial)
   * - full-swing reference at tt
     - 1 write-path trial
     - 86 s
   * - whole macro at tt, 23 cycles
     - 1
     - 738 s
   * - whole bench at tt
     -
     - 1115 s, 18.6 min (budget 15 min, missed)
   * - code search at ss and at fs (codes 3, 1, 0)
     - 3 write-path trials
     - 218 s and 198 s

Profile of the macro deck at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Subcircuit expansion and parsing
     - 58 s and 23 s
   * - Accepted and rejected time points per cycle
     - 179 and 56
   * - Newton iterations per accepted point
     - 6.2
   * - Time per iteration
     - 26.7 ms
   * - Time per cycle
     - 29.5 s
   * - Memory
     - 4.08 GB

The 17 preset cycles take about 8.4 minutes, so the budget cannot be met by
the search alone: with the trials at about 6.3 minutes, the macro would have
to finish in 8.7 minutes, parsing included. A write-path trial runs 81 ns with
KLU, bypass and a 1 ns print step. With the write bench's 0.1 ns step the same
trial took 1154 accepted and 182 rejected points and 100 s of analysis, against
613 and 195 points and 64 s at 1 ns, with the energies within 0.1% (runs of the
trial deck by hand at tt, 2026-12-23). A 2 ns step saved only 16 more points
and moved the control's energy by 3.8%, so it was not taken. Parsing a trial
takes about 13 s.

The miss is listed in signoff/pending as calibrated-run-time.

Solver tolerance
----------------

The ``macro_tolerance`` bench runs two writes and two reads of the whole macro
at tt, first at trtol=1 and then at trtol=2, and compares the WL_WR widths and
the 32 bits read. In the CI run above:

.. list-table::
   :header-rows: 1

   * - Setting
     - WL_WR, first write
     - WL_WR, second write
     - Bits read right
   * - trtol=1
     - 0.523 ns
     - 0.558 ns
     - 32 of 32
   * - trtol=2
     - 0.503 ns
     - 0.568 ns
     - 32 of 32

The largest difference is 3.8%, within the 5% that the plan allows, and the
two settings read 0 bits differently. In earlier runs the same comparison gave
up to 6.0%, because the 0.5 ns pulse moves by about 0.03 ns with unrelated
netlist changes (failure log, WL_WR width at the default tolerance). The
wider WL_WR load of this run (155 fF for 16 columns with the receiver's
header) is the latest such change.

Swing-level bench
-----------------

Each of the eight codes of the swing-level bench solves its own operating
point, and every one of them needs gmin stepping after the direct attempt
fails at 100 iterations. ``.option noopiter`` skips that attempt and leaves
the figures unchanged (the same eight levels at tt, 1.45 V). The profile is
``rusage all`` for the last code, from signoff sim swing_levels at tt, 1.45 V
on 2026-12-23; the run before had seven other runs beside it and the run after
three, so the elapsed times are only a guide.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Operating-point iterations
     - 216
     - 115
   * - Accepted and rejected time points (one write cycle)
     - 184 and 34
     - 184 and 34
   * - Iterations per accepted point
     - 5.08
     - 5.08
   * - Load time, operating point and transient
     - 15.9 s
     - 14.7 s
   * - Whole run, eight codes
     - 222.8 s
     - 190.6 s

Fingered drivers in the control
-------------------------------

The control's buffers (buf_4, buf_8, buf_16 and clkbuf_8) and its three
xor2_2 gates are subcircuits of the control's own netlist, in
spice/control.spice above the control. Each group of parallel fingers in the
kit's cell is one device there, at the kit's finger width and length, repeated
with ``m`` and ``mult``. The model bin, the corner shift and the mismatch are
therefore those of the kit's cell. A single device of the total width with
``nf`` was tried first and dropped, because the models scale their shift of
Vth with the width of the instance, which made a buf_8 into 190 fF 5.6% faster
at ss. Like the kit's cells, the devices have no junction areas. On a small
deck that drives each kit cell and its copy from one input, the delays agree
to five digits at tt and at ss, and the waveforms to 0.2 uV.

The control keeps 846 transistor instances of its 1,190 fingers. The figures
below come from ``signoff sim signoff/polarbias.toml control`` at tt and at
ss, and ``signoff sim signoff/polarbias.toml lrbl --corner tt --samples 2``,
all with ``-j 1`` on 2026-12-23, before and after the change. The profile is
``rusage all`` from a copy of the control bench's deck at tt, run by hand
through the same start-up file. Every run had one other run of the same
change beside it, and other work shared the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Transistor instances of the control
     - 1,190
     - 846
   * - Circuit equations of the control bench
     - 6,273
     - 4,553
   * - Accepted and rejected time points, control bench at tt
     - 11,609 and 1,922
     - 11,584 and 1,914
   * - Newton iterations, control bench at tt
     - 50,849
     - 50,693
   * - Load, factor and solve time, control bench at tt
     - 201.7, 42.2 and 21.6 s
     - 131.4, 24.4 and 12.0 s
   * - Analysis time, control bench at tt
     - 289.0 s
     - 185.1 s
   * - Memory of the control bench (ngspice program size)
     - 755 MB
     - 533 MB
   * - CPU time of signoff sim control at tt
     - 311 s
     - 191 s
   * - CPU time of signoff sim control at ss
     - 275 s
     - 199 s
   * - CPU time of signoff sim lrbl at tt, 2 samples at two temperatures
     - 75 s
     - 46 s
   * - Analysis and load time of those four lrbl runs
     - 60.2 and 26.6 s
     - 35.3 and 18.6 s

The time points and iterations are unchanged, so the saving is in the time
per iteration, 5.7 ms before and 3.7 ms after. One lrbl run before the change
took 24.5 s of analysis against about 12 s for the others, because more work
shared the machine at that moment.

All 409 checks of the control bench pass at tt and at ss before and after.
Of its 41 printed figures, 30 at tt and 36 at ss moved by less than 0.1%.
The ones that moved by more are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss, before
     - ss, after
   * - w_wlwr_ns
     - 0.7145
     - 0.6872 (-3.8%)
     - 1.5470
     - 1.5477
   * - t_wen_ns
     - 0.1105
     - 0.1486 (+35%)
     - 0.3660
     - 0.3699 (+1.1%)
   * - fullq_lead_ns
     - 0.2813
     - 0.2820 (+0.2%)
     - 0.9027
     - 0.9027
   * - t_wlrd_ns
     - 1.1103
     - 1.1073 (-0.3%)
     - 1.7490
     - 1.7490
   * - t_sae_ns
     - 2.3991
     - 2.3931 (-0.3%)
     - 3.3746
     - 3.3746
   * - wlrd_after_sae_ns
     - 0.3584
     - 0.3542 (-1.2%)
     - 0.1771
     - 0.1771
   * - rz_lead_ns
     - 0.4515
     - 0.4515
     - 1.4723
     - 1.4761 (+0.3%)
   * - edge_wlwr_ps
     - 167.7
     - 170.6 (+1.7%)
     - 435.2
     - 434.8 (-0.1%)
   * - edge_wen_ps
     - 97.6
     - 96.9 (-0.7%)
     - 251.7
     - 247.0 (-1.9%)
   * - edge_ren_ps
     - 96.7
     - 97.7 (+1.0%)
     - 243.6
     - 243.6
   * - edge_sae_ps
     - 434.9
     - 436.0 (+0.3%)
     - 1147.6
     - 1147.6
   * - energy_cycle1_pj
     - 0.6248
     - 0.5880 (-5.9%)
     - 0.3513
     - 0.3996 (+13.8%)

These moves come from the solver, not from the drivers. With fewer devices
the truncation error picks other time steps at trtol=2, and the 0.5 ns WL_WR
pulse moves by about 0.03 ns with any change of the netlist (failure log,
WL_WR width at trtol=2). t_wen_ns is the short gap from WL_WR falling to WEN
rising, so it carries that move. The same two decks at trtol=1 (hand runs at
tt) gave w_wlwr_ns 0.6891 and 0.6928 and t_wen_ns 0.1144 and 0.1060, which
is as far apart as trtol=1 is from trtol=2 on the old netlist. The standby
energy of cycle 1 depends on the state in which the operating point leaves
the counter flops, which no initial condition sets. Before the change count0
started at 1 and was cleared in cycle 1, and after the change it started
at 0. The write and read energies agree within 0.1%.

The lrbl samples draw their mismatch in netlist order, so with fewer devices
in the control the same seed gives other draws, and the sample figures are
not comparable one by one (t_lrbl_ns 0.2549 and 0.2651 in sample 1 at
-40 C). The lrbl deck with mismatch off gave t_wlrd 3.0586 and 3.0385 ns at
trtol=2, and 3.01759 and 3.01763 ns at trtol=1 with a 5 ps step limit, so the
two netlists agree once the time steps are small.

On the whole macro the saving is smaller, because the control held about a
fifth of the macro's transistors. The ``macro_tolerance`` bench at tt (``signoff sim`` after
the change, and before it a copy of that deck with the old control, run by
hand on 2026-12-23) took 405 s of analysis before and 380 s after, and
ngspice held 4.08 GB before and 3.85 GB after. Its WL_WR error between
trtol=2 and trtol=1 was 3.0% before and 3.8% after, within the 5% row, and
both tolerances read the same 32 bits in both runs.

Sparse solver on the remaining benches
--------------------------------------

The benches below were run once at tt with ngspice's default sparse solver
and once with KLU added to their ``.option`` line, and every printed figure of
the two runs was compared. KLU is kept only where no figure moved by more than
0.5% of its value, or by more than 0.1 ps for a time or 0.2 mV for a level if
that is larger. The CPU time is the user time of the whole ``signoff sim``
command at tt on 2026-12-23, with one other run beside it. The largest change
is the figure that moved most against that tolerance.

.. list-table::
   :header-rows: 1

   * - Bench (runs at tt)
     - CPU time, sparse
     - CPU time, KLU
     - Largest figure change
     - KLU kept
   * - swing_levels (1.45 V and 1.95 V)
     - 508 s
     - 338 s
     - none, every figure identical
     - yes
   * - write_modes
     - 476 s
     - 300 s
     - e_full_column 0.03%
     - yes
   * - ce_glitch
     - 109 s
     - 62 s
     - ce_glitch_vg_drop_mv, 15.809 to 15.817 mV
     - yes
   * - lrbl (2 samples at -40 C and 105 C)
     - 57 s
     - 43 s
     - t_rwl of sample 2 at -40 C, 2.146 to 2.159 ns (0.62%)
     - no
   * - swing_droop
     - 330 s
     - 161 s
     - droop_mv, 33.45 to 31.86 mV (4.7%)
     - no
   * - control
     - 317 s
     - 279 s
     - energy_cycle1_pj, 0.625 to 0.588 pJ (5.9%), and wlrd_after_sae_ns, 0.358 to 0.374 ns
     - no
   * - write (-40 C and 105 C)
     - 330 s
     - 152 s
     - energy_local_fj at 105 C, 85.76 to 84.79 fJ (1.1%)
     - no
   * - read (three temperatures)
     - 173 s
     - 131 s
     - t_access_ns at 105 C, 1.048 to 1.085 ns (3.6%)
     - no
   * - standby
     - 222 s
     - 75 s
     - leak_ua, 0.0124 to 0.0117 uA (5.2%)
     - no

The swing-level bench was also run at ss before and after (signoff sim
swing_levels at ss, 2026-12-23). Its CPU time fell from 714 s to 389 s, and
the largest change was 0.17 mV in line_err_mv at 1.95 V. Adding ``bypass=1``
to the swing-level bench moved line_err_mv at tt, 1.95 V by 0.39 mV and made
the run slower (374 s), so it was not kept. On the write-mode bench
``bypass=1`` cut the CPU time to 238 s but moved full_then_low_line_mv by
0.9 mV and line_after_full_mv by 1.4 mV, so it was not kept there either.

The swing_wake, swing_startup, sense, sa_offset, lwr_offset and swing_loop
benches have not been run with KLU and still use the sparse solver. The
swing_loop bench runs an AC analysis and no noise analysis, and KLU on it has
not been tried.

Every bench that moved also started from another operating point. The two
solvers reach the operating point by different paths (KLU mostly through gmin
stepping), and flops and bit cells that are not set by ``.ic`` settle in
either of their states or between them. The figures then follow the solver.
Some examples:

- In the lrbl run that moved, the sparse solver left COUNT0, COUNT3 and DONE
  between the rails (0.34 V, 0.50 V and 0.55 V) and the address flops high,
  while KLU put them all at 0.
- In the control and droop benches the address flops and part of the
  control's counter start at the other level.
- In the read bench at 105 C, KLU left the data outputs (Q0 to Q15) at 0.81 V.
- In the standby bench the sparse solver left bit cells of column 0 with Q and
  QB both at 0.83 V, and KLU put them at full levels, so the leakage measured
  from 100 ns on comes from other stored data. The bench now writes every cell
  from its forced local lines at the operating point and solves with KLU, and
  it fails when a cell is left between the rails (Standby current, Start
  state).

The write and droop benches were then moved to KLU as well, because their
moves come only from those start states, and the time halves. The write bench
at ss now takes 90 s of analysis a run (write_time 2.779 ns at -40 C, as
with the sparse solver), and at tt write_time is 1.167 ns and the local write
energy 84.3 fJ against 85.8 fJ. The droop bench at ss takes 186 s against
397 s and gives 4.6 mV against 4.7 mV (signoff sim write at tt and ss and
signoff sim swing_droop at ss, 2026-12-23, with the levelled delay line).

Profiles from ``rusage all`` (write bench at tt, -40 C, 81 ns or about 3.2
cycles, runs of the sparse solver and of KLU with the earlier control; droop
bench at ss, 192 ns or 8 writes, with the levelled delay line; signoff sim,
2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure
     - Write, sparse
     - Write, KLU
     - Droop, sparse
     - Droop, KLU
   * - Accepted time points per cycle
     - 363
     - 363
     - 306
     - 306
   * - Rejected time points per cycle
     - 59
     - 59
     - 49
     - 49
   * - Iterations per accepted point
     - 4.98
     - 4.98
     - 5.19
     - 5.16
   * - Matrix load time
     - 110.5 s
     - 55.8 s
     - 262.1 s
     - 142.1 s
   * - Analysis time
     - 186.0 s
     - 74.0 s
     - 387.1 s
     - 176.0 s

The time points and iterations are the same, so KLU saves only in the time
per iteration.

The other benches keep the sparse solver. KLU can be tried on them again once
their initial states are set by ``.ic``, because their figures then no longer
depend on where the operating point lands. The droop bench's swings moved by
up to 1.7 mV each, so its droop figure is sensitive to that start to about
2 mV.

Standby bench
-------------

The standby bench now forces the word and local lines at the operating point
and solves with KLU (Standby current, Start state). Its profile at ff comes
from ``rusage all`` in the bench. The earlier deck ran under signoff sim on
2026-12-24 at 02:42, and the new one in the whole CI run of 2026-12-24 04:30.
The clock stops after two edges, so the figures are for the whole 200 ns run
and not per cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier deck
     - Lines forced, KLU
   * - Subcircuit and parameter expansion
     - 20.7 s
     - 21.9 s
   * - Accepted and rejected time points
     - 479 and 10
     - 480 and 12
   * - Operating-point iterations
     - 69
     - 269
   * - Transient iterations per time point
     - 3.45
     - 3.38
   * - Matrix load time
     - 44.3 s
     - 105.7 s
   * - Whole run
     - 146.2 s
     - 142.2 s

The transient is shorter with KLU, and the operating point, which goes
through gmin stepping with the forced lines, takes most of what it saves.
