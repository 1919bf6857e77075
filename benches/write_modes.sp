polarbias-sram write_modes: ASSIST low, full swing then low swing, full-swing energy

.include spice/slice.spice
.include spice/row_decoder.spice
.include spice/control.spice
.include benches/write_path.spice

* separate supplies, so that the write energy can be split
vdd vdd 0 {vdd}
vdd_driver vdd_driver 0 {vdd}
vdd_array vdd_array 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_control vdd_control 0 {vdd}
vdd_reference vdd_reference 0 {vdd}
vbp vbp_source 0 {vbias}
rbp vbp_source vbp 20
cbp vbp 0 20p
vbn vbn_source 0 {-vbias}
rbn vbn_source vbn 20
cbn vbn 0 20p

* pins
.param code=5 sequence=0
vcode2 code2_source 0 {floor(code/4)*vdd}
vcode1 code1_source 0 {(floor(code/2) - 2*floor(code/4))*vdd}
vcode0 code0_source 0 {(code - 2*floor(code/2))*vdd}
rcode2 code2_source code2 100
rcode1 code1_source code1 100
rcode0 code0_source code0 100
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
rclk clk_source clk 100
vce ce_source 0 {vdd}
rce ce_source ce 100
vwe we_source 0 {vdd}
rwe we_source we 100
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0

* every sequence starts with a write of 0 at full swing, whose return leaves
* every global line at VSS (an .ic on the lines sends the operating point into
* gmin stepping)
* sequence 0, code 5: write 1, write 0, write 1 with ASSIST low, write 1 again
* sequence 1, code 0: write 1 at full swing, then write 1 at low swing
* sequence 2: write 1 and write 0 at full swing, for the energy reference
* D returns to 1 at 70 ns in sequence 2 as well, so that both energies see the same input
vd d_source 0 pwl(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n {(sequence == 1 ? 1 : 0)*vdd} 70n {(sequence == 1 ? 1 : 0)*vdd} 70.1n {vdd})
rd d_source d 100
vassist assist_source 0 pwl(0 {vdd} 70n {vdd} 70.1n {(sequence == 0 ? 0 : 1)*vdd} 95n {(sequence == 0 ? 0 : 1)*vdd} 95.1n {vdd})
rassist assist_source assist 100
vfull full_source 0 pwl(0 {vdd} 20n {vdd} 20.1n {(sequence >= 1 ? 1 : 0)*vdd} 45n {(sequence >= 1 ? 1 : 0)*vdd} 45.1n {(sequence == 2 ? 1 : 0)*vdd})
rfull full_source full 100

* the write path under test
xpath clk ce we full assist a0 a1 a2 a3 d code2 code1 code0 vbp vbn
+ vdd_driver vdd_array vdd_bias vdd_control vdd_reference write_path

.ic v(xpath.xslice.xcell0.q)=0 v(xpath.xslice.xcell0.qb)={vdd}
+ v(xpath.xslice.lwbl)=0 v(xpath.xslice.lwblb)={vdd}


* start awake, as after a long run with CE high: the wake window has its own bench
.ic v(xpath.xcontrol.xce.a_1059_315#)=0 v(xpath.xcontrol.xce.a_891_413#)={vdd}
+ v(xpath.xcontrol.xdone.a_1059_315#)=0 v(xpath.xcontrol.xdone.a_891_413#)={vdd}

* trtol=2 as in the macro bench
.option trtol=2 klu

.control
* sequence 0 at code 5: low-swing writes, ASSIST low, low swing after full swing
tran 0.1n 131n
let last = length(time) - 1
if time[last] lt 130e-9
  echo "write_modes: sequence 0 stopped at $&time[last] s"
  quit 1
end
let half = v(vdd)[0] / 2

* energy of the two low-swing writes per bit, every supply
* the drivers, control and reference serve 16 bits, the slice and its rails one
let p_low_shared = -v(vdd_driver) * i(vdd_driver) - v(vdd_control) * i(vdd_control) - v(vdd_reference) * i(vdd_reference)
let p_low_column = -v(vdd_array) * i(vdd_array) - v(vdd_bias) * i(vdd_bias) - v(vbp_source) * i(vbp) - v(vbn_source) * i(vbn)
meas tran e_low_shared integ p_low_shared from=30n to=80n
meas tran e_low_column integ p_low_column from=30n to=80n
let e_low_fj = (e_low_shared / 32 + e_low_column / 2) * 1e15
set energy_low = "$&e_low_fj"
echo "energy_low_fj = $&e_low_fj"

* The write at 80 ns sets a cell that holds 0, at full swing because ASSIST
* is low. The 0 from the write at 30 ns is checked as well, so that a cell
* that already holds 1 cannot pass.
let wlwr_assist_off = -1
let swing_assist_off = -1
let q_before_assist_off = -1
let q_assist_off = -1
meas tran wlwr_assist_off when v(xpath.wlwr)=$&half rise=4
meas tran swing_assist_off find v(xpath.gwbl0) at=wlwr_assist_off
meas tran q_before_assist_off find v(xpath.xslice.xcell0.q) at=79n
meas tran q_assist_off find v(xpath.xslice.xcell0.q) at=104n
if wlwr_assist_off lt 0
  echo "write_modes: no WL_WR pulse in the ASSIST-low write"
  quit 1
end
let held_zero = q_before_assist_off lt half
let took_one = q_assist_off gt half
let assist_off_written = held_zero and took_one
if held_zero eq 0
  echo "write_modes: the cell does not hold 0 before the ASSIST-low write"
end
echo "assist_off_swing_v = $&swing_assist_off"
echo "assist_off_written = $&assist_off_written"

* the next write of 1, at low swing, starts from VSS
let drven_after_full = -1
let wlwr_after_full = -1
let start_after_full = -1
let line_after_full = -1
meas tran drven_after_full when v(xpath.drven)=$&half rise=5
meas tran start_after_full find v(xpath.gwbl0) at=drven_after_full
meas tran wlwr_after_full when v(xpath.wlwr)=$&half rise=5
meas tran line_after_full find v(xpath.gwbl0) at=wlwr_after_full
if drven_after_full lt 0
  echo "write_modes: no DRVEN pulse in the write after ASSIST low"
  quit 1
end
if wlwr_after_full lt 0
  echo "write_modes: no WL_WR pulse in the write after ASSIST low"
  quit 1
end
let start_after_full_mv = start_after_full * 1000
let line_after_full_mv = line_after_full * 1000
echo "start_after_full_mv = $&start_after_full_mv"
echo "line_after_full_mv = $&line_after_full_mv"

* sequence 2: full-swing writes for the energy reference
alterparam sequence = 2
reset
tran 0.1n 81n
let last = length(time) - 1
if time[last] lt 80e-9
  echo "write_modes: sequence 2 stopped at $&time[last] s"
  quit 1
end
let p_full_shared = -v(vdd_driver) * i(vdd_driver) - v(vdd_control) * i(vdd_control) - v(vdd_reference) * i(vdd_reference)
let p_full_column = -v(vdd_array) * i(vdd_array) - v(vdd_bias) * i(vdd_bias) - v(vbp_source) * i(vbp) - v(vbn_source) * i(vbn)
meas tran e_full_shared integ p_full_shared from=30n to=80n
meas tran e_full_column integ p_full_column from=30n to=80n
let e_full_fj = (e_full_shared / 32 + e_full_column / 2) * 1e15
echo "energy_full_fj = $&e_full_fj"

* compare the drivers' share with C x VDD^2 of one lumped 330 fF line
* Each full-swing write charges one line of its pair from VSS to VDD, so the
* drivers' energy per bit cannot be less than that.
let p_full_driver = -v(vdd_driver) * i(vdd_driver)
meas tran e_full_driver integ p_full_driver from=30n to=80n
let e_full_global_fj = e_full_driver / 32 * 1e15
let line_cv2_fj = 330e-15 * v(vdd)[0] * v(vdd)[0] * 1e15
let line_excess_fj = e_full_global_fj - line_cv2_fj
echo "energy_full_global_fj = $&e_full_global_fj"
echo "line_cv2_fj = $&line_cv2_fj"
echo "full_line_energy_excess_fj = $&line_excess_fj"
let ratio = $energy_low / e_full_fj * 100
echo "write_ratio_code5_pct = $&ratio"

* sequence 1 at code 0: a full-swing write, then a low-swing write of the same data
alterparam sequence = 1
alterparam code = 0
reset
tran 0.1n 81n
let last = length(time) - 1
if time[last] lt 80e-9
  echo "write_modes: sequence 1 stopped at $&time[last] s"
  quit 1
end
let half = v(vdd)[0] / 2
let drven_low = -1
let wlwr_low = -1
let start_low = -1
let line_low = -1
meas tran drven_low when v(xpath.drven)=$&half rise=3
meas tran start_low find v(xpath.gwbl0) at=drven_low
meas tran wlwr_low when v(xpath.wlwr)=$&half rise=3
meas tran line_low find v(xpath.gwbl0) at=wlwr_low
if drven_low lt 0
  echo "write_modes: no DRVEN pulse in the low-swing write at code 0"
  quit 1
end
if wlwr_low lt 0
  echo "write_modes: no WL_WR pulse in the low-swing write at code 0"
  quit 1
end
let full_then_low_start_mv = start_low * 1000
let full_then_low_line_mv = line_low * 1000
echo "full_then_low_start_mv = $&full_then_low_start_mv"
echo "full_then_low_line_mv = $&full_then_low_line_mv"
rusage all
quit 0
.endc
.end
