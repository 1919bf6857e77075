# polarbias-sram

polarbias-sram is a 16-word by 16-bit 8T SRAM macro on SKY130 for an industrial
motor-control chip. It holds trip tables and fault logs at 40 MHz over -40 to
105 C and a 1.45 to 1.95 V supply. Writes use a low swing on the global write
bit-lines, and a non-strobed local write receiver (NS-LWR) in each column's
assist cell restores full swing on the short local bit-lines. During a write,
the column's VSSL and VSSR rails move to +100 and -100 mV with the data, which
tilts the receiver towards the right decision and gives the written cell VSS
raising and a negative bit-line. A PMOS header, off while WL_WR is high,
keeps the receiver from fighting the write mux, so the falling WL_WR starts
its regeneration. The swing is set by a code (VSW = (CODE + 2) x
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
and comes from the whole CI run of 2026-12-23 17:51 on a clean clone, which
took 71 minutes on 8 cores, unless the row names another run.

| Row | Limit | Result | Where | Status | Run, view |
|---|---|---|---|---|---|
| Checkerboard and inverse, whole macro (bits read right) | 512 at tt | 512 | tt | met | whole CI run of 2026-12-23 17:51, schematic |
| The same at every corner | 512 | 512 at every corner | all five | met | whole CI run of 2026-12-23 17:51, schematic |
| Read access, RWL to a 100 mV drop on GRBL, 0-read after a 1-read | at most 4 ns | 1.45 ns | ss, 1.45 V, 105 C (1.32 ns at -40 C) | met | whole CI run of 2026-12-24 04:30, schematic |
| Write, WL_WR to the cell flipping, code 5 | at most 3 ns | 2.74 ns | ss, -40 C (0.77 ns and up elsewhere) | met | whole CI run of 2026-12-24 18:53, schematic |
| NS-LWR offset sigma, bias on | at most 20 mV | 10.7 mV | sf (10.3 mV at fs), 30 samples | met | whole CI run of 2026-12-23 17:51, schematic |
| Minimum swing, mean plus 4.5 sigma | at most 300 mV | 201.3 mV writing 1, 225.6 mV writing 0 (far-end level 10 ns after DRVEN at the found VG) | sf and fs, both temperature ends, 30 samples | met | whole CI run of 2026-12-23 17:51, schematic |
| Hold SNM, mean minus 4.5 sigma | at least 150 mV | 239.8 mV | sf, 1.45 V, 105 C, 30 samples | met | whole CI run of 2026-12-23 17:51, schematic |
| Write energy at the calibrated code | at most 50% of full swing | 38.98% at code 1, the calibrated code of the nominal write path; stretch row 35% missed | tt | met | whole CI run of 2026-12-24 04:30, schematic |
| Supply power, 40 MHz, writes and reads | at most 0.6 mW | 0.565 mW at code 1, the calibrated code of the nominal write path | tt | met | whole CI run of 2026-12-24 04:30, schematic |
| Standby leakage, stretch | at most 2 uA | 2.206 uA, of which the 256 cells take 1.971 uA | ff, 1.95 V, 105 C | stretch, missed | whole CI run of 2026-12-24 04:30, schematic |
| Swing loop phase margin, every code, boost off and held on | at least 60 degrees | 69.9 degrees | tt (72.8 at most elsewhere) | met | whole CI run of 2026-12-23 17:51, schematic |
| Model against transistors, calibration logic | | not built | | listed | not run |

Design-review runs of the project's own:

| Case | Figure | Result | Status | Run, view |
|---|---|---|---|---|
| Minimum swing searched again at 1.95 V on the same samples | mean plus 4.5 sigma, at most 300 mV | 288.2 mV writing 1, 279.6 mV writing 0 (worst mean with worst sigma) | met | signoff sim minswing at sf and fs, 30 samples, 2026-12-23, schematic |
| The same, 1.95 V against 1.45 V, every sample | at most 50 mV | 67.2 to 140.8 mV | missed, listed | signoff sim minswing at sf and fs, 30 samples, 2026-12-23, schematic |
| CE low for 10 ns between two edges, then a low-swing write | the cell written | written at every corner | met | whole CI run of 2026-12-23 17:51, schematic |
| Full-swing write from lines at VSS | drivers' energy per bit above C x VDD^2 of 330 fF | 143.5 fJ above (tt) | met | whole CI run of 2026-12-23 17:51, schematic |
| Back-to-back writes at code 7, sampled at WL_WR | swing droop, at most 25 mV | 1.5 mV at sf to 4.7 mV at ff | met | signoff sim swing_droop at each corner, 2026-12-23, schematic |
| Absolute taps, sampled at WL_WR | line error, at most 10 mV | 11.6 mV at ff, 1.45 V, up to 68.7 mV at ff, 1.95 V | missed at every condition, listed | whole CI run of 2026-12-23 17:51, schematic |
| Full swing, then low swing at code 0 | start at most 20 mV, level 100 +/- 10 mV | starts at -7.1 mV, settles at 90.93 mV (tt) | met | whole CI run of 2026-12-23 17:51, schematic |
| ASSIST low | full-swing line, at least 1.3 V | 1.58 V, cell written (tt) | met | whole CI run of 2026-12-23 17:51, schematic |
| Write energy split, code 5 | per bit | 722 fJ at tt, -40 C: global lines 339, local lines and receiver 73, rails 53, control 236, reference 22 | printed | whole CI run of 2026-12-24 18:53, schematic |
| Local lines and receiver, the header's guard | at most 95 fJ per bit | 74.7 and 85.8 fJ at tt, -40 and 105 C; the planted header fault is caught | met | whole CI run of 2026-12-23 17:51, schematic |
| Sense offset sigma | at most 5.5 mV | 2.9 mV at tt, 30 samples | met | whole CI run of 2026-12-23 17:51, schematic |
| LRBL of a 1-read below 300 mV, mean plus 4.5 sigma | at most 0.8 ns | 0.70 ns at ss, 30 samples | met | whole CI run of 2026-12-23 17:51, schematic |
| LRBL below 300 mV before WL_RD, slack at mean minus 4.5 sigma | at least 0 | 0.24 ns at ss and more elsewhere, 20 samples at each corner and both temperature ends | met | whole CI run of 2026-12-23 17:51, schematic |
| A 1-read then a 0-read in one column, 15 neighbours opposite | 2 of 2 | 2 of 2 at every corner | met | whole CI run of 2026-12-23 17:51, schematic |
| Recovery after standby, with the wake boost | VG settled within 400 ns | 219 ns at tt, 402 ns at ff, 2.15 us at sf, 2.94 us at fs, 3.37 us at ss | met at tt, listed | whole CI run of 2026-12-23 17:51, schematic |
| Wake boost ended after settling | at most 1% above the normal bias | 0.53% or less | met | whole CI run of 2026-12-23 17:51, schematic |
| Start-up with CE rising with the supply | VG settled within 400 ns | 253 ns at tt, at the ramp's end at ff, 2.29 us at sf, no value at ss and fs | met at tt and ff, listed | whole CI run of 2026-12-23 17:51, schematic |
| Calibrated code, one step above the lowest that writes both ways | at most 7 | 1 at tt, ss, sf and fs, 2 at ff (nominal write path, no mismatch); CODE must come from each die's own calibration, never from this row | met | whole CI run of 2026-12-24 04:30, schematic |
| Control logic cases (captured FULL and ASSIST, wake window, return to VSS) | 0 failed | 409 of 409 at every corner | met | whole CI run of 2026-12-23 17:51, schematic |
| WL_WR width at trtol=2 against trtol=1, four-cycle macro run | at most 5% | 3.0%, no bit read differently | met | whole CI run of 2026-12-23 17:51, schematic |

## Quick start

Two commands do all the set-up and run on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make checkerboard` | Builds the netlists and writes the checkerboard and its inverse to the whole macro at the typical corner, then prints `bits_ok` (512 is a pass). The run takes about 30 minutes of one core (doc/cpu_time.rst). |
| `make test` | Builds everything, runs `signoff run` on each configuration in `signoff/` with the tests of the benches and scripts beside it, then prints the tests' report and the open items of `signoff/pending`. |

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
the datasheet, Use).

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf cells (bitcell8t, assist, bias_switch, write_driver, sense_amp, swing_reference) |
| spice/ | slice, row_decoder, control, column, polarbias_sram |
| benches/ | ngspice decks and bench fixtures |
| scripts/ | stimulus generator, measurement scripts, set-up |
| signoff/ | configuration, the locked limits copy, pending items |
| doc/ | datasheet, design review table, failure log, CPU time, minimum-swing spread by device group |
| tests/ | tests of the scripts, with their cases |
