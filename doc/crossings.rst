Corner crossings
================

The five locked corners pair slow transistors with cold and the low supply,
and fast transistors with hot and the high supply, and they move the resistors
and capacitors with the transistors. The specification's range of 1.45 to
1.95 V and -40 to 105 C also allows the other pairings. Before the corners
count as closed, the shortest bench of each block is run once at four of these
crossings, outside CI. Every figure below is from the schematic.

Crossings
---------

The crossings are corners of ``crossings/crossings.toml``, which includes the
project's configuration and adds nothing but them. It sits outside
``signoff/``, so CI never signs it off. The runs of 02:43 to 03:04 were made
while the same file sat in ``signoff/``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Crossing
   * - ``ss_high_supply``
     - ss
     - 1.95 V
     - -40 C
     - high
     - slow and cold at the top of the supply range
   * - ``ff_low_supply``
     - ff
     - 1.45 V
     - 105 C
     - low
     - fast and hot at the bottom of the supply range
   * - ``ff_slow_passives``
     - ff
     - 1.95 V
     - 105 C
     - high
     - slow passives against fast transistors
   * - ``ss_fast_passives``
     - ss
     - 1.45 V
     - -40 C
     - low
     - fast passives against slow transistors

Each corner has the locked corners' parameters (``vbias`` 0.1 V,
``vref_drop`` 0.05 V).

Running a crossing
------------------

You run one bench at one crossing from the project's root, for example:

.. code-block:: sh

   signoff sim crossings/crossings.toml read --corner ss_high_supply -j 1 \
       --at vdd=1.95 --at temp=-40 --out DIR

Note that ``--at`` must repeat the crossing's own supply and temperature.
Without it, ``signoff sim`` takes each row's ``at`` in place of the corner's,
and a first ``hold_snm`` run at ``ss_high_supply`` ran at 1.45 V and 105 C.
The benches whose rows all have samples (``hold_snm``, ``lwr_offset``,
``minswing``, ``sa_offset`` and ``lrbl``) need ``--samples 0`` for a nominal
run.

The header of every crossing was read in its ``control`` run (``run.sp`` in
the run's folder). Each includes the fet parameters and corner section of its
process, the resistor and capacitor files of its own res and cap corner, and
sets ``.temp`` and ``.param vdd`` as in the table above.

Results
-------

Every run below is nominal, with no mismatch, on one ngspice thread, started
on 2026-12-24 from the command in its row. Each figure is held to the limit of
its row in the project's configuration, even where CI judges that row at fewer
corners, such as ``read_access`` (ss) and ``write_local_energy`` and
``sense_reads`` (tt). A nominal value is held to a mean row's limit, and the
goals on mean plus or minus 4.5 sigma are not judged. The offset rows bound sigma alone, so
a nominal offset, which is the systematic part, is printed but not judged.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 16 8 12 6 30

   * - Crossing
     - Block
     - Bench
     - Figure
     - Value
     - Limit
     - Result
     - Command (start)
   * - ss_high_supply
     - bitcell8t
     - hold_snm
     - hold_snm.snm_mv
     - 622.3 mV
     - at least 150 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml hold_snm --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 02:58 UTC)
   * - ss_high_supply
     - bitcell8t
     - hold_snm
     - hold_snm.snm_mirror_mv
     - 622.3 mV
     - at least 150 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml hold_snm --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 02:58 UTC)
   * - ss_high_supply
     - assist (receiver)
     - lwr_offset
     - lwr_offset.offset_mv
     - 36.62 mV
     - sigma at most 20 mV
     - not judged
     - ``signoff sim crossings/crossings.toml lwr_offset --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 02:57 UTC)
   * - ss_high_supply
     - assist (receiver)
     - lwr_offset
     - lwr_offset.offset_mirror_mv
     - -36.62 mV
     - sigma at most 20 mV
     - not judged
     - ``signoff sim crossings/crossings.toml lwr_offset --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 02:57 UTC)
   * - ss_high_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_mv
     - 125.5 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_high_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_mirror_mv
     - 125.5 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_high_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_high_mv
     - 125.5 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_high_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_high_mirror_mv
     - 125.5 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_high_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_supply_diff_mv
     - 0 mV
     - at most 50 mV
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_high_supply
     - sense_amp
     - sa_offset
     - sa_offset.offset_mv
     - -1.915 mV
     - sigma at most 5.5 mV
     - not judged
     - ``signoff sim crossings/crossings.toml sa_offset --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 02:58 UTC)
   * - ss_high_supply
     - sense_amp
     - sense
     - sense.reads_failed
     - 0 reads
     - at most 0 reads
     - holds
     - ``signoff sim crossings/crossings.toml sense --corner ss_high_supply -j 1 --at vdd=1.95 --at temp=-40`` (2026-12-24 02:55 UTC)
   * - ss_high_supply
     - swing_reference
     - swing_loop
     - swing_loop.phase_margin_deg
     - 69.05 deg
     - at least 60 deg
     - holds
     - ``signoff sim crossings/crossings.toml swing_loop --corner ss_high_supply -j 1 --at vdd=1.95 --at temp=-40`` (2026-12-24 02:51 UTC)
   * - ss_high_supply
     - swing_reference
     - swing_startup
     - swing_startup.vg_startup_ns
     - 201 ns
     - at most 400 ns
     - holds
     - ``signoff sim crossings/crossings.toml swing_startup --corner ss_high_supply -j 1 --at vdd=1.95 --at temp=-40`` (2026-12-24 02:53 UTC)
   * - ss_high_supply
     - control, row decoder
     - control
     - control.checks_failed
     - 0 checks
     - at most 0 checks
     - holds
     - ``signoff sim crossings/crossings.toml control --corner ss_high_supply -j 1 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:40 UTC)
   * - ss_high_supply
     - control, row decoder
     - lrbl
     - lrbl.t_lrbl_ns
     - 0.2705 ns
     - at most 0.8 ns (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml lrbl --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:47 UTC)
   * - ss_high_supply
     - control, row decoder
     - lrbl
     - lrbl.lrbl_slack_ns
     - 0.2316 ns
     - at least 0 ns (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml lrbl --corner ss_high_supply -j 1 --samples 0 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:47 UTC)
   * - ss_high_supply
     - column read path
     - read
     - read.t_access_ns
     - 0.6994 ns
     - at most 4 ns
     - holds
     - ``signoff sim crossings/crossings.toml read --corner ss_high_supply -j 1 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:40 UTC)
   * - ss_high_supply
     - column read path
     - read
     - read.reads_ok
     - 2 reads
     - at least 2 reads
     - holds
     - ``signoff sim crossings/crossings.toml read --corner ss_high_supply -j 1 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:40 UTC)
   * - ss_high_supply
     - column write path
     - write
     - write.t_write_ns
     - 1.313 ns
     - at most 3 ns
     - holds
     - ``signoff sim crossings/crossings.toml write --corner ss_high_supply -j 1 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:47 UTC)
   * - ss_high_supply
     - column write path
     - write
     - write.energy_local_fj
     - 91.59 fJ
     - at most 95 fJ
     - holds
     - ``signoff sim crossings/crossings.toml write --corner ss_high_supply -j 1 --at vdd=1.95 --at temp=-40`` (2026-12-24 03:47 UTC)
   * - ff_low_supply
     - bitcell8t
     - hold_snm
     - hold_snm.snm_mv
     - 410.9 mV
     - at least 150 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml hold_snm --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 02:58 UTC)
   * - ff_low_supply
     - bitcell8t
     - hold_snm
     - hold_snm.snm_mirror_mv
     - 410.9 mV
     - at least 150 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml hold_snm --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 02:58 UTC)
   * - ff_low_supply
     - assist (receiver)
     - lwr_offset
     - lwr_offset.offset_mv
     - 19.63 mV
     - sigma at most 20 mV
     - not judged
     - ``signoff sim crossings/crossings.toml lwr_offset --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 02:57 UTC)
   * - ff_low_supply
     - assist (receiver)
     - lwr_offset
     - lwr_offset.offset_mirror_mv
     - -19.63 mV
     - sigma at most 20 mV
     - not judged
     - ``signoff sim crossings/crossings.toml lwr_offset --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 02:57 UTC)
   * - ff_low_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_mv
     - 151.3 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_low_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_mirror_mv
     - 153.4 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_low_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_high_mv
     - 222.2 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_low_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_high_mirror_mv
     - 223.7 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_low_supply
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_supply_diff_mv
     - 70.87 mV
     - at most 50 mV
     - misses
     - ``signoff sim crossings/crossings.toml minswing --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_low_supply
     - sense_amp
     - sa_offset
     - sa_offset.offset_mv
     - -5.804 mV
     - sigma at most 5.5 mV
     - not judged
     - ``signoff sim crossings/crossings.toml sa_offset --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 02:58 UTC)
   * - ff_low_supply
     - sense_amp
     - sense
     - sense.reads_failed
     - 0 reads
     - at most 0 reads
     - holds
     - ``signoff sim crossings/crossings.toml sense --corner ff_low_supply -j 1 --at vdd=1.45 --at temp=105`` (2026-12-24 02:55 UTC)
   * - ff_low_supply
     - swing_reference
     - swing_loop
     - swing_loop.phase_margin_deg
     - 73.03 deg
     - at least 60 deg
     - holds
     - ``signoff sim crossings/crossings.toml swing_loop --corner ff_low_supply -j 1 --at vdd=1.45 --at temp=105`` (2026-12-24 02:51 UTC)
   * - ff_low_supply
     - swing_reference
     - swing_startup
     - swing_startup.vg_startup_ns
     - 1695 ns
     - at most 400 ns
     - misses
     - ``signoff sim crossings/crossings.toml swing_startup --corner ff_low_supply -j 1 --at vdd=1.45 --at temp=105`` (2026-12-24 02:54 UTC)
   * - ff_low_supply
     - control, row decoder
     - control
     - control.checks_failed
     - 0 checks
     - at most 0 checks
     - holds
     - ``signoff sim crossings/crossings.toml control --corner ff_low_supply -j 1 --at vdd=1.45 --at temp=105`` (2026-12-24 03:40 UTC)
   * - ff_low_supply
     - control, row decoder
     - lrbl
     - lrbl.t_lrbl_ns
     - 0.3367 ns
     - at most 0.8 ns (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml lrbl --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 03:47 UTC)
   * - ff_low_supply
     - control, row decoder
     - lrbl
     - lrbl.lrbl_slack_ns
     - 0.8588 ns
     - at least 0 ns (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml lrbl --corner ff_low_supply -j 1 --samples 0 --at vdd=1.45 --at temp=105`` (2026-12-24 03:47 UTC)
   * - ff_low_supply
     - column read path
     - read
     - read.t_access_ns
     - 1.385 ns
     - at most 4 ns
     - holds
     - ``signoff sim crossings/crossings.toml read --corner ff_low_supply -j 1 --at vdd=1.45 --at temp=105`` (2026-12-24 03:40 UTC)
   * - ff_low_supply
     - column read path
     - read
     - read.reads_ok
     - 2 reads
     - at least 2 reads
     - holds
     - ``signoff sim crossings/crossings.toml read --corner ff_low_supply -j 1 --at vdd=1.45 --at temp=105`` (2026-12-24 03:40 UTC)
   * - ff_low_supply
     - column write path
     - write
     - write.t_write_ns
     - 1.202 ns
     - at most 3 ns
     - holds
     - ``signoff sim crossings/crossings.toml write --corner ff_low_supply -j 1 --at vdd=1.45 --at temp=105`` (2026-12-24 03:47 UTC)
   * - ff_low_supply
     - column write path
     - write
     - write.energy_local_fj
     - 49.55 fJ
     - at most 95 fJ
     - holds
     - ``signoff sim crossings/crossings.toml write --corner ff_low_supply -j 1 --at vdd=1.45 --at temp=105`` (2026-12-24 03:47 UTC)
   * - ff_slow_passives
     - bitcell8t
     - hold_snm
     - hold_snm.snm_mv
     - 500.6 mV
     - at least 150 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml hold_snm --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 02:58 UTC)
   * - ff_slow_passives
     - bitcell8t
     - hold_snm
     - hold_snm.snm_mirror_mv
     - 500.6 mV
     - at least 150 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml hold_snm --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 02:58 UTC)
   * - ff_slow_passives
     - assist (receiver)
     - lwr_offset
     - lwr_offset.offset_mv
     - 11.43 mV
     - sigma at most 20 mV
     - not judged
     - ``signoff sim crossings/crossings.toml lwr_offset --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 02:57 UTC)
   * - ff_slow_passives
     - assist (receiver)
     - lwr_offset
     - lwr_offset.offset_mirror_mv
     - -12.01 mV
     - sigma at most 20 mV
     - not judged
     - ``signoff sim crossings/crossings.toml lwr_offset --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 02:57 UTC)
   * - ff_slow_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_mv
     - 155.8 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_slow_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_mirror_mv
     - 157.1 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_slow_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_high_mv
     - 155.8 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_slow_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_high_mirror_mv
     - 157.1 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_slow_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_supply_diff_mv
     - 0 mV
     - at most 50 mV
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 03:50 UTC)
   * - ff_slow_passives
     - sense_amp
     - sa_offset
     - sa_offset.offset_mv
     - -2.325 mV
     - sigma at most 5.5 mV
     - not judged
     - ``signoff sim crossings/crossings.toml sa_offset --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 02:58 UTC)
   * - ff_slow_passives
     - sense_amp
     - sense
     - sense.reads_failed
     - 0 reads
     - at most 0 reads
     - holds
     - ``signoff sim crossings/crossings.toml sense --corner ff_slow_passives -j 1 --at vdd=1.95 --at temp=105`` (2026-12-24 02:56 UTC)
   * - ff_slow_passives
     - swing_reference
     - swing_loop
     - swing_loop.phase_margin_deg
     - 71.24 deg
     - at least 60 deg
     - holds
     - ``signoff sim crossings/crossings.toml swing_loop --corner ff_slow_passives -j 1 --at vdd=1.95 --at temp=105`` (2026-12-24 02:52 UTC)
   * - ff_slow_passives
     - swing_reference
     - swing_startup
     - swing_startup.vg_startup_ns
     - 275 ns
     - at most 400 ns
     - holds
     - ``signoff sim crossings/crossings.toml swing_startup --corner ff_slow_passives -j 1 --at vdd=1.95 --at temp=105`` (2026-12-24 02:54 UTC)
   * - ff_slow_passives
     - control, row decoder
     - control
     - control.checks_failed
     - 0 checks
     - at most 0 checks
     - holds
     - ``signoff sim crossings/crossings.toml control --corner ff_slow_passives -j 1 --at vdd=1.95 --at temp=105`` (2026-12-24 03:40 UTC)
   * - ff_slow_passives
     - control, row decoder
     - lrbl
     - lrbl.t_lrbl_ns
     - 0.2324 ns
     - at most 0.8 ns (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml lrbl --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 03:47 UTC)
   * - ff_slow_passives
     - control, row decoder
     - lrbl
     - lrbl.lrbl_slack_ns
     - 0.4476 ns
     - at least 0 ns (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml lrbl --corner ff_slow_passives -j 1 --samples 0 --at vdd=1.95 --at temp=105`` (2026-12-24 03:47 UTC)
   * - ff_slow_passives
     - column read path
     - read
     - read.t_access_ns
     - 0.8134 ns
     - at most 4 ns
     - holds
     - ``signoff sim crossings/crossings.toml read --corner ff_slow_passives -j 1 --at vdd=1.95 --at temp=105`` (2026-12-24 03:40 UTC)
   * - ff_slow_passives
     - column read path
     - read
     - read.reads_ok
     - 2 reads
     - at least 2 reads
     - holds
     - ``signoff sim crossings/crossings.toml read --corner ff_slow_passives -j 1 --at vdd=1.95 --at temp=105`` (2026-12-24 03:40 UTC)
   * - ff_slow_passives
     - column write path
     - write
     - write.t_write_ns
     - 1.062 ns
     - at most 3 ns
     - holds
     - ``signoff sim crossings/crossings.toml write --corner ff_slow_passives -j 1 --at vdd=1.95 --at temp=105`` (2026-12-24 03:47 UTC)
   * - ff_slow_passives
     - column write path
     - write
     - write.energy_local_fj
     - 107.4 fJ
     - at most 95 fJ
     - misses
     - ``signoff sim crossings/crossings.toml write --corner ff_slow_passives -j 1 --at vdd=1.95 --at temp=105`` (2026-12-24 03:47 UTC)
   * - ss_fast_passives
     - bitcell8t
     - hold_snm
     - hold_snm.snm_mv
     - 450.9 mV
     - at least 150 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml hold_snm --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 02:58 UTC)
   * - ss_fast_passives
     - bitcell8t
     - hold_snm
     - hold_snm.snm_mirror_mv
     - 450.9 mV
     - at least 150 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml hold_snm --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 02:58 UTC)
   * - ss_fast_passives
     - assist (receiver)
     - lwr_offset
     - lwr_offset.offset_mv
     - 29.59 mV
     - sigma at most 20 mV
     - not judged
     - ``signoff sim crossings/crossings.toml lwr_offset --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 02:57 UTC)
   * - ss_fast_passives
     - assist (receiver)
     - lwr_offset
     - lwr_offset.offset_mirror_mv
     - -29.59 mV
     - sigma at most 20 mV
     - not judged
     - ``signoff sim crossings/crossings.toml lwr_offset --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 02:57 UTC)
   * - ss_fast_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_mv
     - 32.53 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_fast_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_mirror_mv
     - 35.2 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_fast_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_high_mv
     - 176.5 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_fast_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_high_mirror_mv
     - 178.0 mV
     - at most 300 mV (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml minswing --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_fast_passives
     - write_driver, bias_switch
     - minswing
     - minswing.vmin_supply_diff_mv
     - 143.9 mV
     - at most 50 mV
     - misses
     - ``signoff sim crossings/crossings.toml minswing --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:50 UTC)
   * - ss_fast_passives
     - sense_amp
     - sa_offset
     - sa_offset.offset_mv
     - -5.006 mV
     - sigma at most 5.5 mV
     - not judged
     - ``signoff sim crossings/crossings.toml sa_offset --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 02:58 UTC)
   * - ss_fast_passives
     - sense_amp
     - sense
     - sense.reads_failed
     - 0 reads
     - at most 0 reads
     - holds
     - ``signoff sim crossings/crossings.toml sense --corner ss_fast_passives -j 1 --at vdd=1.45 --at temp=-40`` (2026-12-24 02:56 UTC)
   * - ss_fast_passives
     - swing_reference
     - swing_loop
     - swing_loop.phase_margin_deg
     - 71.06 deg
     - at least 60 deg
     - holds
     - ``signoff sim crossings/crossings.toml swing_loop --corner ss_fast_passives -j 1 --at vdd=1.45 --at temp=-40`` (2026-12-24 02:52 UTC)
   * - ss_fast_passives
     - swing_reference
     - swing_startup
     - swing_startup.vg_startup_ns
     - none
     - at most 400 ns
     - no value
     - ``signoff sim crossings/crossings.toml swing_startup --corner ss_fast_passives -j 1 --at vdd=1.45 --at temp=-40`` (2026-12-24 02:54 UTC)
   * - ss_fast_passives
     - control, row decoder
     - control
     - control.checks_failed
     - 0 checks
     - at most 0 checks
     - holds
     - ``signoff sim crossings/crossings.toml control --corner ss_fast_passives -j 1 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:40 UTC)
   * - ss_fast_passives
     - control, row decoder
     - lrbl
     - lrbl.t_lrbl_ns
     - 0.5385 ns
     - at most 0.8 ns (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml lrbl --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:47 UTC)
   * - ss_fast_passives
     - control, row decoder
     - lrbl
     - lrbl.lrbl_slack_ns
     - 0.568 ns
     - at least 0 ns (mean row)
     - holds
     - ``signoff sim crossings/crossings.toml lrbl --corner ss_fast_passives -j 1 --samples 0 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:47 UTC)
   * - ss_fast_passives
     - column read path
     - read
     - read.t_access_ns
     - 1.292 ns
     - at most 4 ns
     - holds
     - ``signoff sim crossings/crossings.toml read --corner ss_fast_passives -j 1 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:40 UTC)
   * - ss_fast_passives
     - column read path
     - read
     - read.reads_ok
     - 2 reads
     - at least 2 reads
     - holds
     - ``signoff sim crossings/crossings.toml read --corner ss_fast_passives -j 1 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:40 UTC)
   * - ss_fast_passives
     - column write path
     - write
     - write.t_write_ns
     - 2.423 ns
     - at most 3 ns
     - holds
     - ``signoff sim crossings/crossings.toml write --corner ss_fast_passives -j 1 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:47 UTC)
   * - ss_fast_passives
     - column write path
     - write
     - write.energy_local_fj
     - 41.29 fJ
     - at most 95 fJ
     - holds
     - ``signoff sim crossings/crossings.toml write --corner ss_fast_passives -j 1 --at vdd=1.45 --at temp=-40`` (2026-12-24 03:47 UTC)

At the two crossings at 1.95 V the second search of ``minswing`` runs at the
same supply as the first, so its figures repeat the first search and the
supply difference is 0 by construction.

Misses
------

Local write energy at 1.95 V
   At ``ff_slow_passives`` a write at code 5 takes 107.4 fJ per bit from the
   slice's supply, against 95 fJ. The write itself works (1.06 ns). The
   locked ff corner, at the same supply and temperature with low resistors
   and capacitors, gives 108.2 fJ (``signoff sim crossings/crossings.toml write
   --corner ff -j 1 --at vdd=1.95 --at temp=105``, 2026-12-24 03:04 UTC), and
   ``ss_high_supply`` gives 92.0 fJ, so the miss follows the supply rather
   than the passives. A copy of the ``ff_slow_passives`` deck with extra
   measures (plain ngspice with signoff's start-up file, 2026-12-24 03:02 UTC)
   splits it by interval. The slice leaks 0.125 uA, about 6 fJ per write.
   While WL_WR is high the slice takes 15.6 and 16.0 fJ, and from the fall of
   WL_WR to the end of the high half 97.2 and 91.8 fJ, where the receiver
   restores the local lines to full swing and the cell flips. Most of the
   energy is therefore the local lines' swing at 1.95 V, and 85.8 fJ at tt and
   105 C scaled by (1.95 / 1.8)^2 gives 100.7 fJ. The row is judged at tt
   alone in CI, as the header's guard, and a receiver that fights the write
   mux draws about 115 fJ there. At 1.95 V this receiver draws 107 to
   108 fJ, within 7 fJ of that figure, so the 95 fJ limit separates the two
   only near the typical supply.

Start-up of the swing reference, fast and hot at 1.45 V
   At ``ff_low_supply`` VG at code 7 settles 1695 ns after the 2 us supply
   ramp ends, against 400 ns (code 0 settles at once). A copy of the deck
   with code 7 alone and values printed along the run (2026-12-24 03:02 UTC)
   shows how. When the ramp ends, VG is at 0.946 V and the replica tap VR at
   397 mV against its 450 mV, because the loop holds its feedback tap T2 at
   88.8 mV against 100 mV on VBPF while the wake boost is on. As the wake
   timer node WK decays from 0.66 V (2.1 us) to 0.045 V (5 us), T2 rises to
   99.4 mV and VG to 1.033 V, and VG enters its 5 mV band only about 3.8 us
   into the run. VG therefore follows the fading boost, not the loop. At the
   locked ff corner (1.95 V, same process and temperature) VG settles when
   the ramp ends, so the lower supply brings this on. It is the same
   behaviour that keeps ``swing_wake`` and ``swing_startup`` open at the slow
   corners. ``swing_wake`` was not run at the crossings.

Start-up of the swing reference, slow transistors with fast passives
   At ``ss_fast_passives`` the bench gives no value. It stops with "VG never
   settles to its code at code 7". VG has stopped at 1.289 V (0.7 mV of drift
   from 5.3 to 6 us), but VR sits at 432.3 mV, 17.7 mV below its 450 mV tap,
   where the bench allows 10 mV. The deck copy with printed values
   (2026-12-24 03:02 UTC) shows T2 at 95.2 mV against 100 mV on VBPF and the
   output PMOS's gate PC at 0.631 V. The output PMOS then has 0.82 V on its
   gate and only 0.16 V across it, which puts it in triode and takes away the
   loop's gain. The ``swing_loop`` run at the same crossing shows the same
   loss: at code 7 with normal bias the unity-gain frequency falls to
   0.092 MHz (0.19 MHz at code 6) and the phase margin rises to 133.6
   degrees. The replica that stands for the line level at code 7 is
   therefore 17.7 mV low at this crossing, and the settling time has no
   value. The locked fs corner stops the same way with 14.2 mV.

Minimum swing from 1.45 to 1.95 V
   At ``ff_low_supply`` the lowest swing that writes rises from 151.3 mV
   (153.4 mV writing 0) at 1.45 V to 222.2 mV (223.7 mV) at 1.95 V, a
   difference of 70.9 mV. At ``ss_fast_passives`` it rises from 32.5 mV
   (35.2 mV) to 176.5 mV (178.0 mV), a difference of 143.9 mV. Both are
   against one 50 mV step, which the calibration adds above the first passing
   code to cover the move to 1.95 V. A code calibrated at 1.45 V at these
   crossings can therefore fail to write once the supply rises. The search at
   1.95 V runs with the control timed at that supply. WL_WR then narrows from
   0.66 to 0.47 ns and its fall comes 0.27 ns before WWL instead of 0.44 ns at
   ``ff_low_supply``, and from 1.20 to 0.52 ns and 1.00 to 0.38 ns at
   ``ss_fast_passives``. The failure log (Write path, minimum swing at
   1.95 V set by the width and the word-line gap) shows that the minimum
   swing follows those two intervals. Every swing found stays below 300 mV.
   The same row is open at sf and fs (67.2 to 140.8 mV over 120 samples).

Not judged and not run
----------------------

The nominal offsets are the systematic part only. The receiver's is largest at
``ss_high_supply`` (36.6 mV, and 29.6 mV at ``ss_fast_passives``), and the
sense amplifier's at ``ff_low_supply`` (-5.8 mV). Holding them to the sigma
rows needs a mismatch run at each crossing, which was not made. No other
bench was run at the crossings (``macro``, ``macro_tolerance``,
``write_modes``, ``swing_levels``, ``swing_droop``, ``swing_wake``,
``ce_glitch``, ``standby`` and ``calibrated``).

After these runs the read delay line was shortened, so that SAE fires
earlier and WL_RD ends with it. Every bench that includes the control
(``control``, ``lrbl``, ``read``, ``write`` and ``minswing``) was run again at
the four crossings between 03:40 and 03:55 UTC on the shortened line, and
their rows above give those runs. The figures moved by less than 1%, with
two exceptions at ``ss_fast_passives``. The read access fell from 1.353 to
1.292 ns, and the 1.95 V search of ``minswing`` rose from 173.3 to 176.5 mV.

The 44 runs took 1841 s of CPU, two at a time, from 02:43 to 02:58 UTC. The
first ``hold_snm`` runs without and with ``--at``, the reference ``write``
run at ff and the three deck copies took another 239 s.
