# polarbias-sram

polarbias-sram is a 16-word by 16-bit 8T SRAM macro on SKY130 for an industrial
motor-control chip. It holds trip tables and fault logs at 40 MHz over -40 to
105 C and a 1.45 to 1.95 V supply. Writes use a low swing on the global write
bit-lines, and a non-strobed local write receiver (NS-LWR) in each column's
assist cell restores full swing on the short local bit-lines. During a write,
the column's VSSL and VSSR rails move to +100 and -100 mV with the data, which
tilts the receiver towards the right decision and gives the written cell VSS
raising and a negative bit-line. The swing is set by a code (VSW = (CODE + 2) x
50 mV), which a calibration state machine chooses at start-up. The technique
follows Sharma et al., "Ultra Low Power Litho Friendly Local Assist Circuitry
For Variability Resilient 8T SRAM", sections II and III.

```
 CLK CE WE A[3:0]                      D[15:0]         CODE[2:0] FULL  ASSIST VBP VBN
      |                                   |                 |               |
 +----v------------+   WWL[15:0]   +------v-------+  VG  +--v--------------+ +v-----------+
 | control         |   RWL[15:0]   | write_driver |<-----| swing_reference | | bias_switch|
 | row_decoder     |-------------->| x16, NMOS    |      | loop, replica,  | | x16        |
 | (hd cells)      |  WLWR WLRD    | followers    |      | nine-unit string| +--+------+--+
 +--------+--------+  PCHL RDEN    +--+-------+---+      +-----------------+    |      |
          |           SAE PCHGB       | GWBL  | GWBLB (31 blocks + 512-row wire, lumped)
          |                        +--v-------v----------------------------v------v--+
          |                        | slice x16: assist (NS-LWR, write mux, VSSL VSSR  |
          |                        |            read buffer, LRBL precharge, footer)  |
          |                        |            16 x bitcell8t on LWBL LWBLB LRBL     |
          |                        +---------------------+----------------------------+
          |                                              | GRBL (31 blocks + wire, lumped)
          +------------------------------------> +-------v-------+
                                                 | sense_amp x16 |<- VREF
                                                 +-------+-------+
                                                         v Q[15:0]
```

## Results

Every figure below is schematic (no layout is drawn yet, no model is built),
and the last column names its run. Most come from the whole CI run of 2026-12-22 01:54 on a clean
clone, in which the five whole-macro runs were given 105 minutes. Those runs
finished at every corner but need 79 to 105 minutes each, far over the
15-minute budget, so CI now cuts them at 10 minutes and the function rows stay
open with these figures (doc/cpu_time.rst).

| Row | Limit | Result | Where | Status | Run, view |
|---|---|---|---|---|---|
| Checkerboard and inverse, whole macro (bits read right) | 512 at tt | 512 (98 minutes; cut in CI) | tt | met in the full run, listed as not measured in CI | whole CI run of 2026-12-22 01:54, schematic |
| The same at every corner | 512 | 512 at tt, ff, sf, fs; 272 at ss | ss, 1.45 V, -40 C | missed at ss, listed | whole CI run of 2026-12-22 01:54, schematic |
| Read access, RWL to a 100 mV drop on GRBL | at most 4 ns | 2.15 ns | ss, -40 C (1.38 ns at 105 C) | met | whole CI run of 2026-12-22 01:54, schematic |
| Write, WL_WR to the cell flipping, code 5 | at most 3 ns | 2.88 ns; at ff, 105 C the write of 0 did not flip | ss, -40 C (0.93 to 2.56 ns elsewhere) | not measured at ff, 105 C, listed | whole CI run of 2026-12-22 01:54, schematic |
| NS-LWR offset sigma, bias on | at most 20 mV | 11.5 mV | fs (11.0 mV at sf), 30 samples | met | whole CI run of 2026-12-22 01:54, schematic |
| Minimum swing, mean plus 4.5 sigma | at most 300 mV | 406.8 mV (worst mean 220.0 plus 4.5 x worst sigma 41.5, both at fs) | fs, -40 C alone: 169 + 4.5 x 41.5 = 356 mV, 30 samples | missed, listed | whole CI run of 2026-12-22 01:54, schematic |
| Hold SNM, mean minus 4.5 sigma | at least 150 mV | 240 mV | sf, 1.45 V, 105 C (374 - 4.5 x 29.9), 30 samples | met | whole CI run of 2026-12-22 01:54, schematic |
| Write energy at the calibrated code | at most 50% of full swing | not built | | listed | not run |
| Supply power, 40 MHz, writes and reads | at most 0.6 mW | not built | | listed | not run |
| Standby leakage, stretch | at most 2 uA | 17.1 uA | ff, 1.95 V, 105 C | stretch, missed | whole CI run of 2026-12-22 01:54, schematic |
| Swing loop phase margin, lowest code | at least 60 degrees | 73.0 degrees | ff, code 0 | met | whole CI run of 2026-12-22 01:54, schematic |
| Model against transistors, calibration logic | | not built | | listed | not run |

Design-review runs of the project's own:

| Case | Figure | Result | Status | Run, view |
|---|---|---|---|---|
| Back-to-back writes at code 7 | swing droop, at most 25 mV | 2.6 mV at tt | met | whole CI run of 2026-12-22 01:54, schematic |
| Absolute taps | line error, at most 10 mV | 6.2 and 7.2 mV at tt (1.45, 1.95 V), 26.3 mV at ff | missed at ff, sf, fs, listed | whole CI run of 2026-12-22 01:54, schematic |
| Full swing, then low swing at code 0 | start at most 20 mV, level 100 +/- 10 mV | starts at -7.2 mV, settles at 93.2 mV (tt) | met | whole CI run of 2026-12-22 01:54, schematic |
| ASSIST low | full-swing line, at least 1.3 V | 1.71 V, cell written (tt) | met | whole CI run of 2026-12-22 01:54, schematic |
| Write energy split, code 5 | per bit | 566 fJ at tt, -40 C: global lines 199, local lines and receiver 83, rails 54, control 209, reference 21 | printed | whole CI run of 2026-12-22 03:40, schematic |
| Sense offset sigma | at most 5.5 mV | 2.9 mV at tt, 30 samples | met | whole CI run of 2026-12-22 01:54, schematic |
| LRBL of a 1-read below 300 mV, mean plus 4.5 sigma | at most 0.8 ns | 0.51 ns at ss, 105 C (0.406 + 4.5 x 0.022), 0.50 ns at -40 C, 30 samples each (`signoff sim ... lrbl --corner ss --at temp=-40,105 --samples 30`) | met | single `signoff sim` run named in the row, schematic |
| Reads of both values, 15 neighbours opposite | 2 of 2 | 2 of 2 at ss | met | whole CI run of 2026-12-22 01:54, schematic |
| Recovery after standby | VG settled within 400 ns | 3.6 us at tt | missed, listed | whole CI run of 2026-12-22 01:54, schematic |
| Control logic cases (captured FULL and ASSIST, wake window, return to VSS) | 0 failed | 409 of 409 at tt (`signoff sim ... control --corner tt` on the final netlist) | met | single `signoff sim` run named in the row, schematic |


## Quick start

Two commands do all the set-up and run on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make checkerboard` | Builds the netlists and writes the checkerboard and its inverse to the whole macro at the typical corner, then prints `bits_ok` (512 is a pass). The run takes about 100 minutes of one core (doc/cpu_time.rst). |
| `make test` | Builds everything, runs `signoff run` on each configuration in `signoff/`, prints the open items of `signoff/pending`, and runs the tests of the measurement scripts. |

The sign-off command `signoff` is a tool that the project needs, next to
ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which holds every
unmet figure and every part of the specification that is not built yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.45 to 1.95 V supply, ground and substrate |
| VBP, VBN | bias | +100 mV and -100 mV rails. VBP is also the swing reference's input |
| VREF | bias | sense reference, VDD - 50 mV |
| CLK | input | 40 MHz clock. An access starts at its rising edge |
| CE | input | 1 enables accesses, 0 is standby |
| WE | input | 1 writes, 0 reads |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| CODE[2:0] | input | swing code, VSW = (CODE + 2) x 50 mV |
| FULL | input | full-swing write |
| ASSIST | input | differential VSS bias on writes. Low forces full swing |

CE, WE, A, D, FULL and ASSIST are captured at the rising edge of CLK and hold
for the whole cycle. After CE is captured high following standby, the first 16
cycles write at full swing while the swing reference recovers. CODE must not
change during a write, and a new code is valid once VG has settled (see
doc/datasheet.rst).

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf cells (bitcell8t, assist, bias_switch, write_driver, sense_amp, swing_reference) |
| spice/ | slice, row_decoder, control, column, polarbias_sram |
| benches/ | ngspice decks and bench fixtures |
| scripts/ | stimulus generator, measurement scripts, set-up |
| signoff/ | configuration, the locked limits copy, pending items |
| doc/ | datasheet, design review table, failure log, CPU time |
| tests/ | tests of the scripts, with their cases |
