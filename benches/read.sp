polarbias-sram read: one column with its control, decoder and 16 sense amplifiers

.include spice/slice.spice
.include spice/column.spice
.include spice/row_decoder.spice
.include spice/control.spice

* supply and pins
vdd vdd 0 {vdd}
vbp vbp 0 {vbias}
vbn vbn 0 {-vbias}
vref vref_source 0 {vdd - vref_drop}
rref vref_source vref 1k
vg vg 0 0
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
rclk clk_source clk 100
vce ce_source 0 {vdd}
rce ce_source ce 100
vwe we_source 0 0
rwe we_source we 100
vfull full_source 0 0
rfull full_source full 100
vassist assist_source 0 {vdd}
rassist assist_source assist 100
* row 1 holds 1 and is read in cycle 0, row 0 holds 0 and is read in cycle 1, so
* the 0-read finds LRBL as the 1-read left it; inputs change with the falling clock
va0 a0_source 0 pwl(0 {vdd} 17.5n {vdd} 17.6n 0)
ra0 a0_source a0 100
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
vd d_source 0 0
rd d_source d 100

xcontrol clk ce we full assist a0 a1 a2 a3 aq0 aq1 aq2 aq3 wen ren drven fullq biasen rz
+ wlwr wlrd pchl rden pchgb sae ceq vdd 0 control
xdecoder aq0 aq1 aq2 aq3 wen ren wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 row_decoder
xcolumn clk d q0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wlwr wlrd pchl rden sae pchgb drven fullq biasen rz vg vbp vbn vref vdd 0 column
cq0 q0 0 5f

* word-line load of the 15 other columns and the row wire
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

* the other 15 columns: sense amplifiers on the same VREF, read buffers that read the
* opposite value of column 0 (the worst kickback on VREF)
vother other_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rother other_source other_lrbl 100
xsense1 grbl1_near vref sae pchgb q1 vdd 0 sense_amp
cgrbl1n grbl1_near 0 165f
rgrbl1 grbl1_near grbl1 1.5k
cgrbl1f grbl1 0 165f
xpull1a grbl1 other_lrbl pull1 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull1b pull1 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq1 q1 0 5f
xsense2 grbl2_near vref sae pchgb q2 vdd 0 sense_amp
cgrbl2n grbl2_near 0 165f
rgrbl2 grbl2_near grbl2 1.5k
cgrbl2f grbl2 0 165f
xpull2a grbl2 other_lrbl pull2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull2b pull2 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq2 q2 0 5f
xsense3 grbl3_near vref sae pchgb q3 vdd 0 sense_amp
cgrbl3n grbl3_near 0 165f
rgrbl3 grbl3_near grbl3 1.5k
cgrbl3f grbl3 0 165f
xpull3a grbl3 other_lrbl pull3 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull3b pull3 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq3 q3 0 5f
xsense4 grbl4_near vref sae pchgb q4 vdd 0 sense_amp
cgrbl4n grbl4_near 0 165f
rgrbl4 grbl4_near grbl4 1.5k
cgrbl4f grbl4 0 165f
xpull4a grbl4 other_lrbl pull4 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull4b pull4 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq4 q4 0 5f
xsense5 grbl5_near vref sae pchgb q5 vdd 0 sense_amp
cgrbl5n grbl5_near 0 165f
rgrbl5 grbl5_near grbl5 1.5k
cgrbl5f grbl5 0 165f
xpull5a grbl5 other_lrbl pull5 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull5b pull5 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq5 q5 0 5f
xsense6 grbl6_near vref sae pchgb q6 vdd 0 sense_amp
cgrbl6n grbl6_near 0 165f
rgrbl6 grbl6_near grbl6 1.5k
cgrbl6f grbl6 0 165f
xpull6a grbl6 other_lrbl pull6 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull6b pull6 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq6 q6 0 5f
xsense7 grbl7_near vref sae pchgb q7 vdd 0 sense_amp
cgrbl7n grbl7_near 0 165f
rgrbl7 grbl7_near grbl7 1.5k
cgrbl7f grbl7 0 165f
xpull7a grbl7 other_lrbl pull7 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull7b pull7 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq7 q7 0 5f
xsense8 grbl8_near vref sae pchgb q8 vdd 0 sense_amp
cgrbl8n grbl8_near 0 165f
rgrbl8 grbl8_near grbl8 1.5k
cgrbl8f grbl8 0 165f
xpull8a grbl8 other_lrbl pull8 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull8b pull8 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq8 q8 0 5f
xsense9 grbl9_near vref sae pchgb q9 vdd 0 sense_amp
cgrbl9n grbl9_near 0 165f
rgrbl9 grbl9_near grbl9 1.5k
cgrbl9f grbl9 0 165f
xpull9a grbl9 other_lrbl pull9 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull9b pull9 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq9 q9 0 5f
xsense10 grbl10_near vref sae pchgb q10 vdd 0 sense_amp
cgrbl10n grbl10_near 0 165f
rgrbl10 grbl10_near grbl10 1.5k
cgrbl10f grbl10 0 165f
xpull10a grbl10 other_lrbl pull10 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull10b pull10 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq10 q10 0 5f
xsense11 grbl11_near vref sae pchgb q11 vdd 0 sense_amp
cgrbl11n grbl11_near 0 165f
rgrbl11 grbl11_near grbl11 1.5k
cgrbl11f grbl11 0 165f
xpull11a grbl11 other_lrbl pull11 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull11b pull11 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq11 q11 0 5f
xsense12 grbl12_near vref sae pchgb q12 vdd 0 sense_amp
cgrbl12n grbl12_near 0 165f
rgrbl12 grbl12_near grbl12 1.5k
cgrbl12f grbl12 0 165f
xpull12a grbl12 other_lrbl pull12 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull12b pull12 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq12 q12 0 5f
xsense13 grbl13_near vref sae pchgb q13 vdd 0 sense_amp
cgrbl13n grbl13_near 0 165f
rgrbl13 grbl13_near grbl13 1.5k
cgrbl13f grbl13 0 165f
xpull13a grbl13 other_lrbl pull13 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull13b pull13 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq13 q13 0 5f
xsense14 grbl14_near vref sae pchgb q14 vdd 0 sense_amp
cgrbl14n grbl14_near 0 165f
rgrbl14 grbl14_near grbl14 1.5k
cgrbl14f grbl14 0 165f
xpull14a grbl14 other_lrbl pull14 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull14b pull14 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq14 q14 0 5f
xsense15 grbl15_near vref sae pchgb q15 vdd 0 sense_amp
cgrbl15n grbl15_near 0 165f
rgrbl15 grbl15_near grbl15 1.5k
cgrbl15f grbl15 0 165f
xpull15a grbl15 other_lrbl pull15 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpull15b pull15 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
cq15 q15 0 5f

.ic v(xcolumn.xslice.xcell0.q)=0 v(xcolumn.xslice.xcell0.qb)={vdd}
+ v(xcolumn.xslice.xcell1.q)={vdd} v(xcolumn.xslice.xcell1.qb)=0

* trtol=2 as in the macro bench
.option trtol=2

.control
save v(vdd) v(rwl0) v(sae) v(q0) v(xcolumn.grbl_near) v(xcolumn.xslice.lrbl)
tran 0.1n 55n
let half = v(vdd)[0] / 2

* droop of GRBL at SAE in the 1-read of cycle 0
meas tran t_sae when v(sae)=$&half rise=1
meas tran grbl_sae find v(xcolumn.grbl_near) at=t_sae
let droop = (v(vdd)[0] - grbl_sae) * 1000
echo "grbl_one_droop_mv = $&droop"

* LRBL as the 0-read of cycle 1 starts, after the 1-read discharged it
meas tran t_rwl when v(rwl0)=$&half rise=1
meas tran lrbl_start find v(xcolumn.xslice.lrbl) at=t_rwl
echo "lrbl_before_zero_v = $&lrbl_start"

* access of the 0-read: RWL at 50% to 100 mV below the precharged GRBL
meas tran grbl_start find v(xcolumn.grbl_near) at=t_rwl
let target = grbl_start - 0.1
meas tran t_drop when v(xcolumn.grbl_near)=$&target fall=1 from=t_rwl
let t_access = (t_drop - t_rwl) * 1e9
echo "t_access_ns = $&t_access"

* both values read, with the other 15 amplifiers reading the opposite value
meas tran q_one find v(q0) at=25n
meas tran q_zero find v(q0) at=50n
let reads = (q_one gt half) + (q_zero lt half)
echo "reads_ok = $&reads"
rusage all
.endc
.end
