* write path fixture: one slice, 16 drivers with their global loads, swing reference,
* control and decoder, each group on its own supply

* one column's data flip-flop, write driver and lumped global lines, far ends out
.subckt driver_line clk d drven fullq rz vg gwbl gwblb dq vdd_driver vdd_control
xdata clk d 0 0 vdd_control vdd_control dq sky130_fd_sc_hd__dfxtp_1
xdriver dq drven fullq rz vg gwbl_near gwblb_near vdd_driver 0 write_driver
cgwbln gwbl_near 0 165f
rgwbl gwbl_near gwbl 1.5k
cgwblf gwbl 0 165f
cgwblbn gwblb_near 0 165f
rgwblb gwblb_near gwblb 1.5k
cgwblbf gwblb 0 165f
.ends driver_line

.subckt write_path clk ce we full assist a0 a1 a2 a3 d code2 code1 code0 vbp vbn
+ vdd_driver vdd_array vdd_bias vdd_control vdd_reference

* control, decoder and data flip-flops
xcontrol clk ce we full assist a0 a1 a2 a3 aq0 aq1 aq2 aq3 wen ren drven fullq biasen rz
+ wlwr wlrd pchl rden pchgb sae ceq vdd_control 0 control
xdecoder aq0 aq1 aq2 aq3 wen ren wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd_control 0 row_decoder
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

* swing reference and the 16 write drivers, all writing the same data
xreference ceq code2 code1 code0 vbp vg vdd_reference 0 swing_reference
xline0 clk d drven fullq rz vg gwbl0 gwblb0 dq0 vdd_driver vdd_control driver_line
xline1 clk d drven fullq rz vg gwbl1 gwblb1 dq1 vdd_driver vdd_control driver_line
xline2 clk d drven fullq rz vg gwbl2 gwblb2 dq2 vdd_driver vdd_control driver_line
xline3 clk d drven fullq rz vg gwbl3 gwblb3 dq3 vdd_driver vdd_control driver_line
xline4 clk d drven fullq rz vg gwbl4 gwblb4 dq4 vdd_driver vdd_control driver_line
xline5 clk d drven fullq rz vg gwbl5 gwblb5 dq5 vdd_driver vdd_control driver_line
xline6 clk d drven fullq rz vg gwbl6 gwblb6 dq6 vdd_driver vdd_control driver_line
xline7 clk d drven fullq rz vg gwbl7 gwblb7 dq7 vdd_driver vdd_control driver_line
xline8 clk d drven fullq rz vg gwbl8 gwblb8 dq8 vdd_driver vdd_control driver_line
xline9 clk d drven fullq rz vg gwbl9 gwblb9 dq9 vdd_driver vdd_control driver_line
xline10 clk d drven fullq rz vg gwbl10 gwblb10 dq10 vdd_driver vdd_control driver_line
xline11 clk d drven fullq rz vg gwbl11 gwblb11 dq11 vdd_driver vdd_control driver_line
xline12 clk d drven fullq rz vg gwbl12 gwblb12 dq12 vdd_driver vdd_control driver_line
xline13 clk d drven fullq rz vg gwbl13 gwblb13 dq13 vdd_driver vdd_control driver_line
xline14 clk d drven fullq rz vg gwbl14 gwblb14 dq14 vdd_driver vdd_control driver_line
xline15 clk d drven fullq rz vg gwbl15 gwblb15 dq15 vdd_driver vdd_control driver_line

* column 0 carries the slice and its bias switch
xbias dq0 biasen vssl vssr vbp vbn vdd_bias 0 bias_switch
xslice gwbl0 gwblb0 vdd_array wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wlwr wlrd pchl rden vssl vssr vdd_array 0 slice

* the other 15 columns on WL_WR and BIASEN
cwlwr wlwr 0 145f
cbiasen biasen 0 122f

.ends write_path
