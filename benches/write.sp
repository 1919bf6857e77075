polarbias-sram write: one slice, 16 drivers with their global loads, code 5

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
.param code=5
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

* write 0 at full swing, then write 1 and write 0 at the code
* The full-swing write leaves every global line at VSS through its return, so
* the low-swing writes start from the lines' level in use. An .ic on the lines
* sends the operating point into gmin stepping.
vd d_source 0 pwl(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0)
rd d_source d 100
vassist assist_source 0 {vdd}
rassist assist_source assist 100
vfull full_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rfull full_source full 100

* the write path under test
xpath clk ce we full assist a0 a1 a2 a3 d code2 code1 code0 vbp vbn
+ vdd_driver vdd_array vdd_bias vdd_control vdd_reference write_path

.ic v(xpath.xslice.xcell0.q)=0 v(xpath.xslice.xcell0.qb)={vdd}
+ v(xpath.xslice.lwbl)=0 v(xpath.xslice.lwblb)={vdd}


* start awake, as after a long run with CE high: the wake window has its own bench
.ic v(xpath.xcontrol.xce.a_1059_315#)=0 v(xpath.xcontrol.xce.a_891_413#)={vdd}
+ v(xpath.xcontrol.xdone.a_1059_315#)=0 v(xpath.xcontrol.xdone.a_891_413#)={vdd}

* start both toggle flops at 0, because an operating point that left one half
* way let its delay line fire a pulse before the first clock edge (tt, 105 C)
.ic v(xpath.xcontrol.xwrite_toggle.a_1059_315#)={vdd} v(xpath.xcontrol.xwrite_toggle.a_891_413#)=0
+ v(xpath.xcontrol.xread_toggle.a_1059_315#)={vdd} v(xpath.xcontrol.xread_toggle.a_891_413#)=0

* trtol=2 as in the macro bench
.option trtol=2 klu

.control
tran 0.1n 81n
let half = v(vdd)[0] / 2

* write time, WL_WR at 50% to the storage nodes crossing, both directions
* A failed measure keeps its old value, so each starts at -1 and a run in which
* any is missing prints no write time.
let wlwr_one = -1
let flip_one = -1
let wlwr_zero = -1
let flip_zero = -1
meas tran wlwr_one when v(xpath.wlwr)=$&half rise=2
meas tran flip_one when v(xpath.xslice.xcell0.q)=v(xpath.xslice.xcell0.qb) cross=1
meas tran wlwr_zero when v(xpath.wlwr)=$&half rise=3
meas tran flip_zero when v(xpath.xslice.xcell0.q)=v(xpath.xslice.xcell0.qb) cross=2
if wlwr_one lt 0 or flip_one lt 0 or wlwr_zero lt 0 or flip_zero lt 0
  echo "write: a WL_WR edge or a cell flip is missing"
  quit 1
end
let t_one = (flip_one - wlwr_one) * 1e9
let t_zero = (flip_zero - wlwr_zero) * 1e9
let t_write = t_one
if t_zero gt t_one
  let t_write = t_zero
end
echo "t_write_one_ns = $&t_one"
echo "t_write_zero_ns = $&t_zero"
echo "t_write_ns = $&t_write"

* energy of the two writes per bit, split by supply
let p_driver = -v(vdd_driver) * i(vdd_driver)
let p_array = -v(vdd_array) * i(vdd_array)
let p_bias = -v(vdd_bias) * i(vdd_bias) - v(vbp_source) * i(vbp) - v(vbn_source) * i(vbn)
let p_control = -v(vdd_control) * i(vdd_control)
let p_reference = -v(vdd_reference) * i(vdd_reference)
meas tran e_driver integ p_driver from=30n to=80n
meas tran e_array integ p_array from=30n to=80n
meas tran e_bias integ p_bias from=30n to=80n
meas tran e_control integ p_control from=30n to=80n
meas tran e_reference integ p_reference from=30n to=80n
let e_global_fj = e_driver / 32 * 1e15
let e_local_fj = e_array / 2 * 1e15
let e_rails_fj = e_bias / 2 * 1e15
let e_control_fj = e_control / 32 * 1e15
let e_reference_fj = e_reference / 32 * 1e15
let e_write_fj = e_global_fj + e_local_fj + e_rails_fj + e_control_fj + e_reference_fj
echo "energy_global_fj = $&e_global_fj"
echo "energy_local_fj = $&e_local_fj"
echo "energy_rails_fj = $&e_rails_fj"
echo "energy_control_fj = $&e_control_fj"
echo "energy_reference_fj = $&e_reference_fj"
echo "energy_write_fj = $&e_write_fj"
rusage all

.endc
.end
