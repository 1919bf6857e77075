polarbias-sram calibrated write: one code trial on the write path

* scripts/calibrated.py puts the code and the swing of the last two writes in
* front of this deck: .param code=N low_full=0 for a trial at the code, and
* low_full=1 for the full-swing energy reference.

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
vassist assist_source 0 {vdd}
rassist assist_source assist 100

* write 0 at full swing, then 1 and 0 again at the code, as the calibration does
* The full-swing write leaves every global line at VSS through its return. An
* .ic on the lines sends the operating point into gmin stepping.
vd d_source 0 pwl(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0)
rd d_source d 100
vfull full_source 0 pwl(0 {vdd} 20n {vdd} 20.1n {low_full*vdd})
rfull full_source full 100

* the write path under test
xpath clk ce we full assist a0 a1 a2 a3 d code2 code1 code0 vbp vbn
+ vdd_driver vdd_array vdd_bias vdd_control vdd_reference write_path

* start the cell at 1, so that the full-swing write has to flip it
.ic v(xpath.xslice.xcell0.q)={vdd} v(xpath.xslice.xcell0.qb)=0
+ v(xpath.xslice.lwbl)={vdd} v(xpath.xslice.lwblb)=0

* start awake, as after a long run with CE high: the wake window has its own bench
.ic v(xpath.xcontrol.xce.a_1059_315#)=0 v(xpath.xcontrol.xce.a_891_413#)={vdd}
+ v(xpath.xcontrol.xdone.a_1059_315#)=0 v(xpath.xcontrol.xdone.a_891_413#)={vdd}

* start both toggle flops at 0, as in the write bench
.ic v(xpath.xcontrol.xwrite_toggle.a_1059_315#)={vdd} v(xpath.xcontrol.xwrite_toggle.a_891_413#)=0
+ v(xpath.xcontrol.xread_toggle.a_1059_315#)={vdd} v(xpath.xcontrol.xread_toggle.a_891_413#)=0

* KLU and bypass as in the macro bench, and a 1 ns print step. The energies stay
* within 0.1% of a run with the write bench's 0.1 ns step, which takes 1.5 times as long.
.option klu bypass=1 trtol=2

.save v(vdd) v(vdd_driver) v(vdd_array) v(vdd_bias) v(vdd_control) v(vdd_reference)
+ v(vbp_source) v(vbn_source) v(xpath.xslice.xcell0.q) v(xpath.xslice.xcell0.qb)
+ vdd_driver#branch vdd_array#branch vdd_bias#branch vdd_control#branch vdd_reference#branch
+ vbp#branch vbn#branch

.control
tran 1n 81n
let last = length(time) - 1
if time[last] lt 80e-9
  echo "calibrated_write: transient stopped at $&time[last] s"
  quit 1
end
let supply = v(vdd)[0]
echo "supply_v = $&supply"

* cell state before each next rising edge, as Q less QB
let cell = v(xpath.xslice.xcell0.q) - v(xpath.xslice.xcell0.qb)
let cell_full = -1e3
let cell_inverse = -1e3
let cell_first = -1e3
meas tran cell_full find cell at=29n
meas tran cell_inverse find cell at=54n
meas tran cell_first find cell at=79n
echo "cell_after_full_v = $&cell_full"
echo "cell_after_inverse_v = $&cell_inverse"
echo "cell_after_first_v = $&cell_first"

* energy of the last two writes by supply, in J
let p_driver = -v(vdd_driver) * i(vdd_driver)
let p_array = -v(vdd_array) * i(vdd_array)
let p_bias = -v(vdd_bias) * i(vdd_bias) - v(vbp_source) * i(vbp) - v(vbn_source) * i(vbn)
let p_control = -v(vdd_control) * i(vdd_control)
let p_reference = -v(vdd_reference) * i(vdd_reference)
let e_driver = -1
let e_array = -1
let e_bias = -1
let e_control = -1
let e_reference = -1
meas tran e_driver integ p_driver from=30n to=80n
meas tran e_array integ p_array from=30n to=80n
meas tran e_bias integ p_bias from=30n to=80n
meas tran e_control integ p_control from=30n to=80n
meas tran e_reference integ p_reference from=30n to=80n
echo "energy_driver_j = $&e_driver"
echo "energy_array_j = $&e_array"
echo "energy_bias_j = $&e_bias"
echo "energy_control_j = $&e_control"
echo "energy_reference_j = $&e_reference"
quit 0
.endc
.end
