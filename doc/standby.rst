Standby current
===============

In standby CE is captured low, the clock stops, and the swing reference and
its ladder are switched off. Every block stays on the one supply, so the macro
draws the leakage of all its transistors. The specification's stretch row
``standby_leakage`` allows at most 2 uA at ff, 1.95 V, 105 C, counted over the
supply and the three bias pins (VBP, VBN and VREF).

The standby bench (``benches/standby.sp``) runs the whole macro for 200 ns
with every input low except ASSIST. Two clock edges capture CE low, and the
currents are averaged from 100 to 200 ns. Each pin's current is averaged
before its magnitude is taken, and ``leak_ua`` is the sum of the four
magnitudes.

Running the bench
-----------------

Run ``make all`` first, because the bench includes levels that it writes into
``build/split``. Then run the bench at the corner of the row.

.. code-block:: console

   make setup all
   signoff sim signoff/polarbias.toml standby --corner ff -j 1

The bench prints the total, one figure for each block and each bias pin, and
three checks. A run fails when a check fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``leak_ua``
     - supply and bias pins, each averaged and then taken as a magnitude
   * - ``leak_array_ua``
     - the 256 bit cells
   * - ``leak_assist_ua``
     - the 16 assist cells (receiver, write mux, read buffer and precharges)
   * - ``leak_drivers_ua``
     - the 16 write drivers
   * - ``leak_bias_ua``
     - the 16 bias switches
   * - ``leak_flops_ua``
     - the 16 data flops of the columns
   * - ``leak_sense_ua``
     - the 16 sense amplifiers with their output latches
   * - ``leak_reference_ua``
     - the swing reference
   * - ``leak_control_ua``
     - the control
   * - ``leak_decoder_ua``
     - the row decoder
   * - ``leak_vbp_ua``, ``leak_vbn_ua``, ``leak_vref_ua``
     - the bias pins
   * - ``unset_cells``
     - cells with \|Q - QB\| below VDD/2 at the end of the run, must be 0
   * - ``stripe_errors``
     - cells that do not hold their stripe value at the start or at the end, must be 0
   * - ``blocks_error_pct``
     - difference between the sum of the blocks and ``leak_ua``, at most 1%

A block's figure is its average supply current, drawn from VDD. It keeps its
sign, so the blocks and the three pins add up to ``leak_ua`` exactly when no
block feeds current back into VDD.

How the supply is split
-----------------------

ngspice cannot probe the current of a pin deep in the hierarchy, and VDD is a
port that the macro passes down to the columns and the slice. The script
``scripts/split_supplies.py`` therefore writes copies of the slice, the column
and the macro into ``build/split``, in which the VDD pin of each block's
instances is tied to a global net of its own.

.. list-table::
   :header-rows: 1

   * - Global net
     - Instances
     - Level
   * - VDD_ARRAY
     - 256 (``xcell0`` to ``xcell15``)
     - slice
   * - VDD_ASSIST
     - 16 (``xassist``)
     - slice
   * - VDD_DRIVERS
     - 16 (``xdriver``)
     - column
   * - VDD_BIAS
     - 16 (``xbias``)
     - column
   * - VDD_FLOPS
     - 16 (``xdata``)
     - column
   * - VDD_SENSE
     - 16 (``xsense``)
     - column
   * - VDD_REFERENCE
     - 1 (``xreference``)
     - macro
   * - VDD_CONTROL
     - 1 (``xcontrol``)
     - macro
   * - VDD_DECODER
     - 1 (``xdecoder``)
     - macro

The bench declares the nine nets with ``.global`` and feeds each from the one
VDD source through a 0 V source, so the circuit is the one of
``spice/*.spice`` and the total is unchanged. The script walks the hierarchy
from the macro down to every leaf and stops with an error when a leaf is
still on the plain VDD, when a net feeds the wrong number of instances, when
an instance pattern matches nothing, or when a level is missing or cannot be
read. A new block in the macro therefore has to be given its own net before
the bench runs again. ``tests/test_standby.py`` covers these cases on the
macro's own levels and on a small hierarchy in ``tests/cases``, and runs the
bench's checks on a deck of ideal sources.

Start state
-----------

The bench starts the run from a defined state. At the operating point every
column's local write lines and all 16 write word lines are forced with
``.ic``, so that each column writes its 16 cells from its lines. Even columns
hold 0 and odd columns 1 (stripes). At time 0 the word lines are released,
the decoder pulls them low, and the receivers hold the lines.

Without this, the operating point leaves cells and receivers at the latch's
midpoint, with Q and QB both near 0.88 V at ff (row 0 of every column with
the sparse solver), and where they fall during the run depends on the
solver. Forcing the 512 storage nodes instead works, but it makes the
operating point take 8 to 11 minutes, because ngspice clears the matrix row
of every forced node against every other node at each iteration, and with
KLU it falls into gmin stepping. A ``.nodeset`` on the cells or on the
lines, or an ``.ic`` on the local lines alone, left 80 to 232 cells off
their stripe at ff and tt, and the bench failed on them (hand runs,
2026-12-24). Forcing the 48 lines costs about 15 s of operating point at
tt and about 75 s at ff, where the solver goes through gmin stepping.

The bench solves with KLU. At ff the whole run takes 157 s, against 174 s
for the earlier deck with the sparse solver, when the two ran side by side
(hand runs of both decks with signoff's settings, 2026-12-24). The
transient takes 45 s against 138 s before, and the operating point 88 s
against 15 s.

Results
-------

.. list-table::
   :header-rows: 1

   * - Block
     - ff, 1.95 V, 105 C (uA)
     - Share at ff
     - tt, 1.8 V, 25 C (nA)
   * - Array, 256 bitcell8t
     - 1.9706
     - 89.3%
     - 4.633
   * - Assist cells, 16
     - 0.0104
     - 0.5%
     - 1.786
   * - Write drivers, 16
     - 0.0343
     - 1.6%
     - 1.543
   * - Bias switches, 16
     - 0.0107
     - 0.5%
     - 0.248
   * - Data flops, 16
     - 0.0133
     - 0.6%
     - 1.410
   * - Sense amplifiers, 16
     - 0.0257
     - 1.2%
     - 0.682
   * - Swing reference
     - 0.0411
     - 1.9%
     - 0.184
   * - Control
     - 0.0721
     - 3.3%
     - 1.638
   * - Row decoder
     - 0.0195
     - 0.9%
     - 0.365
   * - VBP pin
     - 0.0007
     - 0.03%
     - 0.005
   * - VBN pin
     - 0.0079
     - 0.4%
     - 0.043
   * - VREF pin
     - below 1e-10
     - 0%
     - below 1e-7
   * - Total, ``leak_ua``
     - 2.2063
     - 100%
     - 12.54

The ff column comes from ``signoff sim signoff/polarbias.toml standby
--corner ff -j 1`` and the tt column from the same command at tt, both
started on 2026-12-24 at 04:05 on the schematic. Both runs had no unset cell
and no stripe error, and the blocks add up to the total within 1e-5%. The
stretch row is missed by 0.21 uA at ff. The earlier bench gave 2.21 uA in the
whole CI run of 2026-12-23 17:51, from whatever state the operating point
left.

Where the current goes
----------------------

The array takes 89% at ff. A cell draws 7.70 nA, and 7.65 nA of it is the
off current of the pull-up PMOS on the side that holds 0 (MPUR of a cell
holding 1). The cell's pull-ups are ``pfet_01v8``, while the standard cells
of the periphery use ``pfet_01v8_hvt``, and at ff and 105 C the pull-up
leaks about 250 times as much as the off pull-down NMOS (0.031 nA). The
pass gates see no voltage across them, because each cell holds the value of
its local lines. The read stack leaks from LRBL into VSSRD, which the assist
cell precharges, so its current is counted under the assist cells. These
figures come from ``benches/standby_cell.sp``, one cell at the standby bias
with its lines at its own value (``signoff sim signoff/polarbias.toml
standby_cell --corner ff``, 2026-12-24). It prints ``cell_na`` 7.6979,
``pullup_na`` 7.6545 and ``pulldown_na`` 0.0310, and 256 cells make the
array's 1.9707 uA of the macro run. At tt the cell draws 18.1 pA, of which
the pull-up takes 11.5 pA.

The periphery takes 0.236 uA at ff, the pins included. The control, the
decoder and the column flops are standard cells, whose PMOS are HVT. The
swing reference is off, so its 0.041 uA is the leakage of its switched-off
mirrors, followers and code gates. The write drivers leave the global write
lines floating, with all four line devices off. In each sense amplifier the
StrongARM's tail is off, its outputs are reset high and the output latch
holds Q. VBN draws 7.9 nA through the bias switches' NMOS to VBN, whose
gates at VSS sit 0.1 V above their sources.

The design review's 17.1 uA
---------------------------

The review's figure of 17.1 uA at ff came from the bench, not the circuit.
The bench then averaged the magnitude of each pin's current, and the
trapezoidal rule leaves a ringing of over 100 uA on the ideal supply, which
that average counted as leakage. The bench now averages each current first
(see the failure log, "Standby leakage taken from a ringing supply
current").

Remedy, not built
-----------------

The plan names the remedy: a PMOS header on the periphery with the Q
latches kept powered, and the array rails raised to VBP in standby. It is
not built. The cell bench also runs a cell with VSSL and VSSR at VBP
(``raised_na``). It draws 7.09 nA at ff, 7.9% less, because the rails only
take 0.1 V off the pull-up's drain voltage. The periphery's 0.236 uA is the
most that the header can remove. A rough sum of the two benches' figures,
not a run of the remedy, puts the macro with both at about 1.8 uA at ff,
most of it the cells' pull-ups.

The pull-up's own threshold matters far more. In a hand copy of the cell
bench with ``pfet_01v8_hvt`` pull-ups, a cell drew 0.104 nA at ff instead of
7.70 nA, and 7.7 pA at tt instead of 18.1 pA (2026-12-24). That would bring
the array to about 0.027 uA and the macro to about 0.26 uA at ff. The change
is not made, because the pull-up sets the hold margin, the write margin and
the minimum swing, and those rows would all have to be run again on the new
cell.
