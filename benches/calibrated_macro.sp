polarbias-sram calibrated macro: writes and reads alternating at the calibrated code

* scripts/calibrated.py puts the code and the stimulus in front of this deck:
* .param code=N and build/stimulus/calibrated.sp, or calibrated_full.sp where
* no code passes and the calibration selects full swing. The stimulus holds the
* 17-cycle preset pass, which covers the wake window, and then three writes,
* each followed by a read of its row (cycles 17 to 22).

.include spice/slice.spice
.include spice/column.spice
.include spice/row_decoder.spice
.include spice/control.spice
.include spice/polarbias_sram.spice

* supply and bias pins, each through its source resistance
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vbp vbp_source 0 {vbias}
rbp vbp_source vbp 20
cbp vbp 0 20p
vbn vbn_source 0 {-vbias}
rbn vbn_source vbn 20
cbn vbn 0 20p
vref vref_source 0 {vdd - vref_drop}
rref vref_source vref 1k

* swing code
vcode2 code2_source 0 {floor(code/4)*vdd}
vcode1 code1_source 0 {(floor(code/2) - 2*floor(code/4))*vdd}
vcode0 code0_source 0 {(code - 2*floor(code/2))*vdd}
rcode2 code2_source CODE2 100
rcode1 code1_source CODE1 100
rcode0 code0_source CODE0 100

xmacro vdd 0 vbp vbn vref CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ CODE2 CODE1 CODE0 FULL ASSIST polarbias_sram

* output loads
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

* no .ic: forcing the cells or the wake counter keeps the operating point
* from converging, so the stimulus starts with its preset pass instead
.option klu bypass=1 trtol=2

* the stimulus must be the 23-cycle calibrated sequence that the windows below assume
.csparam cycles = {stimulus_cycles}

.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.xcolumn0.gwbl_near) v(xmacro.xcolumn0.gwblb_near) v(xmacro.xcolumn0.grbl_near)
+ v(vdd_source) v(vbp_source) v(vbn_source) v(vref_source) vdd#branch vbp#branch vbn#branch vref#branch
+ v(code2_source) v(code1_source) v(code0_source) vcode2#branch vcode1#branch vcode0#branch
+ v(clk_source) v(ce_source) v(we_source) v(full_source) v(assist_source)
+ vclk#branch vce#branch vwe#branch vfull#branch vassist#branch
+ v(a0_source) v(a1_source) v(a2_source) v(a3_source) va0#branch va1#branch va2#branch va3#branch
+ v(d0_source) v(d1_source) v(d2_source) v(d3_source) v(d4_source) v(d5_source) v(d6_source) v(d7_source)
+ v(d8_source) v(d9_source) v(d10_source) v(d11_source) v(d12_source) v(d13_source) v(d14_source) v(d15_source)
+ vd0#branch vd1#branch vd2#branch vd3#branch vd4#branch vd5#branch vd6#branch vd7#branch
+ vd8#branch vd9#branch vd10#branch vd11#branch vd12#branch vd13#branch vd14#branch vd15#branch

.control
if cycles ne 23
  echo "calibrated_macro: the stimulus has $&cycles cycles, not 23"
  quit 1
end
tran 2n 581n
rusage all
let last = length(time) - 1
if time[last] lt 580e-9
  echo "calibrated_macro: transient stopped at $&time[last] s"
  quit 1
end
let supply = v(vdd_source)[0]
echo "supply_v = $&supply"

* energy of cycles 17 to 22 by source, from the rising edge of cycle 17 to 580 ns, in J
* The inputs of cycle 17 change before the window, and those of cycle 16 not
* in it, but the pins draw less than 0.2% of the power.
let p_vdd = -v(vdd_source) * i(vdd)
let p_bias = -v(vbp_source) * i(vbp) - v(vbn_source) * i(vbn)
let p_vref = -v(vref_source) * i(vref)
let p_code = -v(code2_source) * i(vcode2) - v(code1_source) * i(vcode1) - v(code0_source) * i(vcode0)
let p_control_pins = -v(clk_source) * i(vclk) - v(ce_source) * i(vce) - v(we_source) * i(vwe)
+ - v(full_source) * i(vfull) - v(assist_source) * i(vassist)
let p_address = -v(a0_source) * i(va0) - v(a1_source) * i(va1) - v(a2_source) * i(va2) - v(a3_source) * i(va3)
let p_data = -v(d0_source) * i(vd0) - v(d1_source) * i(vd1) - v(d2_source) * i(vd2) - v(d3_source) * i(vd3)
+ - v(d4_source) * i(vd4) - v(d5_source) * i(vd5) - v(d6_source) * i(vd6) - v(d7_source) * i(vd7)
+ - v(d8_source) * i(vd8) - v(d9_source) * i(vd9) - v(d10_source) * i(vd10) - v(d11_source) * i(vd11)
+ - v(d12_source) * i(vd12) - v(d13_source) * i(vd13) - v(d14_source) * i(vd14) - v(d15_source) * i(vd15)
let p_pins = p_code + p_control_pins + p_address + p_data
let e_vdd = -1
let e_bias = -1
let e_vref = -1
let e_pins = -1
meas tran e_vdd integ p_vdd from=430n to=580n
meas tran e_bias integ p_bias from=430n to=580n
meas tran e_vref integ p_vref from=430n to=580n
meas tran e_pins integ p_pins from=430n to=580n
echo "energy_vdd_j = $&e_vdd"
echo "energy_bias_j = $&e_bias"
echo "energy_vref_j = $&e_vref"
echo "energy_pins_j = $&e_pins"
echo "window_s = 150e-9"

* VDD energy of each cycle on its own, which includes the precharge after its
* falling edge
* The unit goes in through a variable, because echo takes any letter after $&cycle
* as part of its name.
set suffix = _j
let cycle = 17
while cycle < 23
  let start = (5 + 25 * cycle) * 1e-9
  let stop = start + 25e-9
  let e_cycle = -1
  meas tran e_cycle integ p_vdd from=$&start to=$&stop
  echo "energy_cycle_$&cycle$suffix = $&e_cycle"
  let cycle = cycle + 1
end

* highest level of column 0's global lines in cycles 17 to 22
let line_peak = -1
let line_bar_peak = -1
meas tran line_peak max v(xmacro.xcolumn0.gwbl_near) from=430n to=580n
meas tran line_bar_peak max v(xmacro.xcolumn0.gwblb_near) from=430n to=580n
echo "line_peak_v = $&line_peak"
echo "line_bar_peak_v = $&line_bar_peak"

* lowest level of column 0's global read line, which 0-reads discharge
let grbl_low = -1
meas tran grbl_low min v(xmacro.xcolumn0.grbl_near) from=430n to=580n
echo "grbl_low_v = $&grbl_low"

* Q as a word, bit b from Q[b], 20 ns after the rising edge of cycles 17 to 22
linearize v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let half = v(vdd)[length(v(vdd)) - 1] / 2
let cycle = 17
while cycle < 23
  let sample = (5 + 25 * cycle + 20) * 1e-9
  let word = 0
  let weight = 1
  let column = 0
  while column < 16
    * a Q that was not simulated leaves the -1 in place
    let level = -1
    let level = v(q$&column)[floor(sample / 2e-9 + 0.5)]
    if level lt -0.5
      echo "calibrated_macro: Q$&column missing in cycle $&cycle"
      quit 1
    end
    if level gt half
      let word = word + weight
    end
    let weight = weight * 2
    let column = column + 1
  end
  echo "word_$&cycle = $&word"
  let cycle = cycle + 1
end
quit 0
.endc
.end
