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
and the last column names its run. All come from the whole CI run of 2026-12-22 20:03
on a clean clone, which took 43 minutes on 8 cores.

| Row | Limit | Result | Where | Status | Run, view |
|---|---|---|---|---|---|
| Checkerboard and inverse, whole macro (bits read right) | 512 at tt | 512 | tt | met | whole CI run of 2026-12-22 20:03, schematic |
| The same at every corner | 512 | 512 at every corner | all five | met | whole CI run of 2026-12-22 20:03, schematic |
| Read access, RWL to a 100 mV drop on GRBL, 0-read after a 1-read | at most 4 ns | 2.62 ns | sf, 1.45 V, -40 C (1.17 and 1.45 ns at ss, -40 and 105 C) | met | whole CI run of 2026-12-22 20:03, schematic |
| Write, WL_WR to the cell flipping, code 5 | at most 3 ns | 2.66 ns | sf, -40 C (0.82 to 2.20 ns elsewhere) | met | whole CI run of 2026-12-22 20:03, schematic |
| NS-LWR offset sigma, bias on | at most 20 mV | 13.1 mV | sf (12.1 mV at fs), 30 samples | met | whole CI run of 2026-12-22 20:03, schematic |
| Minimum swing, mean plus 4.5 sigma | at most 300 mV | 407.1 mV (worst mean 217.6 plus 4.5 x worst sigma 42.1, both at fs) | fs, -40 C alone: 357 mV, 30 samples | missed, listed | whole CI run of 2026-12-22 20:03, schematic |
| Hold SNM, mean minus 4.5 sigma | at least 150 mV | 240 mV | sf, 1.45 V, 105 C, 30 samples | met | whole CI run of 2026-12-22 20:03, schematic |
| Write energy at the calibrated code | at most 50% of full swing | not built | | listed | not run |
| Supply power, 40 MHz, writes and reads | at most 0.6 mW | not built | | listed | not run |
| Standby leakage, stretch | at most 2 uA | 2.21 uA | ff, 1.95 V, 105 C | stretch, missed | whole CI run of 2026-12-22 20:03, schematic |
| Swing loop phase margin, lowest code | at least 60 degrees | 73.0 degrees | ff, code 0 | met | whole CI run of 2026-12-22 20:03, schematic |
| Model against transistors, calibration logic | | not built | | listed | not run |

Design-review runs of the project's own:

| Case | Figure | Result | Status | Run, view |
|---|---|---|---|---|
| Back-to-back writes at code 7 | swing droop, at most 25 mV | 2.6 mV at tt | met | whole CI run of 2026-12-22 20:03, schematic |
| Absolute taps | line error, at most 10 mV | 6.2 and 7.2 mV at tt, 26.3 mV at ff | missed at ff, sf, fs, listed | whole CI run of 2026-12-22 20:03, schematic |
| Full swing, then low swing at code 0 | start at most 20 mV, level 100 +/- 10 mV | starts at -6.9 mV, settles at 102.3 mV (tt) | met | whole CI run of 2026-12-22 20:03, schematic |
| ASSIST low | full-swing line, at least 1.3 V | 1.66 V, cell written (tt) | met | whole CI run of 2026-12-22 20:03, schematic |
| Write energy split, code 5 | per bit | 523 fJ at tt, -40 C: global lines 200, local lines and receiver 81, rails 51, control 170, reference 21 | printed | whole CI run of 2026-12-22 20:03, schematic |
| Sense offset sigma | at most 5.5 mV | 2.9 mV at tt, 30 samples | met | whole CI run of 2026-12-22 20:03, schematic |
| LRBL of a 1-read below 300 mV, mean plus 4.5 sigma | at most 0.8 ns | 0.65 ns at ss, 30 samples | met | whole CI run of 2026-12-22 20:03, schematic |
| LRBL below 300 mV before WL_RD, slack at mean minus 4.5 sigma | at least 0 | 0.25 ns or more, every corner and both temperature ends, 20 samples each | met | whole CI run of 2026-12-22 20:03, schematic |
| A 1-read then a 0-read in one column, 15 neighbours opposite | 2 of 2 | 2 of 2 at every corner | met | whole CI run of 2026-12-22 20:03, schematic |
| Recovery after standby | VG settled within 400 ns | 3.63 us at tt | missed, listed | whole CI run of 2026-12-22 20:03, schematic |
| Control logic cases (captured FULL and ASSIST, wake window, return to VSS) | 0 failed | 409 of 409 at every corner | met | whole CI run of 2026-12-22 20:03, schematic |
| WL_WR width at trtol=2 against trtol=1, four-cycle macro run | at most 5% | 6.0%, the same 32 bits | missed, listed | whole CI run of 2026-12-22 20:03, schematic |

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
doc/datasheet.rst).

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
