CPU time
========

Each bench run is one single-threaded ngspice process. The times below are the
wall time of one run, taken from its run folder, in the whole CI run of
2026-12-22 20:03 on a clean clone on an 8-core machine with 24 GB, while the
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
     - 30.8 min on average, 34.4 min at most
     - 15 min (missed)
   * - macro_tolerance
     - 1
     - 4.2 min
     - 
   * - control
     - 5
     - 4.0 min on average, 4.3 min at most
     - 
   * - write
     - 10
     - 2.1 min on average, 2.5 min at most
     - 
   * - read
     - 7
     - 60 s on average, 76 s at most
     - 
   * - lrbl
     - 220
     - 16 s on average, 37 s at most
     - 
   * - standby
     - 1
     - 2.7 min
     - 
   * - minswing
     - 120
     - 14 s on average, 21 s at most
     - 30 s
   * - lwr_offset
     - 60
     - 8 s on average, 11 s at most
     - 10 s
   * - hold_snm
     - 150
     - not timed (a command bench, no run log)
     - 5 s
   * - sa_offset
     - 30
     - 5 s on average, 7 s at most
     - 
   * - swing_loop
     - 5
     - 17 s on average, 19 s at most
     - 
   * - swing_levels
     - 8
     - 84 s on average, 105 s at most
     - 
   * - swing_droop
     - 1
     - 111 s
     - 
   * - swing_wake
     - 1
     - 53 s
     - 
   * - write_modes
     - 1
     - 5.3 min
     - 
   * - sense
     - 1
     - 51 s
     - 

The whole CI run took 43 minutes, and the machine's memory in use
peaked at 23.5 GB of RAM and 5.2 GB of swap (``free``, read every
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
     - 1,174 (about 1,300 before)
     - 1,174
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
     - 5,898

Most of a cycle's points still fall in the 4 ns after the rising clock edge,
where the control's delay cells switch in sequence, and in the first ns after
the falling edge, where the pulses end. The control's large drivers (buf_8,
buf_16, xor2_2) count each finger as a transistor, so the control is no
smaller than before. At the default trtol of 7 the run would need about 95
accepted points a cycle, but WL_WR then drifts by up to 60% from its width at
trtol=1, so the benches that hold the control run at trtol=2. The 15-minute
budget is missed and listed in signoff/pending (macro-run-time). The rest of
the gap is in the iterations per point and in the time per iteration, which
falls only with fewer transistors in the control's drivers and in the column
periphery.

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
     - 0.535 ns
     - 0.572 ns
     - 32 of 32
   * - trtol=2
     - 0.503 ns
     - 0.596 ns
     - 32 of 32

The largest difference is 6.0%, over the 5% that the plan allows, so the
row is listed in signoff/pending, and the two settings read 0 bits
differently. Earlier runs of the same comparison are in doc/failures.rst
(WL_WR width at the default tolerance).
