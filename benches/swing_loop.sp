swing reference loop

.include benches/driver_columns.spice

.param code=7
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies
vdd vdd 0 {vdd}
vref vdds 0 {vdd}
vbp vbp 0 dc {vbias} ac 1

* static inputs through buffers
vce ces 0 {vdd}
vc2 c2s 0 {vdd*bit2}
vc1 c1s 0 {vdd*bit1}
vc0 c0s 0 {vdd*bit0}
vdrv drvs 0 {vdd}
vd ds 0 {vdd}
xbce ces 0 0 vdd vdd ce sky130_fd_sc_hd__buf_1
xbc2 c2s 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbc1 c1s 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbc0 c0s 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xbdrv drvs 0 0 vdd vdd drven sky130_fd_sc_hd__buf_4
xbd ds 0 0 vdd vdd dq sky130_fd_sc_hd__buf_4

xdut ce c2 c1 c0 vbp vg vdds 0 swing_reference

* 16 columns writing 1, with their line loads
xcolumns dq drven vg vdd driver_columns

.control
let pm_min = 1e3
* margin at every code, with the normal bias and with the wake boost held on
* The boost puts RBST in parallel with RB. The second pass sets RB to that
* parallel value, which holds the boosted bias in the operating point.
foreach boost 0 1
  set bias = normal
  if $boost = 1
    set bias = boost
  end
  foreach c 0 1 2 3 4 5 6 7
    alterparam code = $c
    reset
    if $boost = 1
      alter r.xdut.xrb.rbody resistance = 420k
    end
    op
    let i_bias_ua = -1e6 * i(vref)
    echo "iq_{$bias}_code{$c}_ua = $&i_bias_ua"
    ac dec 40 1k 1g

    * loop gain from the closed loop
    * No port of the cell lies in series with the loop, so VBP is the injection source at the
    * non-inverting input. Because the input pair rejects common mode, T = t2 / (vbpf - t2) matches
    * an inductor break at the MP2 gate to within a degree of margin.
    let loop = v(xdut.t2) / (v(xdut.vbpf) - v(xdut.t2))
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    let ugf = -1
    let ph_ugf = -1e3
    meas ac ugf when loop_db=0 fall=1
    meas ac ph_ugf find loop_deg at=ugf
    if ugf < 0 or ph_ugf < -900
      echo "swing_loop: no crossover at code $c, $bias bias"
      quit 1
    end
    let pm = 180 + ph_ugf
    echo "pm_{$bias}_code$c = $&pm"
    let ugf_mhz = ugf / 1e6
    echo "ugf_{$bias}_code{$c}_mhz = $&ugf_mhz"
    if pm < pm_min
      let pm_min = pm
    end
    destroy all
  end
end
echo "phase_margin_deg = $&pm_min"

* VG and supply current at code 7
alterparam code = 7
reset
op
let vg7 = v(vg)
echo "vg_code7_v = $&vg7"
destroy all
tran 0.5n 400n
let iq = 1
meas tran iq avg i(vref) from=200n to=400n
if iq > 0.5
  echo "swing_loop: the supply current is missing"
  quit 1
end
let iq_ua = -1e6 * iq
echo "iq_ua = $&iq_ua"
rusage all
.endc
.end
