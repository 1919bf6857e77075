polarbias-sram lrbl: LRBL of a 1-read against WL_RD

.include spice/slice.spice
.include spice/row_decoder.spice
.include spice/control.spice

* supply and pins
vdd vdd 0 {vdd}
vref vref_source 0 {vdd - vref_drop}
rref vref_source vref 1k
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
rclk clk_source clk 100
vce ce_source 0 {vdd}
rce ce_source ce 100
vwe we 0 0
vfull full 0 0
vassist assist 0 {vdd}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0

xcontrol clk ce we full assist a0 a1 a2 a3 aq0 aq1 aq2 aq3 wen ren drven fullq biasen rz
+ wlwr wlrd pchl rden pchgb sae vdd 0 control
xdecoder aq0 aq1 aq2 aq3 wen ren wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 row_decoder
cwwl0 wwl0 0 25f
crwl0 rwl0 0 25f
cwwl1 wwl1 0 25f
crwl1 rwl1 0 25f
cwwl2 wwl2 0 25f
crwl2 rwl2 0 25f
cwwl3 wwl3 0 25f
crwl3 rwl3 0 25f
cwwl4 wwl4 0 25f
crwl4 rwl4 0 25f
cwwl5 wwl5 0 25f
crwl5 rwl5 0 25f
cwwl6 wwl6 0 25f
crwl6 rwl6 0 25f
cwwl7 wwl7 0 25f
crwl7 rwl7 0 25f
cwwl8 wwl8 0 25f
crwl8 rwl8 0 25f
cwwl9 wwl9 0 25f
crwl9 rwl9 0 25f
cwwl10 wwl10 0 25f
crwl10 rwl10 0 25f
cwwl11 wwl11 0 25f
crwl11 rwl11 0 25f
cwwl12 wwl12 0 25f
crwl12 rwl12 0 25f
cwwl13 wwl13 0 25f
crwl13 rwl13 0 25f
cwwl14 wwl14 0 25f
crwl14 rwl14 0 25f
cwwl15 wwl15 0 25f
crwl15 rwl15 0 25f

* one local block with its GRBL load and sense amplifier, rails at VSS
xslice 0 0 grbl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wlwr wlrd pchl rden 0 0 vdd 0 slice
cgrbln grbl_near 0 165f
rgrbl grbl_near grbl 1.5k
cgrblf grbl 0 165f
xsense grbl_near vref sae pchgb q vdd 0 sense_amp
cq q 0 5f

.ic v(xslice.xcell0.q)={vdd} v(xslice.xcell0.qb)=0

.control
tran 0.1n 30n
let half = v(vdd)[0] / 2

* LRBL must pass below 0.35 V, where the 3 um LVT buffer sinks about 2 uA and
* takes under 10 mV from GRBL in 1.5 ns, before WL_RD rises
meas tran t_rwl when v(rwl0)=$&half rise=1
meas tran t_lrbl when v(xslice.lrbl)=0.35 fall=1 from=t_rwl
meas tran t_wlrd when v(wlrd)=$&half rise=1
let slack = (t_wlrd - t_lrbl) * 1e9
let fall = (t_lrbl - t_rwl) * 1e9
echo "lrbl_fall_ns = $&fall"
echo "slack_ns = $&slack"
.endc
.end
