Failure log
===========

Each entry is a failure met during design, with its cause and the fix. An
attempt at a missed limit is entered here too, with its figure and the run that
made it.

Write path
----------

Global lines high at the first write
   The first write bench started with both global lines at 1.68 V, and the low-
   swing write carried that level instead of its tap. Cause: a line that no
   driver holds settles at the level set by the off PMOS pull-up's leakage in
   the operating point. Fix: benches start the lines at VSS, and after power-up
   the macro is in the wake window, whose full-swing writes end with the return
   to VSS.

Receiver too slow for the word line at slow NMOS
   Driven by the control's own pulses, the minimum swing at fs, 1.45 V, -40 C
   rose from 162 to about 230 mV with no mismatch. WL_WR was 0.88 ns wide and
   WWL rose 0.60 ns after it fell, but with PMOS of W 0.6 and L 0.5 the
   receiver needed 1.5 to 3 ns to bring LWBL to VDD. The cell, connected
   earlier, pulled LWBL back down through its pass gate and kept its old
   data even where the receiver had decided right, so the swing fought the
   cell rather than the receiver's offset (the 41 to 57 mV sigma). The long
   PMOS had been chosen to hold the crowbar against the write mux. Fix: a PMOS
   header gated by WL_WR takes the crowbar away, and the pair became W 2 and
   L 0.3. Runs of 12 samples (signoff sim minswing, 2026-12-22) gave mean plus
   4.5 sigma of 122 mV at fs, -40 C and 51 mV at sf, -40 C for a write of 1.

Short receiver PMOS and the offset row
   A first header version with the pair at W 1 and L 0.15 met the minimum
   swing (37 mV mean, 14.5 mV sigma at fs, -40 C), but its offset sigma at sf
   was 20.6 mV against 20 mV (signoff sim lwr_offset, 12 samples). Fix: W 2 and
   L 0.3, four times the gate area, gave 9.9 mV at sf and 9.7 mV at fs.

Minimum swing at 1.95 V set by the width and the word-line gap (open)
   To find which interval the minimum swing at 1.95 V follows, the search
   deck was run by hand with pulse times set by hand, at fs and sf, -40 C,
   with no mismatch (2026-12-23). The delay from DRVEN to WL_WR matters
   little, and the WL_WR width and the time from its fall to WWL matter most:

   .. list-table::
      :header-rows: 1

      * - Corner, 1.95 V, -40 C
        - DRVEN to WL_WR
        - Width
        - Fall to WWL
        - Minimum swing
      * - fs
        - 1.0 and 3.0 ns
        - 0.6 ns
        - 0.3 ns
        - 178.8 and 140.1 mV
      * - fs
        - 1.0 ns
        - 0.4 and 1.0 ns
        - 0.3 ns
        - 256.7 and 103.3 mV
      * - fs
        - 1.37 ns
        - 0.63 ns
        - 0.3 and 0.6 ns
        - 163.2 and 107.5 mV
      * - sf
        - 1.2 ns
        - 0.63 ns
        - 0.34 ns
        - 140.2 mV
      * - sf
        - 1.2 ns
        - 0.9 ns
        - 0.6 ns
        - 27.7 mV, the floor that sf reaches at 1.45 V

   The low line needs time to recover from the old local line's charge while
   WL_WR is open, and the receiver needs time to resolve before the cell is
   connected, and neither shrinks by the 2.5 to 3 times that the gates gain
   from 1.45 V at ss or sf to 1.95 V. At sf the minimum swing at 1.45 V sits at
   the 25 to 41 mV floor, so the supply row needs about 1.5 ns from WL_WR's
   rise to WWL at 1.95 V, against about 0.75 ns in the earlier control and 0.9
   ns now. The same elements then take 1.9 to 3.8 times as long at ss or sf,
   1.45 V, -40 C, which write_time does not allow. Delays of single elements,
   run by hand at each condition (2026-12-23), rise and fall:

   .. list-table::
      :header-rows: 1

      * - Element
        - ss, 1.45 V
        - sf, 1.45 V
        - sf, 1.95 V
        - fs, 1.95 V
      * - dlygate4sd1_1
        - 0.46, 0.44 ns
        - 0.39, 0.42 ns
        - 0.14, 0.17 ns
        - 0.14, 0.14 ns
      * - dlygate4sd3_1
        - 0.59, 0.55 ns
        - 1.23, 1.17 ns
        - 0.38, 0.38 ns
        - 0.33, 0.32 ns
      * - dlymetal6s2s_1
        - 0.34, 0.29 ns
        - 0.28, 0.28 ns
        - 0.10, 0.12 ns
        - 0.10, 0.10 ns
      * - clkdlybuf4s15_1
        - 0.45, 0.34 ns
        - 0.39, 0.29 ns
        - 0.14, 0.13 ns
        - 0.14, 0.13 ns
      * - clkdlybuf4s50_1
        - 1.29, 0.94 ns
        - 1.26, 0.89 ns
        - 0.38, 0.30 ns
        - 0.34, 0.28 ns
      * - two res_high_po ramps (12 kohm, 4 x 4 um cap_mim_m3_1), one rising
          and one falling, inv_4 drive, inv_2 and inv_1 sense
        - 2.62, 2.36 ns
        - 2.04, 1.83 ns
        - 1.09, 1.09 ns
        - 1.05, 1.03 ns

   A ramp sensed by a gate is not free of the supply either, because the gate
   that senses a slow ramp at 1.45 V, -40 C is itself slow (0.51 against
   0.19 ns after the ramp's midpoint at fs, 1.45 and 1.95 V). With the 1.04 ns
   and 0.54 ns that write_time leaves at ss and sf, -40 C, the best mix
   adds about 0.1 to 0.2 ns at 1.95 V (see "WL_WR width on an RC ramp"), so
   the supply row stays open. It needs a write timing that does not follow
   the gate speed, or a receiver that needs less time at 1.95 V.

Swing reference
---------------

Bias mirror without headroom
   With standard-Vt PMOS mirrors and inputs at L of 1 to 2 um, the bias needed a
   source-gate voltage of 1.08 to 1.13 V, so the tail sat at 1.23 V with no
   headroom at 1.45 V. Fix: LVT mirror PMOS and a wide input pair.

LVT pair in triode
   An LVT input pair over LVT loads ran in triode at fs and ff and left up to 15
   mV at the feedback node. Fix: standard-Vt wide inputs over wide LVT loads.

Amplifier gain too low
   A gain of about 74 left the feedback node 2 to 7 mV off, which the string
   multiplies by 4.5 at the code-7 tap. Fix: NMOS cascodes with matched bias and
   an L of 8 um PMOS mirror. An uncascoded copy stage added a constant 2.5 mV,
   fixed by its own cascode.

One replica current density for every code
   Three nanoseconds into a write the far-end line still draws 6.5 uA at code 0
   and 12.9 uA at code 7, because it charges through 1.5 kohm, so a fixed
   density gave a 47 mV spread over the codes. Fix: a resistor from the driven
   tap to VSS (more replica current at high codes) and a replica of the line
   resistance. At 1.45 V the line also lagged by 0.25 ns, fixed by a replica of
   the data switch.

Line level at ff and sf (open)
   The far-end level was 26 mV high at ff and 15 mV low at sf against the 10 mV
   row, sampled 3 ns after DRVEN. Sampled where the receiver sees it, at
   WL_WR's 50% point from the real control, the same replica leaves the line
   up to 166 mV low (ss, 1.95 V, code 7) and 37 mV high (tt, 1.45 V, code 7)
   in runs of the swing_levels deck on 2026-12-22. Cause: WL_WR opens 0.69 to
   4.19 ns after DRVEN over the corners and supplies, and the follower's line
   is still charging then. At ss, code 7 reaches only 427 mV by WL_WR even
   with VG at 1.55 V, so no replica setting alone can meet the row. A slew
   sensor that raised the loop current while VG moved made it worse (38.8 to
   172 mV) and was removed. Open, listed in signoff/pending. The fix needs the
   control's DRVEN to WL_WR time held long enough at every corner, or a
   driver whose line settles to a fixed operating point.

VG at ss above its budget (open)
   VG at code 7, ss, 1.45 V is 1.278 V against the 1.15 V budget (``swing_loop``
   at ss). With W=4 LVT followers the line needs this VG, and the amplifier's
   PMOS output keeps only 0.17 V across it. Followers of W=8 and W=16 were tried
   and moved the spread little, because the kick on VG grows with the width.

Recovery from standby (open)
   VG took 3.6 us at tt and 8.3 us at ss to settle after CE rises, because the
   loop is slew-limited by its 0.6 uA bias on 2 pF. A wake boost now runs the
   loop at a higher bias until an RC timer (1.39 Mohm, 0.39 pF, about 550 ns)
   has run down, and fades out through a long NMOS (W 1, L 2). VG then needs
   1.60 us at tt, 2.89 us at ss, 1.52 us at ff, 0.66 us at sf and 2.49 us at fs
   (codes 7 and 0, runs of the swing_wake deck on 2026-12-22), and the supply
   current after settling equals the normal bias within 0.003%. Attempts:
   boosts of 9 to 80 times and input pairs of W 16 to 48 (runs of 2026-12-22).
   At code 7 the loop feeds back only 2/9 of VG, and at 1.45 V the output PMOS
   runs out of headroom. Open, listed in signoff/pending.

VBP filter kicked at wake
   With the boost, the tail step kicked the filtered VBP by about 15 mV through
   the input pair's gate capacitance, and VG then settled on the filter's
   170 ns time constant. Fix: an LVT NMOS (MNRF) shorts the filter resistor
   while the bias moves.

Boost fade pushed VG up
   As the boost faded, VG rose by 20 to 30 mV, because the two mirror paths
   into the output had unequal delay. A 0.2 pF capacitor on NA (CNA) and the
   gradual fade through the long NMOS reduced it, but did not remove it.

Slew sensor held the boost on
   A sensor that copied the output current and recharged the wake timer while
   VG moved made the wake at tt 421 and 205 ns, but it fired on a supply ramp
   and at ff, 1.45 V held the boost on with the loop settled (66 to 78 uA of
   standing current). It was removed.

Phase margin with the boost held on
   With the boost forced on, code 0 at tt had 59.4 degrees. Removing the
   sensor's load on PC and NA, shortening the input pair to L 1 and the output
   mirror to W 4, L 4, and a smaller CNA gave 64.9 degrees, and at least 64.9
   at every corner (runs of the swing_loop deck on 2026-12-22).

Start-up on a supply ramp (open)
   With CE rising with VDD over 2 us, the RC timer does not fire, so the loop
   settles at its normal bias: 2.59 us after the ramp at tt, 1.50 us at ff, and
   not within the bench's window at ss, sf and fs (runs of the swing_startup
   deck on 2026-12-22). Open, listed in signoff/pending.

Constant-density boost (circuit not kept)
   A further attempt ran the loop at about seven times its bias during the
   wake, at constant current density, so that the amplifier's node voltages
   stayed where they are at the normal bias. The wake timer was empty at
   power-up, so the boost also fired when CE rose with the supply, and the
   boost faded out through a fade node. A 55 ns kick helped at the start of
   the wake, and a HOLD input let the loop bench hold the boost on (the bench
   opened the timer's resistor). Its figures, from signoff sim at each corner
   on 2026-12-23, are below. The phase margin was at least 61.0 degrees (ff),
   and the supply current after the boost was within 0.63% of the normal
   bias. At code 7 and 1.45 V the loop was limited by the input pair's
   headroom and by the output PMOS going into triode. The circuit was not
   committed and is lost, so only these figures remain.

   ======  ==============  =================
   Corner  swing_wake, ns  swing_startup, ns
   ======  ==============  =================
   tt      319 (met)       141 (met)
   ss      2898            2093
   ff      1533            339 (met)
   sf      1428            639
   fs      3085            no value
   ======  ==============  =================

Five-fold boost and a slew kick (open)
   Operating points of the reference with its 16 idle drivers (hand decks,
   2026-12-23) showed why the 20-fold boost cannot end cleanly. Held at the
   boosted bias, VG at code 7 sat 58 mV (tt), 95 mV (ss), 65 mV (ff), 32 mV
   (sf) and 233 mV (fs) below its normal value, because the amplifier's gain
   falls and MPO leaves saturation. The boost was therefore cut to five times
   the bias (RBST 525 kohm), and the changes below were made. With them the
   boosted VG at code 7 lies 2.6 mV (tt), 27.9 mV (ss), 3.3 mV (ff), 4.2 mV
   (sf) and 65.6 mV (fs) below the normal one. The taps at the normal bias
   are where they were, within 0.01 mV at codes 0, 3 and 7 at every corner.

   * CWK (now 0.8 pF) was tied to VDD instead of VSS. WK then rises with the
     supply, so the boost also runs when CE rises with VDD. With RWK the
     timer has a time constant of about 1.1 us.
   * CNA went from 0.2 to 0.45 pF, which balances the two mirror paths while
     the boost fades. With 0.2 pF the wake at code 7 took 1529 ns at tt and
     1716 ns at ff (hand decks of the wake bench, 2026-12-23).
   * A slew kick was added. MPKD (one reference unit) pulls KD up against
     MNKD, a copy of MNA at four times its current, so KD rises only when the
     NA side of the input pair has lost most of its current, which happens
     while VG is far below its target. KD then drives an NMOS follower (MNK,
     W 0.6, L 0.5) from VDD onto VG. Near the target KD sits at VSS, so MNK is
     off in normal operation and has no part in the loop's phase margin.
   * MPSW feeds MPKD and MPCB and is off in standby (see below).

   The figures below come from signoff sim swing_wake, swing_startup and
   swing_loop at each corner on 2026-12-23. swing_loop holds the boost on by
   setting RB to its parallel value with RBST (420 kohm).

   ======  ==================  ==================  ================  ============
   Corner  swing_wake, ns      Supply current      swing_startup,    Phase margin,
           (code 7, code 0)    after the boost, %  ns                degrees
   ======  ==================  ==================  ================  ============
   tt      217, 219 (met)      0.19                253 (met)         69.9
   ss      3374, 488           0.53                no value          72.2
   ff      402, 218            0.06                0 (met)           70.4
   sf      2147, 385           0.24                2293              72.3
   fs      2938, 262           0.18                no value          72.8
   ======  ==================  ==================  ================  ============

   swing_wake is met at tt alone, and misses at ff by 1.6 ns. swing_startup
   is met at tt and ff (VG has settled when the ramp ends). The supply
   current after the boost (row swing_wake_boost_off) and the phase margin
   are met at every corner. Code 0 wakes within 400 ns at every corner but
   ss (488 ns). At ss the start-up bench gives no value because VG at code 7
   still moves by 2.2 mV between 5.4 and 5.9 us and its tap is 13.0 mV low,
   and at fs because the tap at code 7 is 14.2 mV low, which is the normal
   loop's own error there (-13.9 mV in its operating point). Code 7 at 1.45 V
   (ss, sf, fs) stays limited by MPO's headroom, which makes the boosted VG
   differ from the normal one, so VG moves by more than 5 mV as the boost
   fades. Against the previous circuit, the wake is shorter at tt and ff
   (1.60 and 1.52 us before) and longer at ss, sf and fs (2.89, 0.66 and
   2.49 us before). The normal quiescent current at code 7 rose from 8.07 to
   8.64 uA at tt, mostly for MPKD, within the 12 uA budget. The far-end
   levels at WL_WR (signoff sim swing_levels at tt, 2026-12-23) moved by at
   most 2.9 mV (code 3, 1.45 V) against the run of the same deck before the
   change, and the line error stayed at 38.4 mV at 1.45 V and 55.3 mV at
   1.95 V. Open, listed in signoff/pending.

Wider output mirror
   MPC and MPO at W 8 instead of 4 gave more headroom at 1.45 V. The tap
   error at code 7 fell from -10.9 to -8.9 mV at ss and from -13.9 to -5.1 mV
   at fs, but it rose at the other corners and codes by up to 1.8 mV (ff,
   code 7, from 4.4 to 6.2 mV), because MPO's drain-source voltage differs
   from that of the diode-connected MPC (operating points, hand decks,
   2026-12-23). The far-end levels at WL_WR rose by up to 2.9 mV at tt
   (signoff sim swing_levels at tt, 2026-12-23). The wake took 263 ns at tt,
   3318 ns at ss, 1636 ns at ff, 1937 ns at sf and 2700 ns at fs (signoff sim
   swing_wake at each corner, 2026-12-23). MPC and MPO went back to W 4, so
   the taps stay where they were.

Longer wake timer
   With MPO at W 8 and CWK at 1.6 pF the wake at ff was 380 ns (1193 ns at
   sf), but the supply current 5.5 to 6 us after CE was 0.78% (ff) to 3.0%
   (ss) above the normal bias, against 1%. With CWK at 1.15 pF it was still 1.54% at ss, and
   the wake at ff rose to 2072 ns (signoff sim swing_wake at each corner,
   2026-12-23). Cause: a timer capacitor tied to VDD draws its discharge
   current from VDD, and the boost had not yet ended. An RWK of 9000 um with
   a smaller CWK left 1.35% at tt, because WK was still at 0.46 V 5.3 us
   after CE, which points to the resistor's own capacitance. Fix: CWK of
   0.8 pF, which gave up the ff wake (1636 ns with MPO at W 8).

Kick follower overshoot at ff
   With MNK at W 1, the kick took VG at code 7 and ff to 1.078 V against its
   0.970 V target, and the wake took 412 ns. At W 0.6 it took 380 ns, and
   sf moved from 1181 to 1193 ns (hand decks of the wake bench with the
   1.6 pF timer and MPO at W 8, 2026-12-23). Fix: W 0.6.

Bias kick at wake
   A 0.24 pF capacitor from CEB to PB, which pulls the bias node down as CE
   rises, made the wake at code 7 slower at tt and ff (640 and 645 ns,
   against 223 and 380 ns without it) and hardly faster at sf (1144 against
   1193 ns), in hand decks of the wake bench with the 1.6 pF timer and MPO
   at W 8 on 2026-12-23. It was removed.

Standby leakage of the slew kick
   With MPKD tied to VDD, the reference drew 51.9 nA in standby at ff and
   136.6 nA at fs, against 45.5 and 118.5 nA before the change (hand decks
   with CE low, 2026-12-23). MPKD leaked through MNKF, which holds KD low.
   Fix: MPSW, off in standby, feeds MPKD and MPCB, so both leak through two
   off devices. The standby current is now 0.186 nA at tt, 41.3 nA at ff
   and 106.6 nA at fs, against 0.194, 45.5 and 118.5 nA before, and 0.081
   against 0.078 nA at ss and sf (signoff sim swing_wake, 2026-12-23).

Droop at ss
   Sampled at WL_WR, the back-to-back writes at ss read about 350 mV on GWBL
   and 390 mV on GWBLB, a 45.3 mV spread against 25 mV, because the lines are
   still rising when WL_WR opens (run of the swing_droop deck at ss on
   2026-12-22). tt and ff met the row with 4.8 and 4.3 mV. The later WL_WR of
   "WL_WR width on an RC ramp" brought ss to 21.8 mV, and the levelled delay
   line of the next entry to 3.8 mV.

Writes of 1 and 0 apart at WL_WR
   With WL_WR opened after clkdlybuf4s50 cells (see "WL_WR width on an RC
   ramp"), the droop at ss fell to 21.8 mV, but at the other corners the
   writes of 1 and the writes of 0 sat 23 to 33 mV apart at WL_WR, so the
   row missed with 33.4 mV at tt, 25.8 mV at ff and 25.2 mV at sf, against
   3.3 to 5.4 mV before (whole CI run of 2026-12-23 17:51). Each write stayed
   within about 4 mV of the other writes of the same data (signoff sim
   swing_droop at each corner, 2026-12-23).

   Cause: the write delay line toggles, so a write of 1 travels it as a
   rising edge and the next write as a falling one, and the delay cells are
   slower rising than falling. At tt, dlygate4sd1 rises in 122 ps and falls
   in 257 ps, each clkdlybuf4s50 rises in 375 ps and falls in about 310 ps,
   and the last one, loaded by the width buffer and the XOR, in 494 and 393 ps
   (hand deck of the chain at tt, 2026-12-23). A hand run of the droop deck at
   tt with more nodes saved showed WL_WR opening 1.50 ns after DRVEN on the
   writes of 1 and 1.24 ns after it on the writes of 0, with DRVEN itself
   within 32 ps. The writes of 0 therefore saw the line 0.26 ns less charged.

   Fix (third attempt at the row): two inv_1 cells turn the edge inside setup1
   and setup2, so every write crosses two delay cells rising and two falling.
   WL_WR now opens within 30 ps on both writes at tt, and the droop was 1.3 mV
   at tt, 4.7 mV at ss, 3.4 mV at ff, 3.6 mV at sf and 2.4 mV at fs (signoff
   sim swing_droop at each corner, 2026-12-23), against 25 mV. With the two
   clkdlybuf4s15 cells added after it (see "Code-0 line after a full-swing
   write, levelled delay line") and KLU, it is 2.2 mV at tt, 3.8 mV at ss,
   4.7 mV at ff, 1.5 mV at sf and 2.8 mV at fs (signoff sim swing_droop at
   each corner, 2026-12-23).

Row 0 written during the LRBL read
   In the whole CI run of 2026-12-23 22:38, sample 18 of the lrbl bench at
   ff, 105 C gave no LRBL fall. The cell holding 1 flipped to 0 at 1.7 ns,
   before RWL rose, because the operating point had left the control's write
   toggle apart from its latch, so WEN sat high from the start and WWL0 rose
   as soon as the address flops selected row 0, with the write lines at VSS
   (hand run of that sample's deck, 2026-12-23). The bench set only the read
   toggle. The fingered drivers had changed the netlist and with it the
   operating point that the solver found. Fix: the write toggle starts at 0
   as well. All 60 runs at ff then gave a value (signoff sim lrbl at ff,
   30 samples, 2026-12-23).

Code-0 line after a full-swing write, levelled delay line
   With the write delay line levelled by two inverters, the line of the
   code-0 write after a full-swing write reached 88.1 mV at WL_WR against at
   least 90 mV (whole CI run of 2026-12-23 22:38), against 90.9 mV before
   (signoff sim write_modes at tt, 2026-12-23). That write travels the line
   as a rising edge, which the levelling had made about 0.1 ns faster. One
   clkdlybuf4s15_1, which rises and falls in about 130 ps alike at tt, gave
   90.3 mV. Fix: two of them, which give 96.5 mV (signoff sim write_modes at
   tt, 2026-12-23), with the control checks still 0 at every corner.

Sense amplifier
---------------

Kickback on a bare GRBL
   The offset search could not bracket +/-60 mV. Cause: the lumped load puts the
   330 fF behind 1.5 kohm, so the amplifier's end of GRBL has only about 20 fF,
   and the input pair's kickback dipped it about 280 mV while VREF sat on 4 pF.
   Fix: 250 fF of cap_mim_m3_1 on GRBL at the amplifier, equal to its share of
   VREF's decoupling. A matching series resistor in front of the VREF gate
   instead left offsets of -15 to +21 mV over the corners.

Offset of 20 to 30 mV sigma
   The reset PMOS were still on while the tail turned on, and the output latch
   kicked the latch nodes. Fix: the tail fires two gate delays after SAE, and
   the latch nodes are buffered into a NOR latch. A strong tail then still gave
   10 to 16 mV, because with the inputs 25 mV below VDD the pair left saturation
   early and the latch NMOS offset reached the input. Fix: a weak tail (1/0.5),
   latch NMOS at 2/0.5 and output-reset PMOS at L of 2 um.

Reset too slow at ss
   With every reset PMOS at L of 2 um, every Q stuck at 1 at ss. Fix: the input-
   node resets at L of 0.5 um. A tail of L 1 um had not decided 3 ns after SAE
   at fs, fixed with 1/0.5.

VREF pumped by the latches
   With a W=16 pair and a second VREF capacitor, the charge that 16 latches
   returned when SAE fell left VREF about 40 mV high at the next strobe, and the
   1-read margin fell to 7 mV. Fix: half the pair width and one VREF capacitor.
   The margin is 47 to 51 mV over the corners (``sense`` bench).

Control and simulation time
---------------------------

Delay stages lost in an edit
   Cutting the control's output drivers from pairs of buf_16 to one buf_8 also
   removed the second stage of the WLRD and SAE delay chains, whose instances
   had the same names, and the write bench's operating point failed on a
   floating node. Fix: the edit now matches the driver lines only.

WL_WR short of VDD
   After the output drivers were cut, the control bench failed in all 25 write
   cycles of its whole-run case: WL_WR, a 0.30 ns pulse behind a buf_4 on 120 fF
   with edges of about 400 ps, no longer reached 90% of VDD. Fix: WL_WR alone is
   driven by buf_16 again, the only short pulse among the outputs.

Whole-macro run time (missed)
   The first whole-macro run had not finished 80 cycles after 26 CPU minutes,
   against a budget of 15. Cause: about 5,900 transistors at about 8 us each per
   Newton iteration, 35 iterations per nanosecond, and 60 s of subcircuit
   expansion. Attempts: the control's 14 buf_16 output drivers became buf_4 and
   buf_8, with WL_WR alone kept on buf_16 (616 to 182 transistors); the print
   step went from 0.1 to 0.5 ns, which had capped the time step; the pattern
   dropped its full-swing prefill pass (80 to 64 cycles) and starts from a
   settled operating point. Gear integration and looser absolute tolerances were
   tried and gave no gain. After these changes the tt run still had not finished
   after 88 minutes in the whole CI run. The deck had gone to .ic on the cells
   when the prefill pass was dropped, and the same .ic lines later kept the
   operating point from converging for 16 minutes (see "Whole-macro operating
   point forced by initial conditions"), so much of that time may have gone
   there; it was not measured.

Whole-macro runs killed for memory
   In the first whole CI run the kernel killed three of the five whole-macro
   runs. Cause: each holds about 4 GB, and with the write and standby runs
   beside them the 24 GB machine ran out. Fix: the CI script adds 16 GB of swap
   when the machine has less than 40 GB of memory and swap together.

Whole-macro operating point forced by initial conditions
   The whole-macro runs behind the two entries above never left the transient's
   operating point. Cause: the deck set the 512 storage nodes and four nodes of
   the control's CE and wake flops with .ic, and with either set alone ngspice fell
   into gmin stepping that had not ended after 3 to 16 minutes, while the same
   circuit without them solved in 254 iterations (8.5 s, KLU, tt). The same
   nodes given as .nodeset hung in the same way. Fix: no initial conditions; the stimulus
   starts with a full-swing preset pass of the inverse checkerboard, whose 16
   writes also cover the wake window from any counter state, and one spare
   read cycle, so that every checked write flips its cell (81 cycles).

WL_WR lost at the default truncation tolerance
   With the operating point fixed, a four-cycle whole-macro run (rows 0 and 1
   written, then read) read row 1 as row 0. Cause: at ngspice's default trtol
   of 7 the time steps across the control's inverter chains grew so long that
   the WL_WR setup chain lost about half its delay, the width chain closed
   0.15 to 0.3 ns after it opened, and WL_WR stayed low; the receivers kept the
   previous data. A reltol of 3e-3 also read wrong data. Fix: trtol=2 in the
   macro bench, where WL_WR is 0.437 ns wide against 0.425 ns at trtol=1, and
   both rows read back correctly; bypass=1 changed the width by under 1% and
   cut the run time by a quarter.

Whole macro at ss reads 272 of 512
   With the operating point and trtol fixed, the whole CI run of 2026-12-22
   01:54 ran all five whole-macro runs to the end for the first time: 512 of
   512 bits at tt, ff, sf and fs, but 272 of 512 at ss, 1.45 V, -40 C. Cause:
   LRBL was precharged through an NMOS and came back only to 0.71 to 0.75 V
   after a read that discharged it, so in a 0-read that followed a 1-read the
   LVT buffer lowered GRBL by only 20 to 50 mV by SAE. The read bench started
   from the operating point, where LRBL sat at 0.9 V, and missed it. Fix: LRBL
   is precharged to VDD through a PMOS whose gate is RDEN, and VSSRD gets an
   NMOS precharge on PCHL, so that it floats near VDD less a threshold between
   reads. The read bench now reads a 1 and then a 0 in the same column. In
   single ``signoff sim`` runs of that bench LRBL started the 0-read at 1.47 V
   at ss and the 0-read took 0.92 ns at -40 C and 1.15 ns at 105 C, against
   2.15 ns before.

Whole-macro run time (missed, second attempt)
   With the operating point converging and the options above, the five runs
   took 79 minutes (fs), 98 minutes (tt, ff) and between 101 and 105 minutes
   (ss, sf) side by side with the other benches, against the 15-minute budget,
   and the whole CI run then needs over 100 minutes. The four-cycle runs show
   about 300 to 400 time points per cycle, 4.6 Newton iterations per point and
   21% of the points rejected by the truncation error; 263 of the 305 points of
   a write cycle fall in the 3 to 4 ns after each clock edge, while the
   control's inverter delay chains switch. CI cuts the runs at
   10 minutes and the function rows stay listed. Next step: fewer and slower
   delay stages in the control, which also saves its switching power.

Whole-macro run time (missed, third attempt)
   With the lean control, trtol=2 and a 2 ns print step, the whole-macro run
   needs about 157 to 173 accepted and 52 to 63 rejected time points a cycle
   and 28 to 34 minutes of one core beside the other runs of the whole CI run
   of 2026-12-22 20:03, against 15 minutes. The control still has 1,174 of the macro's 5,898
   transistors, because the kit's buf_8, buf_16 and xor2_2 drivers count each
   finger, and its delay cells switch in sequence for about 4 ns after each
   rising clock edge. At the default trtol the run would need about 95 points
   a cycle, but WL_WR then drifts by up to 60%. The function rows are now met
   in CI at every corner, and the budget stays listed under macro-run-time
   with its profile in CPU time, Whole-macro run. The drivers have since been
   copied with one device for each group of fingers, which leaves the control
   866 devices with the delay cells added since (CPU time, Fingered drivers in the control).

Sixteen bits lost at sf at trtol=3
   With WL_WR widened, the whole-macro run at sf and trtol=3 read 496 of 512
   bits, while ss, ff, tt (512) and the same deck at trtol=2 (512) read every
   bit. The bench printed only the count, so the wrong bits are not known.
   The bench now lists every wrong bit with its cycle, row and column. The
   cause is still open, and sf at trtol=2 is the case to watch.

Control rebuilt on delay cells
   The control's 95 delay units of inv_1 pairs were replaced by kit delay
   cells. Each access flips a toggle flop of its kind, and every pulse is the
   XOR of two points of one delay line, so each line switches once per access.
   The first version set WL_WR by one dlygate4sd2_1: 0.16 ns at tt, which the
   XOR and its buffers swallowed in every second write, because the two
   directions through the line differ by about 0.03 ns. Fix: WL_WR is set by a
   dlygate4sd3_1 (0.44 ns at tt) and driven by xor2_2 and buf_8.

Delay cells that do not slow down at ss
   At ss, 1.45 V, -40 C a dlygate4sd3_1 delayed 0.5 ns, against 0.42 ns at tt,
   while the logic that drives DRVEN, WLRD and SAE was 2.5 times slower (the
   kit's ss Liberty, at 1.40 V, gives 1.8 ns, which the models here do not
   show). With three cells on the read line, WLRD closed before SAE and WLWR
   opened 0.67 ns after DRVEN. Fix: four cells before WL_WR, two between
   REN and WLRD and three between WLRD and SAE, so that every interval holds at
   ss, where the cells are fastest against the logic, and the slow-PMOS corner
   sf, where they are slowest (``control`` bench at all five corners).

WL_WR width at the default tolerance
   With WL_WR set by one dlygate4sd3_1, a four-cycle copy of the macro deck at
   tt (two writes, two reads) gave WL_WR 0.426 and 0.449 ns wide at trtol=1,
   but 0.467 and 0.714 ns at the default trtol of 7, because the time steps
   across the cell's slow inner node grow with the tolerance. trtol=2, 3 and 4
   gave -5.3 and +3.2%, +2.7 and +1.9%, and +4.9 and +2.7% against trtol=1.
   Every case read the same 32 bits. Fix: trtol=3 at first, then trtol=2 (see
   below), in every bench that holds the control, and the ``macro_tolerance``
   bench, which repeats the comparison in every CI run.

WL_WR short of VDD at ss
   At trtol=3 the control bench at ss failed 4 of its 409 checks, in write
   cycles whose WL_WR peaked at 1.17 to 1.28 V against 90% of 1.45 V. Cause:
   a pulse 0.53 ns wide at 50% has no flat top at ss behind xor2_2, buf_8 and
   buf_16. Fix: a dlygate4sd1_1 after the dlygate4sd3_1 that sets the width,
   which gives 0.60 ns at tt, 0.91 ns at ss and 1.40 ns at sf, and all 409
   checks at all five corners. The wider pulse came out 5.4% wider at trtol=3
   than at trtol=1 (0.561 against 0.532 ns), and -4.4% and +4.1% at trtol=2
   (0.509 and 0.595 against 0.532 and 0.571 ns), so the benches that hold the
   control run at trtol=2.

WL_WR width at trtol=2 (missed, third attempt)
   In the whole CI run of 2026-12-22 18:07 the ``macro_tolerance`` bench gave
   WL_WR 4.4% narrower at trtol=2 than at trtol=1. A dlygate4sd1_1 added on
   the read line (below) changed nothing on the write line, yet in the next
   whole run the first write's WL_WR came out 0.503 ns at trtol=2 against
   0.535 ns at trtol=1, 6.0%. The three settings tried on the wider pulse
   (trtol=2, 3 and 4) all land between 4% and 6%, and the 0.5 ns pulse moves by
   about 0.03 ns with unrelated netlist changes, so the 5% row is listed as
   unmet with its best figure. trtol=1 would cost about 1.7 times the run
   time. Both settings read the same bits in every run.

WL_RD before LRBL at ss, -40 C
   With the read line of dlygate4sd3_1 cells, the whole CI run of 2026-12-22
   18:07 gave an LRBL slack of 0.30 ns mean and 0.072 ns sigma at ss, -40 C,
   so WL_RD could rise before LRBL of a 1-cell had fallen at 4.5 sigma (goal
   -0.014 ns). Most of the sigma is the mismatch of the control's delay cells.
   Fix: a dlygate4sd1_1 (read_settle) between read_lrbl and read_sense, which
   moves WL_RD and SAE together by about 0.15 ns at ss.

Write bench started from a half-set toggle flop
   After that change the write bench at tt, 105 C saw a WL_WR pulse before the
   first clock edge, so the write time of the 0 was measured a cycle late
   (26.1 ns). Cause: the operating point left a toggle flop half way, as in
   the LRBL bench. Fix: initial conditions start both toggle flops at 0.

Shared energy counted once per column
   The write-modes bench gave a write energy ratio of 85% at code 5. Cause: the
   energy of the control and the swing reference, which serve all 16 bits, was
   divided by the two writes alone and so counted 16 times. Fix: the drivers,
   control and reference are divided by 32 bit writes, the slice and its rails
   by 2.

One large fixture subcircuit
   The write bench's fixture was one subcircuit holding all 16 drivers and their
   loads, and ngspice spent 330 s expanding it before the first time point. Fix:
   one small subcircuit for each driver and its line, repeated 16 times.

Write of 0 lost at ff, 105 C
   In the whole CI run of 2026-12-22 01:54, the first of the write bench since
   WL_WR went back to buf_16, the second write (a 0) did not flip the cell at
   ff, 105 C; the other nine runs wrote both values. Cause: the write bench
   ran at ngspice's default trtol of 7, which lost part of the old control's
   WL_WR pulse. The same deck with trtol=2 wrote both values, in 0.93 and
   0.94 ns. Fix: the lean control, and the tolerance of the macro bench in
   every bench that holds the control. The bench now starts every measure at
   -1 and exits non-zero, with no write time, when one of them is missing.

Print step capping the time step
   A 20 ps print step sets the largest time step to 20 ps, so a 12 ns run took
   614 time points. Fix: 0.1 ns in the read and write benches, 0.5 ns in the
   macro, where the reads are sampled on that grid.

Whole CI run past its time limit
   The CI run of the commits up to the control bench's toggle-flop fix did
   not end within the two hours that CI allows, and it printed nothing after
   the lock check, so where the time went was not seen. Against the whole CI
   run of 2026-12-23 00:20 (56 minutes) those commits added a sixth
   whole-macro run of about 4 GB (the calibrated bench, 680 s alone at tt),
   the search at 1.95 V on every minimum-swing sample (34 s a sample against
   14 s) and the CE-glitch bench. Changes: CI prints the cores and memory at
   the start, and every ten minutes the load, the free memory, the swap in
   use and the number of ngspice runs, so that a slow run shows why in the
   tail of its log; the whole-macro and calibrated runs get time-outs of 100
   and 60 minutes against 55 and 40, since one whole-macro run takes 29
   minutes alone at tt (1740 s, signoff sim macro at tt with three other runs
   beside it, 2026-12-23); and swing_levels skips the direct operating point,
   which fails after 100 iterations at every code (1050 against 1151
   iterations for the last code at tt, 1.45 V, with the same levels, signoff
   sim runs of 2026-12-23).
   The whole CI run of 2026-12-23 17:51 on a clean clone then ended in
   71 minutes with SIGNOFF OPEN. Its load lines show 5.3 GB of swap in use
   while the five whole-macro runs overlapped the others, with no paging
   in a vmstat reading at 20 minutes, and all eight cores busy to the end. CI is still over the
   60 minutes that the project holds it to.
   Second fix: the control's large drivers became copies of the kit's cells
   with one device for each group of equal fingers (1,194 devices down to
   850, the control bench 311 s of CPU against 191 s at tt), and the
   swing-level, write-mode, CE-glitch, write and droop benches moved to KLU
   (CPU time, Fingered drivers in the control and Sparse solver on the
   remaining benches). The whole CI run of 2026-12-23 22:38 on a clean clone
   then took 59.7 minutes, with 58.4 minutes in the spec group, and the runs
   of that group add up to 466 minutes of CPU, so the eight cores were busy
   to the end. The five whole-macro runs took 188 of those minutes (34 to
   41 minutes each against 27 alone), the minimum-swing search 84 and the
   LRBL bench 45. The whole CI run of 2026-12-24 00:09 on a clean clone, with
   the fixes of that run's two failures, took 59.3 minutes, with 58.1 in
   the spec group. The margin against 60 minutes is small.

Two RC ramps for WL_WR (supply difference, first attempt)
   A control that timed both edges of WL_WR from RC ramps (res_generic_nd or
   res_high_po onto an LVT MOS capacitor), sensed by LVT inverters with HVT
   headers, and WEN through clkdlybuf4s50_1, passed the control checks at every
   corner, gave write_time of at most 2.69 ns (ss, -40 C) and read 512 of 512
   bits in the whole macro at tt (signoff sim runs of 2026-12-23 in a work
   tree that was not kept). Its whole-macro run took 2485 s against 1787 s,
   because each slow ramp sensed by an inverter added time points, and its
   minimum-swing runs did not finish, so its supply difference was not
   measured. It was not kept.

WL_WR width on an RC ramp (supply difference, second and third attempts)
   At fs, 1.95 V, -40 C the write line's delay cells
   opened WL_WR 1.04 ns after DRVEN and held it for only 0.42 ns, so the
   minimum swing at 1.95 V lay 118.2 to 181.3 mV above that at 1.45 V (design
   review, Review of the lean control and the receiver header, R13). The width
   pair (dlygate4sd3_1 and dlygate4sd1_1) was replaced by a ramp on res_high_po
   (W 0.35, L 7) and a 5 x 5 um cap_mim_m3_1, driven by buf_2 and sensed by
   buf_1, which loses less of its delay at 1.95 V than a delay cell does. The
   four dlygate4sd3_1 before WL_WR became clkdlybuf4s50_1, which slows down at
   ss with the followers (DRVEN to WL_WR 3.13 ns at ss, 1.16 ns at tt and 0.94
   ns at ff in the control bench). A first version with L 11 made WL_WR 0.75 ns
   wide at fs, 1.95 V, -40 C, but write_time at ss, -40 C became 3.06 ns
   against 3 ns (signoff sim write at ss, 2026-12-23), so L was cut to 7. Runs
   of 2026-12-23, before and after:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Run
        - Before
        - After
      * - WL_WR width at 1.95 V, fs, 105 C and sf, -40 C
        - signoff sim minswing --samples 0 at fs and sf
        - 0.46 and 0.42 ns
        - 0.65 and 0.52 ns
      * - Minimum swing at 1.45 and 1.95 V, no mismatch, fs, 105 C
        - the same
        - 148.6 and 271.9 mV
        - 125.9 and 205.0 mV
      * - The same at sf, -40 C
        - the same
        - 32.6 and 202.6 mV
        - 40.9 and 168.0 mV
      * - Minimum swing at 1.95 V, mean plus 4.5 sigma, writing 1 and 0
        - whole CI run of 2026-12-23 10:00 (30 samples); signoff sim minswing
          --samples 5 at fs and sf (5 samples)
        - 348.2 and 349.1 mV
        - 287.6 and 287.9 mV
      * - Supply difference, every sample (at most 50 mV)
        - the same
        - 118.2 to 181.3 mV
        - 75.0 to 96.5 mV at fs, 84.5 to 138.3 mV at sf
      * - write_time at ss and sf, -40 C (at most 3 ns)
        - signoff sim write at ss (before and after) and at sf (after); whole
          CI run of 2026-12-23 00:20 (sf before)
        - 1.96 and 2.46 ns
        - 2.76 and 2.19 ns
      * - Control bench checks, every corner
        - signoff sim control at all five corners
        - 409 of 409
        - 409 of 409
      * - Back-to-back writes at code 7, swing droop at ss (at most 25 mV)
        - signoff sim swing_droop at ss (after); whole CI run of 2026-12-23
          00:20 (before)
        - 35.8 mV
        - 21.8 mV
      * - Far-end line against its tap at WL_WR's rise, ss, 1.45 and 1.95 V
          (at most 10 mV)
        - signoff sim swing_levels at ss (after); whole CI run of 2026-12-23
          00:20 (before)
        - 68.0 and 147.9 mV
        - 66.3 and 32.6 mV
      * - Whole macro at tt, bits and analysis time
        - signoff sim macro --corner tt -j 1 (after); whole CI run of
          2026-12-23 00:20 (before)
        - 512, 1787 s
        - 512, 1648 s

   The whole-macro run kept its time points (172.6 accepted and 53.4 rejected a
   cycle, 6.15 iterations a point, load time 1161 s), so the ramp adds none.
   The goal at 1.95 V, worked out from the rows' worst mean and worst sigma,
   now holds on 5 samples, which 30 samples must confirm. The supply difference
   is still missed, for the reason in "Minimum swing at 1.95 V set by the width
   and the word-line gap" under Write path, and stays listed. swing_levels also
   stays missed at ss, where the line now stands above its tap at 1.45 V after
   the longer delay after DRVEN, and was not run at tt and ff. write_time at ss, -40 C now
   has 0.24 ns left.

Benches
-------

Write benches with their global lines high
   The write and write_modes benches gave the global lines no initial level,
   so the operating point left them near VDD through the off pull-up PMOS, as
   in the first write bench. The full-swing write then drew about 1.03 pJ per
   bit, less than the 1.07 pJ that C x VDD^2 of one 330 fF line takes, and the
   ratio at code 5 read 55.1%. An .ic on the 64 line nodes kept the operating
   point in gmin stepping for 14 minutes before the run was stopped. Fix: every
   sequence starts with a full-swing write of 0, whose return leaves every line
   at VSS. The drivers now draw 1212.5 fJ per bit of a full-swing write against
   1069.2 fJ, a write at code 5 takes 712 fJ per bit at tt, -40 C, and the ratio
   at code 5 is 46.4% (signoff sim write and write_modes at tt, 2026-12-23).

Minimum-swing search that passed an unwritten cell
   The minswing bench started its figure at 0 and updated it only when a step
   wrote the cell, so a cell that no step wrote printed 0 mV, and its top of
   VG = 1.3 V was below what code 7 can need at ss. Fix: before the bisection,
   VG = 0 must leave the cell as it was and VG = VDD must write it, otherwise
   the run fails. A test with WWL tied low checks it.

Offset bench that passed a dead receiver
   The lwr_offset bench averaged the trips of both write directions, so a
   receiver that never flipped printed 0, and so did a reversed bias. Fix: a
   check at +150 and -150 mV in each direction, with ``offset_mv`` taken when
   writing 1 and ``offset_mirror_mv`` when writing 0. Tests with WL_WR tied low
   and with the bias swapped check it. At sf, -40 C the receiver needed more
   than 4 ns to pass half of VDD at the ends, so the transient is 8 ns.

ASSIST-low write over a cell that held the data
   The write_modes bench wrote 0 with ASSIST low over a cell that already held
   0, so ``assist_off_written`` could not fail. Fix: the ASSIST-low write writes
   1 over a cell shown to hold 0.

Control bench started from a half-set toggle flop
   In the whole CI run of 2026-12-23 10:00 the control bench at fs failed 2 of
   409 checks: WL_WR and WEN pulsed in standby before the first clock edge.
   Cause: the buffer added for the captured CE moved the operating point, which
   left the write toggle flop half way, as in the write and LRBL benches. Fix:
   initial conditions start both toggle flops at 0, and 409 of 409 checks pass
   at all five corners (signoff sim control at every corner, 2026-12-23).

LRBL bench started from a half-set toggle flop
   One sample in 20 of the LRBL bench at ff, 105 C raised WL_RD 0.11 ns
   before RWL. Cause: the operating point left the read toggle flop at 1.41 V,
   which settled to 0 just before the first clock edge and sent an extra edge
   down the read delay line. Fix: an initial condition starts the toggle flop
   at 0, and the sample's slack became 0.32 ns like the others.

Standby leakage taken from a ringing supply current
   The standby bench averaged the magnitude of the pin currents, and the
   trapezoidal rule leaves a ringing of about 150 uA on the ideal supply, so
   it printed 157 uA at ff, 1.95 V, 105 C (and 17.1 uA before, with other
   settings), where the average supply current was 2.2 uA. Fix: each pin's
   current is averaged first, then the magnitudes are added.

Misses at the corner crossings (open)
   The shortest bench of each block was run at four crossings of the
   specification's ranges (Corner crossings). Three rows miss there. The
   slice's local write energy is 107.4 fJ at ff, 1.95 V with slow passives and
   108.2 fJ at ff, against 95 fJ, because the local lines' restore scales with
   VDD squared, and the row is judged at tt. The swing reference at code 7
   needs 1695 ns after the ramp at ff, 1.45 V, and never reaches its tap at ss
   with fast passives, the output headroom limit of the listed swing rows.
   The minimum swing rises 70.9 and 143.9 mV from 1.45 to 1.95 V at the two
   1.45 V crossings, the gate-speed write timing of the listed supply row. No
   fix yet. Each is listed in signoff/pending.

Standby cells at the latch midpoint
   With the supply split by block, the standby bench's operating point left
   row 0 of every column with Q and QB both at 0.88 V at ff, and the local
   write lines at 0.84 V. Those cells then fell either way during the run, and
   with KLU 128 cells ended off any pattern (hand runs, 2026-12-24). Forcing
   the 512 storage nodes with ``.ic`` converged but took 8.6 to 10.6 minutes of
   operating point, because ngspice clears the row of every forced node at
   each iteration. A ``.nodeset`` on the cells or lines left 80 to 232 cells
   off their stripe. Fix: the 16 write word lines and each column's local
   lines are forced at the operating point, so every column writes its cells
   in stripes, and the word lines are released at time 0. The bench prints
   ``unset_cells`` and ``stripe_errors`` and fails when either is above 0.

LRBL slack goal across corners
   A goal takes the worst mean and the worst sigma of its rows over every
   condition, so one goal over all corners paired the 0.36 ns mean slack of ff
   with the 0.09 ns sigma of sf and failed, although every corner met it on
   its own. Fix: each corner has its own pair of slack rows and its own goal.

Minimum swing under a fixed pulse
   The minswing bench drove its own 0.5 ns WL_WR and a WWL 0.35 ns after it,
   and took the level 1.7 ns after DRVEN, so it did not see the control's
   timing at the slow corners (WL_WR 0.88 ns wide, 2.5 ns after DRVEN at fs,
   -40 C). Fix: scripts/minswing.py first runs benches/minswing_timing.sp, with
   the control, decoder and one column, then runs the search with those pulse
   times and edges. The level is taken as WL_WR rises through 50%.

Search start before the first edge
   At sf, -40 C one sample had a BIASEN edge of 1.4 ns, and the search deck,
   which started DRVEN at 0.5 ns, would have put BIASEN's ramp before time 0.
   The script stopped on it. Fix: the script starts the earliest ramp, of
   whichever pulse, at 0.5 ns.

Cell written with no swing
   With the header, the receiver at sf resolves from VG = 0, so the search
   stopped as if the bench were broken. At VG = 0 the data line sits about
   19 mV up, charge coupled from the data switch's gate as DRVEN rises, while
   the other line stays near 3 mV, and the rail tilt adds to that difference.
   Fix: that line level is then taken as the minimum swing, since the driver
   gives no lower one, and the search still checks that VG = VDD writes. At
   sf, -40 C about 12 of 30 samples sit at this floor, so the sigma there is
   understated (a review run with the lines drained through 5 kohm gave 10.2
   against 7.35 mV), while the goal is set by fs.

Write path without the other columns' control loads
   The write path fixture carried one slice's load on WL_WR and BIASEN, not
   the 15 other columns', and the lumped 112 fF on WL_WR in the other benches
   predated the header, which nearly doubles each column's gate load there.
   Found in the review of the header. Fix: 145 fF on WL_WR and 122 fF on
   BIASEN for 15 columns (155 fF on WL_WR for 16 in the control bench). At tt,
   -40 C the control's share of a write rose from about 170 to 223 fJ per bit
   (whole CI run of 2026-12-23 00:20), and the code-0 line after a full-swing
   write fell to 90.04 mV against at least 90 mV.

Search edges faster than the control's
   The search deck ramped each pulse over the timing deck's 10 to 90% time, so
   its edges came out about 20% faster than the control's (WL_WR falling 0.083
   against 0.100 ns at fs, -40 C). Found in the review. Fix: each ramp lasts
   1.25 times the measured edge.

Timing deck run past its last edge
   The first timing deck ran to 14 ns and waited for the cell to flip, although
   only the pulse edges are used. Fix: it stops at 11 ns, after WWL. The
   profile is in CPU time, Minimum-swing timing deck.

Minimum swing that followed the gate speed
   The minswing figure was the far-end GWBL level as WL_WR rose through 50%,
   so it followed the control's timing as much as the code. At fs, -40 C
   WL_WR falls on average 3.39 ns after DRVEN at 1.45 V but 1.45 ns after it
   at 1.95 V, before the line has charged. Fix: the figure is the far-end
   level that the found VG sets 10 ns after DRVEN with WL_WR held low, the
   difference between GWBL and GWBLB as WL_WR falls is printed beside it, and
   each sample is searched again at 1.95 V with the control timed at that
   supply. With the present control (signoff sim minswing at fs, -40 C, 30
   samples, and at sf, -40 C, 4 samples, 2026-12-23) the receiver takes the
   same difference at both supplies at fs (55.4 and 55.6 mV mean for a write
   of 1), but the settled swing that it needs rises from 116.1 to 256.2 mV
   mean. The shift is 130.8 to 164.1 mV at fs and 159.6 to 172.6 mV at sf,
   against 50 mV (``min_swing_supply_diff``), and mean plus 4.5 sigma at
   1.95 V is 334.8 mV. Open until the control holds WL_WR to the line's
   settling at 1.95 V.

Follower line with no final level
   A settling run of the search deck at VG = 0.7 V, fs, 1.45 V, -40 C (sample
   1 of signoff sim minswing at fs, 2026-12-23, run by hand with WL_WR held
   low) gave 65 mV 3 ns after DRVEN, 102 mV at 10 ns, 123 mV at 20 ns and
   169 mV at 100 ns. Cause: near the minimum swing the follower runs in weak
   inversion and the line has no DC load, so the level creeps by about 20 mV
   per doubling of time. Fix: the figure is taken at a fixed 10 ns after
   DRVEN, inside the DRVEN of a 25 ns cycle, where the far end is within 1 mV
   of the near end. The swing reference's replica was matched to the line
   3 ns after DRVEN, so the figure stands above the tap of the code that
   writes (139 against 95 mV for that sample at its found VG).

Late write decisions at sf, -40 C (open)
   The search judges the cell 4 ns after WWL rises. At sf, 1.45 V, -40 C
   judging it at 6 ns moved the figures of 4 samples by up to 3.1 mV, and at
   2 ns by up to 8.3 mV, while fs and sf at 1.95 V did not move at 2 ns
   (search decks of signoff sim minswing at sf and at fs, 2026-12-23, run by
   hand). Near the minimum the receiver there resolves slowly after WL_WR
   falls. The 4 ns is kept, since the shift is small against the rows at sf.

Ideal-line test case read 1 - data times the ramp
   The test case that replaces the driver with ideal sources wrote
   ``{1 - data} * v(vg) * ...`` in a B-source, and the line of the other data
   ramped down from 1 V. Cause: in a B-source expression ngspice pastes the
   braces' content as the text ``1 - 1``, without parentheses. Fix: every
   brace expression in a B-source is put in parentheses.

Calibrated bench
----------------

Supply power at the calibrated code
   The whole macro drew 0.715 mW at code 2, writes and reads alternating at
   40 MHz, against the specification's 0.6 mW (signoff sim calibrated at tt,
   2026-12-23). A write cycle took 11.6 pJ from VDD and a read cycle 24.0 pJ.
   The lean control's new write timing and wake circuit brought it to
   0.668 mW at code 1 (first attempt, whole CI run of 2026-12-24 00:09), with
   a write cycle of 10.1 pJ and a read cycle of 23.3 pJ.

   Cause: a hand copy of the calibrated macro deck with one ammeter per block
   (2026-12-24) gave 16.0 pJ of each read cycle to the sense amplifiers'
   supply, which recharges GRBL through their precharge PMOS, against 3.8 pJ
   to the control and 1.5 pJ to the assist cells. WL_RD stayed on for four
   dlygate4sd3 delays, and SAE fired after three of them, so a 0-read took
   GRBL from 1.80 V to 0.44 V at tt, where it had fallen 1.11 V by SAE. The
   read bench gave at least 0.70 V by SAE at every corner and temperature end
   (ss, 105 C), against the 100 mV that the latch needs.

   Fix (second attempt): SAE fires one dlygate4sd3 and one dlygate4sd1 after
   WL_RD instead of three dlygate4sd3, and WL_RD ends one dlygate4sd1 after
   that, as SAE fires. GRBL has fallen 0.42 V (ss and fs, 105 C) to 1.05 V
   (sf, -40 C) by SAE, and a 0-read swings it 0.81 V at tt (read bench at
   every corner, 2026-12-24). The macro now draws 0.565 mW at code 1, with a
   read cycle of 18.1 pJ and a write cycle of 10.1 pJ (signoff sim calibrated
   at tt, 2026-12-24).

Write energy against the stretch row (open)
   A write at code 2 took 640 fJ per bit against 1586 fJ at full swing, 40.3%,
   which meets the 50% row but not the 35% stretch row (signoff sim calibrated
   at tt, 2026-12-23). Since the whole CI run of 2026-12-24 00:09 the
   calibrated code at tt is 1, and a write takes 622 against 1595 fJ, 38.98%
   (signoff sim calibrated at tt, 2026-12-24). The control takes 243 fJ of it at either
   swing. Open, listed in signoff/pending.

Cycle split charged the read's precharge to the write
   The first run split the macro's VDD energy by cycle from one falling edge to
   the next and gave 27.8 pJ a write and 8.0 pJ a read (signoff sim calibrated
   at tt, 2026-12-23, the first of two runs). Cause: the bit-lines of a read
   recharge after its falling edge, which fell in the window of the write
   after it. Fix: every window starts at a rising edge, and the power window
   too, which moved the power from 0.719 to 0.715 mW.

Run time over its budget
   The bench took 18.6 minutes of CPU at tt against the 15 minutes of the
   review's budget, in a run beside other work that filled the machine's
   memory and swap. The macro deck took 12.3 of them, of which the 17 preset
   cycles, needed because the macro can take no .ic, are about 8.4. See CPU
   time, Calibrated bench. With the machine's memory not swapping, the bench
   took 679 s at tt (signoff sim calibrated with seven other runs beside it,
   2026-12-23) and 870.8 s in the whole CI run of 2026-12-23 17:51, inside
   the budget, so it has left signoff/pending.

Measurement scripts
-------------------

Butterfly lobes split by the rotated axis
   The hold SNM script gave 0 for the lobe of the state with Q high. Cause: the
   lobes were split by the sign of the rotated axis, but the curves swap order
   in the second lobe, so its gap is negative there. Fix: each lobe is a run of
   one sign of the gap.

Monostable cell reported a noise margin
   Two inverters with a gain under one gave 0.16 V lobes in the script's test.
   Cause: the largest gap was taken over the whole curve. Fix: a lobe must be
   closed by a crossing of the curves at both ends, and an open run counts as no
   lobe.

Sweep missed the negative rail
   The lobe of the state with QB at VBN stayed open, so it read 0. Cause: the
   sweep started at 0 V and never reached the stable point at -100 mV. Fix: the
   sweep runs from -0.2 V to VDD + 50 mV.

Comparison written as a redirection
   A bench check wrote a file named after the threshold and compared nothing.
   Cause: in ngspice's control language ``>`` redirects output. Fix: the checks
   use ``gt`` and ``eq``, and ``floor(x + 0.5)`` in place of a rounding
   function, which the control language does not have.

Missing output counted as read
   The whole-macro bench's bit count gave 480 when one Q vector was missing,
   found by its test on a deck with known read-outs. Cause: ngspice reports the
   unknown vector and goes on, so every sample of that column counted as a
   wrong bit instead of stopping the run. Fix: each sample starts at -1, and a
   sample left there stops the bench with no count.

Documents
---------

Calibrated code given as a die's code
   The datasheet called the calibrated bench's code the code that the
   calibration latches, and the README gave it with no condition. Cause: the
   bench bisects the code on one nominal write path with no mismatch, while
   the calibration writes both checkerboards on every cell of a die, where a
   write often follows a low-swing write of the opposite data in the same
   column. A whole-macro run at tt with a fixed-seed mismatch sample, made in
   a review outside the project's benches and not repeated for this entry,
   failed part of the checkerboard at code 0 and wrote it all at code 1, so
   that die's calibration would latch code 2. Fix: the datasheet's table and
   the README's row name the nominal write path, both say that CODE must come
   from each die's own calibration, and the write energy and supply power
   name code 1 as the nominal path's calibrated code.

Timing and energy rows from a superseded run
   The datasheet's read, write and code-5 energy rows came from the whole CI
   run of 2026-12-23 00:20, before the write delay line was lengthened by two
   clkdlybuf4s15 cells, WL_WR's width was put on an RC ramp, every write
   sequence started from lines at VSS, and SAE was moved ahead. They gave a
   write time of 1.96 ns at ss, 1.45 V, -40 C, where the write bench now gives
   2.74 ns against 3 ns, and 568 fJ for a code-5 write at tt, -40 C, where it
   now gives 722 fJ. The last sentence of the Energy section gave 55.1% for
   code 5 against a full-swing write, from before the lines started at VSS,
   which read as a miss of the 50% row. Cause: the rows were not taken again
   when the circuit and the benches changed. Fix: the rows, the README's write
   row and its code-5 energy row come from the read, write and write_modes
   benches in the whole CI run of 2026-12-24 18:53, where code 5 takes 46.7%
   of a full-swing write.
