CPU time
========

Each bench run is one single-threaded ngspice process. The times below are the
wall time of one run, taken from its run folder, in a whole ``signoff run`` on
an 8-core machine with 24 GB, while the other runs filled the remaining cores.
They are measured figures, not limits that a test checks. They come from the
run of 2026-12-21 on the commit that added this file.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - One run
     - Budget
   * - macro
     - 5
     - over 88 min at tt, not finished
     - 15 min (missed)
   * - write
     - 10
     - 7 min on average, 13 min at most
     -
   * - read
     - 2
     - 11 min
     -
   * - standby
     - 1
     - 8.5 min
     -
   * - minswing
     - 120
     - 34 s on average
     - 30 s (missed)
   * - lwr_offset
     - 60
     - 21 s on average
     - 10 s (missed)
   * - hold_snm
     - 150
     - 2 s
     - 5 s
   * - swing_loop
     - 5
     - 55 s
     -
   * - swing_levels
     - 8
     - 3 min on average
     -
   * - swing_droop
     - 1
     - 6 min
     -

The whole-macro run holds about 4 GB, because every transistor of the kit's
continuous models carries its own copy of the model, and it spends about 60 s
expanding subcircuits before the first time point. The first whole CI run
was stopped after 88 minutes, with the tt and sf macro runs still going, so the
aim of 30 minutes and the limit of 45 minutes are both missed. A profile of two
cycles gave about 0.1 s per Newton iteration and 35 iterations per nanosecond
with the machine full, which puts the 1.6 us pattern at two to three hours. CI
now cuts each macro run at 45 minutes, and the function rows stay open. A
four-cycle run of the whole macro at tt (two writes and two reads, outside CI,
with CI filling the machine) had not finished after 20 CPU minutes.
