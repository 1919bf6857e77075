swing reference droop, back-to-back writes at the receiver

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
.param code=7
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
vfull full_source 0 0
rfull full_source full 100

* write 1, then 7 writes that flip the data, one a cycle
vd d_source 0 pulse({vdd} 0 20n 0.1n 0.1n 24.9n 50n)
rd d_source d 100

xpath clk ce we full assist a0 a1 a2 a3 d code2 code1 code0 vbp vbn
+ vdd_driver vdd_array vdd_bias vdd_control vdd_reference write_path

* start with the cell at 0, awake, both toggle flops at 0 and every line at VSS
.ic v(xpath.xslice.xcell0.q)=0 v(xpath.xslice.xcell0.qb)={vdd}
+ v(xpath.xslice.lwbl)=0 v(xpath.xslice.lwblb)={vdd}
.ic v(xpath.xcontrol.xce.a_1059_315#)=0 v(xpath.xcontrol.xce.a_891_413#)={vdd}
+ v(xpath.xcontrol.xdone.a_1059_315#)=0 v(xpath.xcontrol.xdone.a_891_413#)={vdd}
.ic v(xpath.xcontrol.xwrite_toggle.a_1059_315#)={vdd} v(xpath.xcontrol.xwrite_toggle.a_891_413#)=0
+ v(xpath.xcontrol.xread_toggle.a_1059_315#)={vdd} v(xpath.xcontrol.xread_toggle.a_891_413#)=0
.ic
+ v(xpath.gwbl0)=0 v(xpath.gwblb0)=0 v(xpath.xline0.gwbl_near)=0 v(xpath.xline0.gwblb_near)=0
+ v(xpath.gwbl1)=0 v(xpath.gwblb1)=0 v(xpath.xline1.gwbl_near)=0 v(xpath.xline1.gwblb_near)=0
+ v(xpath.gwbl2)=0 v(xpath.gwblb2)=0 v(xpath.xline2.gwbl_near)=0 v(xpath.xline2.gwblb_near)=0
+ v(xpath.gwbl3)=0 v(xpath.gwblb3)=0 v(xpath.xline3.gwbl_near)=0 v(xpath.xline3.gwblb_near)=0
+ v(xpath.gwbl4)=0 v(xpath.gwblb4)=0 v(xpath.xline4.gwbl_near)=0 v(xpath.xline4.gwblb_near)=0
+ v(xpath.gwbl5)=0 v(xpath.gwblb5)=0 v(xpath.xline5.gwbl_near)=0 v(xpath.xline5.gwblb_near)=0
+ v(xpath.gwbl6)=0 v(xpath.gwblb6)=0 v(xpath.xline6.gwbl_near)=0 v(xpath.xline6.gwblb_near)=0
+ v(xpath.gwbl7)=0 v(xpath.gwblb7)=0 v(xpath.xline7.gwbl_near)=0 v(xpath.xline7.gwblb_near)=0
+ v(xpath.gwbl8)=0 v(xpath.gwblb8)=0 v(xpath.xline8.gwbl_near)=0 v(xpath.xline8.gwblb_near)=0
+ v(xpath.gwbl9)=0 v(xpath.gwblb9)=0 v(xpath.xline9.gwbl_near)=0 v(xpath.xline9.gwblb_near)=0
+ v(xpath.gwbl10)=0 v(xpath.gwblb10)=0 v(xpath.xline10.gwbl_near)=0 v(xpath.xline10.gwblb_near)=0
+ v(xpath.gwbl11)=0 v(xpath.gwblb11)=0 v(xpath.xline11.gwbl_near)=0 v(xpath.xline11.gwblb_near)=0
+ v(xpath.gwbl12)=0 v(xpath.gwblb12)=0 v(xpath.xline12.gwbl_near)=0 v(xpath.xline12.gwblb_near)=0
+ v(xpath.gwbl13)=0 v(xpath.gwblb13)=0 v(xpath.xline13.gwbl_near)=0 v(xpath.xline13.gwblb_near)=0
+ v(xpath.gwbl14)=0 v(xpath.gwblb14)=0 v(xpath.xline14.gwbl_near)=0 v(xpath.xline14.gwblb_near)=0
+ v(xpath.gwbl15)=0 v(xpath.gwblb15)=0 v(xpath.xline15.gwbl_near)=0 v(xpath.xline15.gwblb_near)=0

* trtol=2 as in the macro bench
.option trtol=2 klu

.control
save xpath.drven xpath.wlwr xpath.gwbl0 xpath.gwblb0 vdd
tran 0.1n 192n
let half = v(vdd)[0] / 2
let first = 0
let droop = 0
let k = 1
while k <= 8

  * far end of the line driven high, at the WL_WR 50% point of write k
  let t_sample = -1
  let level = -1
  meas tran t_sample when v(xpath.wlwr)=$&half rise=$&k
  if t_sample < 0
    echo "swing_droop: WL_WR of write $&k is missing"
    quit 1
  end
  if k % 2 = 1
    meas tran level find v(xpath.gwbl0) at=t_sample
  else
    meas tran level find v(xpath.gwblb0) at=t_sample
  end
  if level < 0
    echo "swing_droop: the line level of write $&k is missing"
    quit 1
  end
  let swing = 1000 * level
  echo "swing_{$&k}_mv = $&swing"
  if k = 1
    let first = swing
  end
  let change = abs(swing - first)
  if change > droop
    let droop = change
  end
  let k = k + 1
end
echo "droop_mv = $&droop"
rusage all
.endc
.end
