polarbias-sram CE glitch: CE low between two edges, then a low-swing write

.include spice/slice.spice
.include spice/row_decoder.spice
.include spice/control.spice
.include benches/write_path.spice

* supplies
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
vce ce_source 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd})
rce ce_source ce 100
vwe we_source 0 {vdd}
rwe we_source we 100
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0

* write 0 at full swing, drop CE for 10 ns, then write 1 at the code
* CE is high at the edges of 5 and 30 ns, so the control sees no standby and
* opens no wake window.
vd d_source 0 pwl(0 0 20n 0 20.1n {vdd})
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
save v(vdd) v(xpath.vg) v(xpath.wlwr) v(xpath.gwbl0) v(xpath.xslice.xcell0.q)
tran 0.1n 56n
let last = length(time) - 1
if time[last] lt 55e-9
  echo "ce_glitch: transient stopped at $&time[last] s"
  quit 1
end
let half = v(vdd)[0] / 2

* VG and the line through the glitch and the write
* A failed measure keeps its old value, so each starts at -1.
let vg_before = -1
let vg_lowest = -1
let wlwr_write = -1
let line_write = -1
let q_before = -1
let q_after = -1
meas tran vg_before find v(xpath.vg) at=14n
meas tran vg_lowest min v(xpath.vg) from=15n to=40n
meas tran wlwr_write when v(xpath.wlwr)=$&half rise=2
meas tran line_write find v(xpath.gwbl0) at=wlwr_write
meas tran q_before find v(xpath.xslice.xcell0.q) at=29n
meas tran q_after find v(xpath.xslice.xcell0.q) at=54n
if vg_before lt 0 or vg_lowest lt -0.5 or wlwr_write lt 0 or q_before lt -0.5 or q_after lt -0.5
  echo "ce_glitch: a measure is missing"
  quit 1
end
let vg_drop_mv = (vg_before - vg_lowest) * 1000
let line_mv = line_write * 1000
let written = (q_before lt half) and (q_after gt half)
echo "ce_glitch_vg_drop_mv = $&vg_drop_mv"
echo "ce_glitch_line_mv = $&line_mv"
echo "ce_glitch_written = $&written"
rusage all
quit 0
.endc
.end
