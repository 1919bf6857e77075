Minimum-swing spread by device group
====================================

A low-swing write passes through four blocks. The write driver puts the swing
on the global write lines through its NMOS follower (MFH) and data switch
(MSH). The write mux (MMXL, MMXR) passes it to the local lines while WL_WR is
high. The non-strobed receiver (MUPL, MUPR, MDNL, MDNR), with its NMOS sources
on VSSL and VSSR, then restores full swing, and the word line writes the cell.
The minswing bench bisects the lowest global swing that still writes cell 0,
once for a write of 1 (``vmin_mv``) and once for a write of 0
(``vmin_mirror_mv``).

At fs and 1.45 V the 30-sample spread of that figure is 30 to 42 mV, about
three times the receiver's own offset sigma (12.1 mV at fs in the whole CI
run of 2026-12-22 20:03). The mismatch split
finds where the rest comes from. It runs the same Monte Carlo samples with
mismatch on one group of devices at a time and compares each group's sigma with
the sigma of the run with every device varying.

Running the split
-----------------

``make mismatch-split`` runs the split at fs, 1.45 V, at -40 C and at 105 C,
with seeds 1 to 30, on two cores. It takes about 135 minutes of CPU and 68
minutes of wall time. Runs go to ``build/mismatch_split`` unless you set
``SPLIT_OUT``. You can also call the script yourself.

.. code-block:: console

   python3 scripts/mismatch_split.py --corner fs --vdd 1.45 --temp -40 --samples 30 --jobs 2

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--corner``
     - fs
     - process corner of the minswing deck
   * - ``--temp``
     - -40
     - temperature in C
   * - ``--vdd``
     - the corner's supply
     - supply in V
   * - ``--samples``
     - 30
     - seeds 1 to N, as signoff draws them
   * - ``--jobs``
     - 2
     - ngspice runs at once, each on one thread
   * - ``--groups``
     - the eight groups below
     - group names with commas between them, for example the four parts of
       cell 0
   * - ``--out``
     - build/mismatch_split
     - folder for the runs

The script prints each run as it finishes, then a table of mean and sigma of
both figures for every group. Each condition gets its own folder with one run
folder for each group and seed, ``samples.csv`` (every figure of every run)
and ``summary.csv`` (the table).

How a group is switched
-----------------------

In the kit's continuous models, the mismatch of a transistor is a threshold
shift drawn with ``AGAUSS`` inside the kit subcircuit and scaled by the global
parameter ``MC_MM_SWITCH``. An instance parameter cannot turn it off. The
script therefore takes the deck and cells of one of signoff's own Monte Carlo
runs, sets ``MC_MM_SWITCH`` to 0, and moves the devices of the group under
test to copies of the kit subcircuits in which the switch is replaced by 1. A
group that holds a cell or a standard cell gets a copy of that cell that uses
the switched devices.

ngspice draws every ``AGAUSS`` term in the same order whether its product is
switched off or not. Each device therefore gets the same draw in a group run
as in the all-on run of the same seed, so the groups split the very samples of
the reference and not new ones. The script checks this before the long runs,
and exits non-zero when a check fails, when ngspice fails, or when a run
prints a figure that is missing, repeated or not a number.

* Seeds 1 and 2 of the all-on deck must give signoff's own two samples to
  within 0.01 mV.
* The deck with every group switched on at once must give the all-on result
  at seed 1 to within 0.01 mV.
* Each of the 243 kit devices of the deck must fall in exactly one group.

The script also flags any search whose bisection moved the same way at every
step and so ended at VG = 0 or VG = VDD.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - receiver pair
     - MUPL, MUPR, MDNL, MDNR of assist
   * - write mux
     - MMXL, MMXR of assist
   * - assist read path
     - MBUFL, MBUFW, MPCH, MVPRE, MFOOT of assist
   * - write driver
     - every device of write_driver, its gates too
   * - bias switch
     - every device of bias_switch, its gates too
   * - cell 0
     - the written cell
   * - cells 1 to 15
     - the other cells on the local lines
   * - bench buffers
     - the buf_2 and three buf_4 cells that drive data, DRVEN, WL_WR and WWL0

Results
-------

The split below comes from commit cf7f450 on 2026-12-22 (design files as at
0cd7d57), run by ``make mismatch-split`` at fs, 1.45 V, -40 C (22:16) and 105 C
(22:50), 30 samples with seeds 1 to 30, schematic. Each entry gives mean / sigma
in mV. The all-on rows equal the whole CI run of 2026-12-22 20:03 to the
printed digit. No search ended at a bound.

.. list-table::
   :header-rows: 1

   * - Group
     - -40 C, write 1
     - -40 C, write 0
     - 105 C, write 1
     - 105 C, write 0
   * - all devices (reference)
     - 167.5 / 42.1
     - 179.9 / 40.0
     - 217.6 / 30.2
     - 222.3 / 31.3
   * - receiver pair
     - 161.4 / 10.0
     - 175.8 / 10.0
     - 222.2 / 9.1
     - 229.3 / 9.3
   * - write mux
     - 162.4 / 1.3
     - 174.9 / 1.3
     - 223.2 / 2.6
     - 227.8 / 2.6
   * - assist read path
     - 162.0 / 0.0
     - 175.0 / 0.4
     - 223.2 / 0.0
     - 228.2 / 0.4
   * - write driver
     - 162.3 / 0.3
     - 174.8 / 0.4
     - 222.8 / 0.5
     - 228.1 / 0.5
   * - bias switch
     - 162.0 / 0.0
     - 174.8 / 0.0
     - 223.2 / 0.0
     - 227.9 / 0.0
   * - cell 0
     - 166.6 / 39.2
     - 177.3 / 34.7
     - 218.3 / 27.8
     - 222.6 / 27.5
   * - cells 1 to 15
     - 162.0 / 0.0
     - 174.8 / 0.0
     - 223.2 / 0.0
     - 227.9 / 0.0
   * - bench buffers
     - 164.5 / 4.3
     - 177.2 / 3.5
     - 222.3 / 2.4
     - 227.5 / 2.7
   * - no mismatch (one run)
     - 162.0
     - 174.8
     - 223.2
     - 227.9
   * - root-sum-square of the group sigmas
     - 40.7
     - 36.4
     - 29.5
     - 29.3
   * - root-sum-square over all-on sigma
     - 0.97
     - 0.91
     - 0.98
     - 0.93

Cell 0 was then split into its four device pairs with ``--groups
cell0_pullup,cell0_pulldown,cell0_access,cell0_read`` at commit e9d5f34 on
2026-12-22, at the same conditions and seeds (runs started at 23:26 and
23:45). The all-on rows of that run equal those above.

.. list-table::
   :header-rows: 1

   * - Cell 0 devices
     - -40 C, write 1
     - -40 C, write 0
     - 105 C, write 1
     - 105 C, write 0
   * - pull-ups (MPUL, MPUR)
     - 162.9 / 10.4
     - 173.9 / 8.6
     - 222.9 / 7.2
     - 227.3 / 5.5
   * - pull-downs (MPDL, MPDR)
     - 162.3 / 2.9
     - 175.1 / 4.8
     - 222.1 / 6.9
     - 227.6 / 8.8
   * - write access (MPGL, MPGR)
     - 165.4 / 35.4
     - 177.5 / 32.5
     - 218.6 / 27.0
     - 223.9 / 25.0
   * - read stack (MRDW, MRDQ)
     - 162.0 / 0.0
     - 174.9 / 0.3
     - 223.2 / 0.2
     - 228.0 / 0.3
   * - root-sum-square over cell 0 sigma
     - 0.94
     - 0.98
     - 1.04
     - 0.99

What the split shows
--------------------

The written cell, and within it the two write access transistors, set most of
the spread. With mismatch on cell 0 alone, the sigma of a write of 1 is 39.2
mV against 42.1 mV with every device varying at -40 C, and 27.8 against 30.2
mV at 105 C. MPGL with MPGR alone give 35.4 mV at -40 C and 27.0 mV at
105 C, and the cell's pull-ups and pull-downs give 3 to 10 mV each. The
receiver pair adds 9 to 10 mV, close to its offset sigma, and the bench buffers
add 2 to 4 mV. The write mux, the write driver, the bias switch, the assist
read path and the other 15 cells add less than 3 mV each. The group sigmas add
in root-sum-square to 0.91 to 0.98 of the all-on sigma, so the groups act
nearly independently.

A nominal run at fs, -40 C shows why the cell matters. It is a hand-made deck
with the local-line nodes saved, run once at VG = 0.885 V (no write) and once
at 0.895 V (write), about the nominal threshold. Near the end of the WL_WR
pulse (2.9 ns) LWBL has risen to about 0.2 V and LWBLB has fallen to 0.06 V,
and WL_WR falls through 50% at 3.04 ns. When WWL0 reaches 50% at 3.41 ns,
LWBL is still below 0.4 V, so the receiver has not resolved. The cell then
shares its charge with the local lines, and at 3.6 ns all four nodes lie
between 0.32 and 0.57 V. The write is decided only after that. At VG = 0.895
V, Q reaches 1.41 V by 4 ns. At VG = 0.885 V, Q falls back to 0.10 V and the
receiver returns to the old data.

The cell and the receiver thus resolve together, and the minimum-size access
transistors set how hard the old data pushes back. Their mismatch moves the
figure far more than the receiver's offset does. The write-1 and write-0
figures of that group are nearly uncorrelated (-0.2 at -40 C, 0.35 at 105 C),
whereas the receiver pair moves them in opposite ways (-1.0). This suggests
that the figure follows the strength of each access transistor and not only
their difference. The buffers move both directions alike (correlation 0.9 or
more), as a change of the time from WL_WR to WWL0 would. A smaller receiver
offset alone can therefore not bring the minimum-swing goal within 300 mV. The
split points instead to a receiver that resolves before the word line opens, or
to a cell that is kept off the lines until they are decided.

After the receiver change
------------------------

The split led to the present receiver. The bench now takes its pulses from
the control at each corner and sample (scripts/minswing.py), and with those
pulses the old receiver lost even more of its margin to the cell, because it
needed 1.5 to 3 ns to bring LWBL to VDD at fs, -40 C, while WWL rises about
0.6 ns after WL_WR falls. A PMOS header gated by WL_WR now keeps the
receiver's pair off while the mux is open, so the pair could grow to W 2 and
L 0.3, and the receiver has resolved before WWL rises.

At fs, 1.45 V, -40 C, 12 samples gave a mean of 64.2 mV and a sigma of
12.8 mV for a write of 1 and 73.5 and 12.7 mV for a write of 0 (signoff sim
minswing, 2026-12-22, schematic). The receiver's offset sigma at the same
corner is 9.7 mV (signoff sim lwr_offset, 12 samples), so the spread is now
close to the receiver's own. The local lines take the global levels almost
fully, because the pair is off while WL_WR is high. In a nominal run at that
corner the difference LWBL - LWBLB as WL_WR falls is 93 to 99% of the far-end
difference GWBL - GWBLB, and the far-end level rises by only 2 to 4 mV while
WL_WR is high. The split itself was not run again on the new receiver.

What was run and what was not
-----------------------------

The split ran on the design before the header and on the bench of that
time, which drove its own 0.5 ns WL_WR. The script reads the run.sp of a
deck bench, while the minswing bench is now a command bench with a timing
deck and a search deck, so ``make mismatch-split`` stops with an error on the
present design and has to be adapted before it can run again.

Only fs at 1.45 V was split, at -40 C and 105 C, with 30 samples, on the
schematic with the bench's lumped global-line load. The sf corner, which also
carries the minimum-swing rows, the other corners, 1.95 V and the whole macro
were not run. Within the receiver pair and the bench buffers no finer split was
run. The nominal run is one run, so its row has no sigma. The waveform run
above is a single hand-made deck, not part of the script.

CPU time
--------

One sample of the minswing deck (24 short transients) takes 13 s of CPU alone
and about 15 s when two run at once. The split at one condition is 272 ngspice
runs (8 groups and the reference at 30 seeds, less the 2 seeds that the checks
already ran, and 4 check runs), 67 minutes of CPU. ``make mismatch-split``
took 135 minutes of CPU and 68 minutes of wall time on two cores of an 8-core
machine shared with other jobs. The cell 0 split took 76 minutes of CPU for
both temperatures (152 runs each).
