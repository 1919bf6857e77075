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
precharge in the low half cycle.

A write drives each global write bit-line pair to (VSW, 0) for a 1 and to
(0, VSW) for a 0, with VSW = (CODE + 2) x 50 mV. With ASSIST high, the
column's VSSL and VSSR rails move to VBP and VBN with the data. With ASSIST low,
or FULL high, the write goes out at full swing, and both lines return to VSS at
the end of that cycle. A read gives Q after SAE and holds it until the next
read.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Source
   * - Read access, RWL 50% to a 100 mV drop on GRBL
     - tt, 1.8 V, 25 C
     - 0.64 ns
     - schematic, whole signoff run
   * - 
     - ss, 1.45 V, -40 C / 105 C
     - 2.15 / 1.38 ns
     - schematic, whole signoff run
   * - 
     - ff, 1.95 V, 105 C
     - 0.48 ns
     - schematic, whole signoff run
   * - 
     - sf / fs, 1.45 V
     - 1.35 / 1.24 ns
     - schematic, whole signoff run
   * - Write, WL_WR 50% to the cell flipping, code 5
     - tt, 1.8 V, -40 C / 105 C
     - 1.27 / 1.19 ns
     - schematic, whole CI run of 2026-12-22 01:54
   * - 
     - ss, 1.45 V, -40 C / 105 C
     - 2.88 / 2.35 ns
     - schematic, whole CI run of 2026-12-22 01:54
   * - 
     - ff, 1.95 V, -40 C / 105 C
     - 0.93 ns / the write of 0 did not flip the cell (open)
     - schematic, whole CI run of 2026-12-22 01:54
   * - 
     - sf, 1.45 V, -40 C / 105 C
     - 2.56 / 1.83 ns
     - schematic, whole CI run of 2026-12-22 01:54
   * - 
     - fs, 1.45 V, -40 C / 105 C
     - 2.06 / 1.90 ns
     - schematic, whole CI run of 2026-12-22 01:54
   * - CLK rising to DRVEN
     - tt / ss
     - 0.88 / 2.17 ns
     - schematic, control bench, single runs before its output drivers went from buf_16 to buf_4 and buf_8
   * - CLK rising to WL_WR
     - tt / ss
     - 2.26 / 5.59 ns
     - schematic, control bench, single runs before its output drivers went from buf_16 to buf_4 and buf_8
   * - WL_WR width
     - tt / ss
     - 0.41 / 0.98 ns
     - schematic, control bench, single runs before its output drivers went from buf_16 to buf_4 and buf_8
   * - REN to SAE
     - tt / ss
     - 1.46 / 3.62 ns
     - schematic, control bench, single runs before its output drivers went from buf_16 to buf_4 and buf_8

Function
--------

The whole macro at code 5 with ASSIST on, after a full-swing preset pass,
wrote the checkerboard to all 16 words, read them, then did the same with the
inverse: 512 of 512 bits at tt, ff, sf and fs, and 272 of 512 at ss, 1.45 V,
-40 C, whose cause is not found yet (schematic, the ``macro`` runs of the whole
CI run of 2026-12-22 01:54, 79 to 105 minutes each). CI cuts these runs,
so the function rows stay open.

Use
---

Hold CE low while the supply comes up, for at least one rising edge of CLK,
which clears the wake counter. The cells hold no defined data until they are
written. The first 16 cycles after CE is captured high write at full swing, so that a write on the same edge that raises CE is
safe. Note that the swing reference takes longer than those 16 cycles to settle
(3.6 us at tt, 8.3 us at ss, run ``swing_wake``), so low-swing writes must not
start before that time has passed. This is an open item.

Change CODE only between writes. After a change, VG settles within the loop's
response, which is the wake time above at the worst case.

Keep VREF 50 mV below VDD and VBP, VBN at +100 and -100 mV, each with its own
decoupling at the macro's pins.
