polarbias-sram LRBL of a 1-read against the control's own WL_RD

.include spice/slice.spice
.include spice/row_decoder.spice
.include spice/control.spice
.include benches/other_columns.spice

* The read stack of a cell holding 1 discharges LRBL, and the control raises
* WL_RD after its own delay. LRBL must by then be below 300 mV, under the LVT
* buffer's threshold at every corner, or the buffer takes charge from GRBL on
* a 1-read. Under Monte Carlo the cell, the decoder and the control all vary.

vdd vdd 0 {vdd}

* one read of row 0 at the rising edge at 1 ns
vclk clk_source 0 pwl(0 0 1n 0 1.1n {vdd})
rclk clk_source clk 100
vce ce 0 {vdd}
vwe we 0 0
vfull full 0 0
vassist assist 0 {vdd}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0

xcontrol clk ce we full assist a0 a1 a2 a3 aq0 aq1 aq2 aq3 wen ren drven fullq biasen rz
+ wlwr wlrd pchl rden pchgb sae ceq vdd 0 control
xdecoder aq0 aq1 aq2 aq3 wen ren wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 row_decoder

* GRBL held at its precharge, the write side at rest
xslice 0 0 vdd wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wlwr wlrd pchl rden 0 0 vdd 0 slice

* the other 15 columns on the control's lines and the word lines
xothers wlwr drven fullq rz biasen pchl rden wlrd pchgb sae
+ wwl0 rwl0 wwl1 rwl1 wwl2 rwl2 wwl3 rwl3 wwl4 rwl4 wwl5 rwl5 wwl6 rwl6 wwl7 rwl7
+ wwl8 rwl8 wwl9 rwl9 wwl10 rwl10 wwl11 rwl11 wwl12 rwl12 wwl13 rwl13 wwl14 rwl14 wwl15 rwl15 other_columns

* cell 0 holds 1; the other 15 hold 0, so no leakage through their read stacks
* helps LRBL down
.ic v(xslice.xcell0.q)={vdd} v(xslice.xcell0.qb)=0
+ v(xslice.xcell1.q)=0 v(xslice.xcell1.qb)={vdd}
+ v(xslice.xcell2.q)=0 v(xslice.xcell2.qb)={vdd}
+ v(xslice.xcell3.q)=0 v(xslice.xcell3.qb)={vdd}
+ v(xslice.xcell4.q)=0 v(xslice.xcell4.qb)={vdd}
+ v(xslice.xcell5.q)=0 v(xslice.xcell5.qb)={vdd}
+ v(xslice.xcell6.q)=0 v(xslice.xcell6.qb)={vdd}
+ v(xslice.xcell7.q)=0 v(xslice.xcell7.qb)={vdd}
+ v(xslice.xcell8.q)=0 v(xslice.xcell8.qb)={vdd}
+ v(xslice.xcell9.q)=0 v(xslice.xcell9.qb)={vdd}
+ v(xslice.xcell10.q)=0 v(xslice.xcell10.qb)={vdd}
+ v(xslice.xcell11.q)=0 v(xslice.xcell11.qb)={vdd}
+ v(xslice.xcell12.q)=0 v(xslice.xcell12.qb)={vdd}
+ v(xslice.xcell13.q)=0 v(xslice.xcell13.qb)={vdd}
+ v(xslice.xcell14.q)=0 v(xslice.xcell14.qb)={vdd}
+ v(xslice.xcell15.q)=0 v(xslice.xcell15.qb)={vdd}

* start both toggle flops at 0, because an operating point that left one
* half way let its delay line ripple through the first read (one sample in 20
* at ff, 105 C raised WL_RD before RWL), and one that left the write toggle
* apart from its latch held WEN high, so that row 0 was written as it was read
.ic v(xcontrol.xread_toggle.a_1059_315#)={vdd} v(xcontrol.xread_toggle.a_891_413#)=0
+ v(xcontrol.xwrite_toggle.a_1059_315#)={vdd} v(xcontrol.xwrite_toggle.a_891_413#)=0

* trtol=2 as in the macro bench
.option trtol=2

.control
save v(rwl0) v(wlrd) v(xslice.lrbl) v(vdd)
tran 50p 7n
rusage all
let half = v(vdd)[0] / 2
meas tran t_rwl when v(rwl0)=$&half rise=1
meas tran lrbl_precharge_v find v(xslice.lrbl) at=t_rwl
meas tran t_low when v(xslice.lrbl)=0.3 fall=1 from=t_rwl
meas tran t_wlrd when v(wlrd)=$&half rise=1
let t_lrbl = (t_low - t_rwl) * 1e9
let t_rwl_wlrd = (t_wlrd - t_rwl) * 1e9
let slack = (t_wlrd - t_low) * 1e9
echo "t_lrbl_ns = $&t_lrbl"
echo "t_rwl_wlrd_ns = $&t_rwl_wlrd"
echo "lrbl_slack_ns = $&slack"
.endc
.end
