polarbias-sram datasheet
========================

polarbias-sram is a 16-word by 16-bit 8T SRAM macro on SKY130 with low-swing
writes. Every figure below names the run that made it and says whether it comes
from the schematic, an extracted layout or the model. All figures here are
schematic: no layout is drawn yet, and the model is not built yet.

Operation
---------

You make one access in each cycle of CLK, at up to 40 MHz. CE, WE, A, D, FULL
and ASSIST are captured at the rising edge and hold for the whole cycle. Word
lines and pulses end at the falling edge, and the bit-lines return to
precharge in the low half cycle. Between reads LRBL sits at VDD and the
read rail VSSRD floats near VDD less a threshold, so neither leaks through the
cells that are not read.

A write drives each global write bit-line pair to (VSW, 0) for a 1 and to
(0, VSW) for a 0, with VSW = (CODE + 2) x 50 mV. With ASSIST high, the
column's VSSL and VSSR rails move to VBP and VBN with the data. While WL_WR
is high the write mux moves the global levels onto the local lines, and the
receiver's PMOS header is off, so the receiver draws no crowbar current. When
WL_WR falls the receiver regenerates to full swing, and WWL then writes the
cell. With ASSIST low,
or FULL high, the write goes out at full swing, and both lines return to VSS at
the end of that cycle. A read gives Q after SAE and holds it until the next
read.

Timing
------

The read and write figures below come from the read and write benches in the
whole CI run of 2026-12-24 18:53 on a clean clone, on the schematic, and the
control's intervals from the runs named above their own table. Read access is
taken on a 0-read that directly follows a 1-read in the same column, and write
time at code 5, as the later of the write of 1 and the write of 0.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Source
   * - Read access, RWL 50% to a 100 mV drop on GRBL
     - tt, 1.8 V, 25 C
     - 1.04 ns
     - read bench
   * -
     - ss, 1.45 V, -40 C / 105 C
     - 1.32 / 1.45 ns
     - read bench
   * -
     - ff, 1.95 V, 105 C
     - 0.80 ns
     - read bench
   * -
     - sf / fs, 1.45 V
     - 2.57 / 1.65 ns
     - read bench
   * - Write, WL_WR 50% to the cell flipping, code 5
     - tt, 1.8 V, -40 C / 105 C
     - 1.17 / 1.10 ns
     - write bench
   * -
     - ss, 1.45 V, -40 C / 105 C
     - 2.74 / 2.09 ns
     - write bench
   * -
     - ff, 1.95 V, -40 C / 105 C
     - 0.77 / 0.83 ns
     - write bench
   * -
     - sf, 1.45 V, -40 C / 105 C
     - 2.16 / 1.58 ns
     - write bench
   * -
     - fs, 1.45 V, -40 C / 105 C
     - 1.84 / 1.67 ns
     - write bench

The control's pulses come from the rising clock edge through the kit's delay
cells, except WL_WR's width, which comes from a res_high_po ramp onto a MIM
capacitor, and end at the falling edge. Its intervals come from the control
bench with the loads of 16 columns. The write rows are from signoff sim control
at each corner on 2026-12-23, after the write delay line was levelled for
rising and falling edges and lengthened by two clkdlybuf4s15 cells, and the
read rows from signoff sim control at each corner on 2026-12-24, after SAE
was moved ahead and WL_WR's end joined to it:

.. list-table::
   :header-rows: 1

   * - Interval (ns)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - CLK rising to DRVEN
     - 1.00
     - 2.57
     - 0.79
     - 2.38
     - 1.44
   * - CLK rising to WL_WR
     - 2.59
     - 6.85
     - 2.05
     - 6.47
     - 4.08
   * - WL_WR width
     - 0.72
     - 1.53
     - 0.50
     - 1.16
     - 0.83
   * - WL_WR falling to WEN
     - 0.11
     - 0.37
     - 0.09
     - 0.39
     - 0.18
   * - FULLQ settled before DRVEN
     - 0.29
     - 0.94
     - 0.20
     - 0.78
     - 0.40
   * - CLK rising to RZ
     - 1.08
     - 2.69
     - 0.87
     - 2.47
     - 1.62
   * - CLK rising to REN
     - 0.82
     - 2.05
     - 0.65
     - 1.84
     - 1.24
   * - REN to WL_RD
     - 1.11
     - 1.78
     - 0.87
     - 3.08
     - 1.69
   * - REN to SAE
     - 1.75
     - 2.83
     - 1.35
     - 4.77
     - 2.60
   * - SAE to the end of WL_RD
     - 0.09
     - 0.01
     - 0.05
     - -0.01
     - 0.20

The control bench checks 409 logic cases at each corner (captured FULL and
ASSIST, the wake window, the order of the pulses and the return to VSS after
full swing), and none failed at any corner. The LRBL of a 1-read falls below
300 mV before WL_RD rises with a slack of 0.25 ns or more at mean minus
4.5 sigma at every corner and both temperature ends (LRBL bench, 20 samples
each).

Energy
------

The write bench gives the energy of a write per bit at code 5, with the shared
control and swing reference divided over the 16 columns:

.. list-table::
   :header-rows: 1

   * - Part (fJ)
     - tt, -40 C
     - ss, 105 C
     - ff, 105 C
   * - Global write lines
     - 339
     - 276
     - 434
   * - Local lines and receiver
     - 73
     - 48
     - 108
   * - VSSL and VSSR rails
     - 53
     - 35
     - 73
   * - Control
     - 236
     - 153
     - 305
   * - Swing reference
     - 22
     - 13
     - 34
   * - Total
     - 722
     - 526
     - 954

These come from the write bench in the whole CI run of 2026-12-24 18:53. The
control's share includes the WL_WR and BIASEN loads of all 16 columns. At tt a
low-swing write at code 5 takes 46.7% of a full-swing write that starts from
lines at VSS (write_modes bench, same run).

Calibrated code, write energy and power
---------------------------------------

The calibrated bench searches for a code on the write path. It writes 0 at
full swing, then 1 and 0 at a code, and bisects for the lowest code at which
both writes flip the cell. The calibrated code is one step above it, and full
swing follows code 7. The code search runs at every corner, and the calibrated
code must itself write. The search runs on one nominal write path, with no
mismatch. On the whole macro at tt, a die with mismatch fails the checkerboard
at code 0, so its calibration latches a higher code than this table gives.
CODE must come from each die's own calibration, never from this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest code, nominal write path
     - Calibrated code, nominal write path
   * - tt, 1.8 V, 25 C
     - 0
     - 1
   * - ss, 1.45 V, -40 C
     - 0
     - 1
   * - ff, 1.95 V, 105 C
     - 1
     - 2
   * - sf, 1.45 V, -40 C
     - 0
     - 1
   * - fs, 1.45 V, 105 C
     - 0
     - 1

The write energy and the supply power below are taken at code 1, the
calibrated code of the nominal write path at tt. At tt the write energy per
bit at code 1 is compared with a full-swing write on the same bench, the swing
reference included. The drivers, control and reference are divided over 32
bit writes, and the slice and its rails over two:

.. list-table::
   :header-rows: 1

   * - Part (fJ)
     - Code 1
     - Full swing
   * - Global write lines
     - 210
     - 1218
   * - Local lines and receiver
     - 94
     - 53
   * - VSSL and VSSR rails
     - 53
     - 55
   * - Control
     - 243
     - 249
   * - Swing reference
     - 22
     - 22
   * - Total
     - 622
     - 1595

A write at code 1 therefore takes 38.98% of a full-swing write, which meets
the specification's 50% and misses the 35% stretch row.

The supply power is taken on the whole macro at code 1, after the preset pass
that covers the wake window, over three writes and three reads alternating at
40 MHz. Every read returns its word. All sources together draw 0.565 mW,
against the specification's 0.6 mW. VDD supplies 0.563 mW of it, a write cycle
10.1 pJ and a read cycle 18.1 pJ. WL_RD ends as SAE fires, so a 0-read takes
the global read line of column 0 down to 984 mV and no further.

These figures come from signoff sim calibrated at each corner on 2026-12-24,
on the schematic.

Minimum swing
-------------

The figures in this section and the next come from the whole CI run of
2026-12-23 00:20 on a clean clone, on the schematic.

The lowest global swing that still writes a cell with the assist on is found
by bisection on VG, with the control's own pulse timing at each corner and
sample (scripts/minswing.py). The figure is the far-end level that the found
VG sets on the data line 10 ns after DRVEN rises, with WL_WR held low, so that
it stands for the swing of a code and not for the control's timing. Beside
it the bench prints the difference between GWBL and GWBLB as WL_WR falls,
which is what the receiver took. Each sample is searched at the corner's
supply and again at 1.95 V, with the control timed at each supply. At VG = 0
the data line already sits about 20 mV up, by coupling from the data switch's
gate, and where the rail tilt alone then writes the cell, that level is the
figure.

The table below predates the settled figure. It gives the far-end level as
WL_WR rises through 50%.

.. list-table::
   :header-rows: 1

   * - Condition, 1.45 V
     - Write 1, mean / sigma
     - Write 0, mean / sigma
   * - sf, -40 C
     - 28.2 / 8.6 mV
     - 27.9 / 7.6 mV
   * - sf, 105 C
     - 50.3 / 10.1 mV
     - 52.5 / 9.8 mV
   * - fs, -40 C
     - 71.7 / 14.1 mV
     - 74.3 / 11.3 mV
   * - fs, 105 C
     - 77.1 / 12.0 mV
     - 77.8 / 10.7 mV

These are 30-sample schematic Monte Carlo runs (whole CI run of 2026-12-23 00:20). The worst mean plus
4.5 times the worst sigma is 140.7 mV for a write of 1 and 128.8 mV for a
write of 0, against 300 mV. The receiver's offset sigma is 10.7 mV at sf
and 10.3 mV at fs (lwr_offset bench, 30 samples). The document on the
minimum-swing spread gives the split by device group that led to the
receiver's header.

With the settled figure, 30 samples at fs, -40 C give the following (signoff
sim minswing at fs, 2026-12-23, schematic, with the control's write timing of
that date).

.. list-table::
   :header-rows: 1

   * - Figure, fs, -40 C
     - 1.45 V, mean / sigma
     - 1.95 V, mean / sigma
   * - Write 1, settled swing
     - 116.1 / 19.3 mV
     - 256.2 / 17.5 mV
   * - Write 0, settled swing
     - 119.8 / 15.7 mV
     - 259.1 / 15.4 mV
   * - Write 1, difference as WL_WR falls
     - 55.4 / 13.9 mV
     - 55.6 / 11.6 mV
   * - Write 0, difference as WL_WR falls
     - 58.1 / 12.0 mV
     - 57.7 / 10.5 mV

The receiver takes the same difference at both supplies, but at 1.95 V WL_WR
falls 1.45 ns after DRVEN on average instead of 3.39 ns, so the line reaches
that difference only from more than twice the settled swing. Mean plus 4.5
sigma at 1.95 V is 334.8 mV for a write of 1 and 328.6 mV for a write of 0,
against 300 mV, and the shift from 1.45 to 1.95 V is 130.8 to 164.1 mV in
every sample, against the 50 mV that one code step covers.

With the write delay line levelled for rising and falling edges and
lengthened by two clkdlybuf4s15 cells, the worst mean plus 4.5 times the worst
sigma at 1.95 V over sf and fs at both temperature ends is 288.2 mV for a
write of 1 and 279.6 mV for a write of 0, against 300 mV, and the shift from
1.45 to 1.95 V is 67.2 to 140.8 mV (signoff sim minswing at sf and fs,
30 samples, 2026-12-23).

Swing reference
---------------

The swing reference sets VG so that a replica of the column's follower and
data switch sits at the tap (CODE + 2) x VBP / 2. The benches take the
far-end line at WL_WR's 50% point, from the real control, at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Line level against its tap, every code, 1.45 and 1.95 V
     - at most 10 mV
     - 11.6 mV at ff, 1.45 V to 68.7 mV at ff, 1.95 V (38.8 and 56.5 mV at tt)
   * - Droop over back-to-back writes at code 7
     - at most 25 mV
     - 1.5 mV at sf to 4.7 mV at ff
   * - VG settled after CE rises, codes 7 and 0
     - at most 400 ns
     - 219 ns at tt, 3.37 us at ss, 402 ns at ff, 2.15 us at sf and 2.94 us at fs
   * - Phase margin, every code, boost off and held on
     - at least 60 degrees
     - 69.9 degrees (tt)

The line is off its tap because WL_WR opens while the follower's line is
still charging. The figures in this table come from the whole CI run of
2026-12-23 17:51. These rows are open and listed in signoff/pending.

Function
--------

The whole macro at code 5 with ASSIST on, after a full-swing preset pass,
wrote the checkerboard to all 16 words, read them, then did the same with the
inverse: 512 of 512 bits at tt, ss, ff, sf and fs (the ``macro`` runs of the
whole CI run of 2026-12-23 00:20, 28 to 36 minutes each).

Use
---

Hold CE low while the supply comes up, for at least one rising edge of CLK,
which clears the wake counter. The cells hold no defined data until they are
written. The first 16 cycles after CE is captured high write at full swing, so that a write on the same edge that raises CE is
safe. At tt the swing reference settles within those 16 cycles (219 ns with
its wake boost, run ``swing_wake``), but at the other corners it needs 402 ns
(ff) to 3.37 us (ss), so at those corners low-swing writes must not start
before that time has passed. The boost also fires when CE rises with the
supply, and VG has then settled within 400 ns of the ramp's end at tt and ff,
2.3 us at sf, and not within the bench's window at ss and fs (run
``swing_startup``). Both are open items. The runs are signoff sim runs at each
corner of 2026-12-23.

Change CODE only between writes. After a change, VG settles within the loop's
response, which is the wake time above at the worst case.

Keep VREF 50 mV below VDD and VBP, VBN at +100 and -100 mV, each with its own
decoupling at the macro's pins.
