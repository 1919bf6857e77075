* write path fixture: one slice, 16 drivers with their global loads, swing reference,
* control and decoder, each group on its own supply

.subckt write_path clk ce we full assist a0 a1 a2 a3 d code2 code1 code0 vbp vbn
+ vdd_driver vdd_array vdd_bias vdd_control vdd_reference

* control, decoder and data flip-flops
xcontrol clk ce we full assist a0 a1 a2 a3 aq0 aq1 aq2 aq3 wen ren drven fullq biasen rz
+ wlwr wlrd pchl rden pchgb sae vdd_control 0 control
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
xreference ce code2 code1 code0 vbp vg vdd_reference 0 swing_reference
xdata0 clk d 0 0 vdd_control vdd_control dq0 sky130_fd_sc_hd__dfxtp_1
xdriver0 dq0 drven fullq rz vg gwbl0_near gwblb0_near vdd_driver 0 write_driver
cgwbl0n gwbl0_near 0 165f
rgwbl0 gwbl0_near gwbl0 1.5k
cgwbl0f gwbl0 0 165f
cgwblb0n gwblb0_near 0 165f
rgwblb0 gwblb0_near gwblb0 1.5k
cgwblb0f gwblb0 0 165f
xdata1 clk d 0 0 vdd_control vdd_control dq1 sky130_fd_sc_hd__dfxtp_1
xdriver1 dq1 drven fullq rz vg gwbl1_near gwblb1_near vdd_driver 0 write_driver
cgwbl1n gwbl1_near 0 165f
rgwbl1 gwbl1_near gwbl1 1.5k
cgwbl1f gwbl1 0 165f
cgwblb1n gwblb1_near 0 165f
rgwblb1 gwblb1_near gwblb1 1.5k
cgwblb1f gwblb1 0 165f
xdata2 clk d 0 0 vdd_control vdd_control dq2 sky130_fd_sc_hd__dfxtp_1
xdriver2 dq2 drven fullq rz vg gwbl2_near gwblb2_near vdd_driver 0 write_driver
cgwbl2n gwbl2_near 0 165f
rgwbl2 gwbl2_near gwbl2 1.5k
cgwbl2f gwbl2 0 165f
cgwblb2n gwblb2_near 0 165f
rgwblb2 gwblb2_near gwblb2 1.5k
cgwblb2f gwblb2 0 165f
xdata3 clk d 0 0 vdd_control vdd_control dq3 sky130_fd_sc_hd__dfxtp_1
xdriver3 dq3 drven fullq rz vg gwbl3_near gwblb3_near vdd_driver 0 write_driver
cgwbl3n gwbl3_near 0 165f
rgwbl3 gwbl3_near gwbl3 1.5k
cgwbl3f gwbl3 0 165f
cgwblb3n gwblb3_near 0 165f
rgwblb3 gwblb3_near gwblb3 1.5k
cgwblb3f gwblb3 0 165f
xdata4 clk d 0 0 vdd_control vdd_control dq4 sky130_fd_sc_hd__dfxtp_1
xdriver4 dq4 drven fullq rz vg gwbl4_near gwblb4_near vdd_driver 0 write_driver
cgwbl4n gwbl4_near 0 165f
rgwbl4 gwbl4_near gwbl4 1.5k
cgwbl4f gwbl4 0 165f
cgwblb4n gwblb4_near 0 165f
rgwblb4 gwblb4_near gwblb4 1.5k
cgwblb4f gwblb4 0 165f
xdata5 clk d 0 0 vdd_control vdd_control dq5 sky130_fd_sc_hd__dfxtp_1
xdriver5 dq5 drven fullq rz vg gwbl5_near gwblb5_near vdd_driver 0 write_driver
cgwbl5n gwbl5_near 0 165f
rgwbl5 gwbl5_near gwbl5 1.5k
cgwbl5f gwbl5 0 165f
cgwblb5n gwblb5_near 0 165f
rgwblb5 gwblb5_near gwblb5 1.5k
cgwblb5f gwblb5 0 165f
xdata6 clk d 0 0 vdd_control vdd_control dq6 sky130_fd_sc_hd__dfxtp_1
xdriver6 dq6 drven fullq rz vg gwbl6_near gwblb6_near vdd_driver 0 write_driver
cgwbl6n gwbl6_near 0 165f
rgwbl6 gwbl6_near gwbl6 1.5k
cgwbl6f gwbl6 0 165f
cgwblb6n gwblb6_near 0 165f
rgwblb6 gwblb6_near gwblb6 1.5k
cgwblb6f gwblb6 0 165f
xdata7 clk d 0 0 vdd_control vdd_control dq7 sky130_fd_sc_hd__dfxtp_1
xdriver7 dq7 drven fullq rz vg gwbl7_near gwblb7_near vdd_driver 0 write_driver
cgwbl7n gwbl7_near 0 165f
rgwbl7 gwbl7_near gwbl7 1.5k
cgwbl7f gwbl7 0 165f
cgwblb7n gwblb7_near 0 165f
rgwblb7 gwblb7_near gwblb7 1.5k
cgwblb7f gwblb7 0 165f
xdata8 clk d 0 0 vdd_control vdd_control dq8 sky130_fd_sc_hd__dfxtp_1
xdriver8 dq8 drven fullq rz vg gwbl8_near gwblb8_near vdd_driver 0 write_driver
cgwbl8n gwbl8_near 0 165f
rgwbl8 gwbl8_near gwbl8 1.5k
cgwbl8f gwbl8 0 165f
cgwblb8n gwblb8_near 0 165f
rgwblb8 gwblb8_near gwblb8 1.5k
cgwblb8f gwblb8 0 165f
xdata9 clk d 0 0 vdd_control vdd_control dq9 sky130_fd_sc_hd__dfxtp_1
xdriver9 dq9 drven fullq rz vg gwbl9_near gwblb9_near vdd_driver 0 write_driver
cgwbl9n gwbl9_near 0 165f
rgwbl9 gwbl9_near gwbl9 1.5k
cgwbl9f gwbl9 0 165f
cgwblb9n gwblb9_near 0 165f
rgwblb9 gwblb9_near gwblb9 1.5k
cgwblb9f gwblb9 0 165f
xdata10 clk d 0 0 vdd_control vdd_control dq10 sky130_fd_sc_hd__dfxtp_1
xdriver10 dq10 drven fullq rz vg gwbl10_near gwblb10_near vdd_driver 0 write_driver
cgwbl10n gwbl10_near 0 165f
rgwbl10 gwbl10_near gwbl10 1.5k
cgwbl10f gwbl10 0 165f
cgwblb10n gwblb10_near 0 165f
rgwblb10 gwblb10_near gwblb10 1.5k
cgwblb10f gwblb10 0 165f
xdata11 clk d 0 0 vdd_control vdd_control dq11 sky130_fd_sc_hd__dfxtp_1
xdriver11 dq11 drven fullq rz vg gwbl11_near gwblb11_near vdd_driver 0 write_driver
cgwbl11n gwbl11_near 0 165f
rgwbl11 gwbl11_near gwbl11 1.5k
cgwbl11f gwbl11 0 165f
cgwblb11n gwblb11_near 0 165f
rgwblb11 gwblb11_near gwblb11 1.5k
cgwblb11f gwblb11 0 165f
xdata12 clk d 0 0 vdd_control vdd_control dq12 sky130_fd_sc_hd__dfxtp_1
xdriver12 dq12 drven fullq rz vg gwbl12_near gwblb12_near vdd_driver 0 write_driver
cgwbl12n gwbl12_near 0 165f
rgwbl12 gwbl12_near gwbl12 1.5k
cgwbl12f gwbl12 0 165f
cgwblb12n gwblb12_near 0 165f
rgwblb12 gwblb12_near gwblb12 1.5k
cgwblb12f gwblb12 0 165f
xdata13 clk d 0 0 vdd_control vdd_control dq13 sky130_fd_sc_hd__dfxtp_1
xdriver13 dq13 drven fullq rz vg gwbl13_near gwblb13_near vdd_driver 0 write_driver
cgwbl13n gwbl13_near 0 165f
rgwbl13 gwbl13_near gwbl13 1.5k
cgwbl13f gwbl13 0 165f
cgwblb13n gwblb13_near 0 165f
rgwblb13 gwblb13_near gwblb13 1.5k
cgwblb13f gwblb13 0 165f
xdata14 clk d 0 0 vdd_control vdd_control dq14 sky130_fd_sc_hd__dfxtp_1
xdriver14 dq14 drven fullq rz vg gwbl14_near gwblb14_near vdd_driver 0 write_driver
cgwbl14n gwbl14_near 0 165f
rgwbl14 gwbl14_near gwbl14 1.5k
cgwbl14f gwbl14 0 165f
cgwblb14n gwblb14_near 0 165f
rgwblb14 gwblb14_near gwblb14 1.5k
cgwblb14f gwblb14 0 165f
xdata15 clk d 0 0 vdd_control vdd_control dq15 sky130_fd_sc_hd__dfxtp_1
xdriver15 dq15 drven fullq rz vg gwbl15_near gwblb15_near vdd_driver 0 write_driver
cgwbl15n gwbl15_near 0 165f
rgwbl15 gwbl15_near gwbl15 1.5k
cgwbl15f gwbl15 0 165f
cgwblb15n gwblb15_near 0 165f
rgwblb15 gwblb15_near gwblb15 1.5k
cgwblb15f gwblb15 0 165f

* column 0 carries the slice and its bias switch
xbias dq0 biasen vssl vssr vbp vbn vdd_bias 0 bias_switch
xslice gwbl0 gwblb0 vdd_array wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wlwr wlrd pchl rden vssl vssr vdd_array 0 slice

.ends write_path
