CPU time
========

Each bench run is one single-threaded ngspice process. The times below are the
wall time of one run, taken from its run folder, in a whole CI run on a clean
clone on an 8-core machine with 24 GB, while the other runs filled the
remaining cores. They are measured figures, not limits that a test checks.
The whole-macro figures come from the CI run of 2026-12-22 01:54, in which the
macro runs were given 105 minutes; the others come from the CI run of
2026-12-22 03:40, in which CI cut the macro runs at 10 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - One run
     - Budget
   * - macro
     - 5
     - 79 min (fs), 98 min (tt, ff), 101 to 105 min (ss, sf); cut at 10 min in CI
     - 15 min (missed)
   * - write
     - 10
     - 4 min on average, 5.4 min at most
     -
   * - read
     - 3
     - 2.4 min on average
     -
   * - standby
     - 1
     - 6.6 min
     -
   * - minswing
     - 120
     - 26 s on average
     - 30 s
   * - lwr_offset
     - 60
     - 13 s on average
     - 10 s (missed)
   * - lrbl
     - 60
     - 2 s on average
     -
   * - hold_snm
     - 150
     - about 2 s (earlier whole run)
     - 5 s
   * - sa_offset
     - 30
     - 8 s on average
     -
   * - swing_loop
     - 5
     - 43 s on average
     -
   * - swing_levels
     - 8
     - 3.2 min on average
     -
   * - swing_droop
     - 1
     - 4.5 min
     -
   * - swing_wake
     - 1
     - 1.9 min
     -
   * - write_modes
     - 1
     - 7.6 min
     -
   * - sense
     - 1
     - 2.2 min
     -
   * - control
     - 1
     - 18 min (trtol=1)
     -

The whole-macro run holds about 4 GB, because every transistor of the kit's
continuous models carries its own copy of the model cards, and it spends about
60 s expanding subcircuits before the first time point. With the operating
point converging (no .ic) and the bench at trtol=2 with bypass and KLU, a
four-cycle run at tt took 245 s of transient for 105 ns, with four runs side
by side: 300 to 400 time points per cycle, 4.6 Newton iterations per point and
31 ms per iteration. The 81-cycle pattern then takes 79 to 105 minutes per
corner, and a whole CI run that lets the five macro runs finish takes over
100 minutes, against the plan's aim of 30 and limit of 45. CI therefore cuts
each macro run at 10 minutes and the function rows stay open, with the figures
of the full runs. The next step is fewer and slower delay stages in the
control, whose inverter chains switch during most of a cycle's time points.

The CI script adds 16 GB of swap when the machine has less than 40 GB of
memory and swap together, because five macro runs hold about 21 GB.
