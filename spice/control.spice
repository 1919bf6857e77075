* control

* copy the kit's drivers, one device for each group of fingers
* Each device has the kit's finger width and is repeated with m and mult. One
* device of the total width with nf would change the delay, because the models
* scale their corner and mismatch shifts of Vth with the instance's width
* (5.6% on buf_8 at ss). Like the kit's cells, the devices have no junction
* areas.
.subckt merged_buffer A VGND VNB VPB VPWR X inputs=1 outputs=4 width=0.65
* as the cell's input stage
xinput_n middle A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W={width} mult={inputs} m={inputs}
xinput_p middle A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 mult={inputs} m={inputs}
* as the cell's output stage
xoutput_n X middle VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W={width} mult={outputs} m={outputs}
xoutput_p X middle VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 mult={outputs} m={outputs}
.ends

.subckt merged_xor2_2 A B VGND VNB VPB VPWR X
* every device as the two fingers of xor2_2
xstage1_up_a VPWR A stage1_stack VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 mult=2 m=2
xstage1_up_b stage1_stack B nor_ab VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 mult=2 m=2
xstage1_down_a nor_ab A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 mult=2 m=2
xstage1_down_b nor_ab B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 mult=2 m=2
xstage2_up_a VPWR A stage2_high VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 mult=2 m=2
xstage2_up_b VPWR B stage2_high VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 mult=2 m=2
xstage2_up_nor stage2_high nor_ab X VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 mult=2 m=2
xstage2_down_a VGND A stage2_low VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 mult=2 m=2
xstage2_down_b stage2_low B X VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 mult=2 m=2
xstage2_down_nor X nor_ab VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 mult=2 m=2
.ends

.subckt control CLK CE WE FULL ASSIST A0 A1 A2 A3 AQ0 AQ1 AQ2 AQ3 WEN REN DRVEN FULLQ
+ BIASEN RZ WLWR WLRD PCHL RDEN PCHGB SAE CEQ VDD VSS

* buffer the clock, clkbuf_8 for 13 flops, two latches and the RZ gate
xclock CLK VSS VSS VDD VDD clock merged_buffer inputs=2 outputs=8 width=0.42

* capture the access inputs
xce clock CE VSS VSS VDD VDD ce_q sky130_fd_sc_hd__dfxtp_1
xwe clock WE VSS VSS VDD VDD we_q sky130_fd_sc_hd__dfxtp_1
xfull clock FULL VSS VSS VDD VDD full_q sky130_fd_sc_hd__dfxtp_1
xassist clock ASSIST VSS VSS VDD VDD assist_q sky130_fd_sc_hd__dfxtp_1

* drive the swing reference from the captured CE
* The reference must never see the CE pin, which may fall between two edges
* at which it is high and would discharge VG with no wake window to follow.
xceq ce_q VSS VSS VDD VDD CEQ sky130_fd_sc_hd__buf_2

* capture the address, dfxtp_2 for the 25 fF decoder inputs
xaddress0 clock A0 VSS VSS VDD VDD AQ0 sky130_fd_sc_hd__dfxtp_2
xaddress1 clock A1 VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dfxtp_2
xaddress2 clock A2 VSS VSS VDD VDD AQ2 sky130_fd_sc_hd__dfxtp_2
xaddress3 clock A3 VSS VSS VDD VDD AQ3 sky130_fd_sc_hd__dfxtp_2

* toggle once per write and once per read
* Each access flips its own toggle flop at the rising edge, and a latch that is
* open while CLK is low copies it at the falling edge. The delay lines below
* therefore switch once per access of their kind, and every pulse is the XOR
* of two points on one line, so no gate sees an edge that has to cancel another.
xwrite_request CE WE VSS VSS VDD VDD write_request sky130_fd_sc_hd__and2_1
xwrite_next write_toggle write_request VSS VSS VDD VDD write_next sky130_fd_sc_hd__xor2_1
xwrite_toggle clock write_next VSS VSS VDD VDD write_toggle sky130_fd_sc_hd__dfxtp_1
xwrite_held write_toggle clock VSS VSS VDD VDD write_held sky130_fd_sc_hd__dlxtn_1
xread_request WE CE VSS VSS VDD VDD read_request sky130_fd_sc_hd__and2b_1
xread_next read_toggle read_request VSS VSS VDD VDD read_next sky130_fd_sc_hd__xor2_1
xread_toggle clock read_next VSS VSS VDD VDD read_toggle sky130_fd_sc_hd__dfxtp_1
xread_held read_toggle clock VSS VSS VDD VDD read_held sky130_fd_sc_hd__dlxtn_1

* count 16 cycles with CE high after standby
xcount0_next count0 ce_q VSS VSS VDD VDD count0_next sky130_fd_sc_hd__and2b_1
xcount0 clock count0_next VSS VSS VDD VDD count0 sky130_fd_sc_hd__dfxtp_1
xcount1_sum count1 count0 VSS VSS VDD VDD count1_sum sky130_fd_sc_hd__xor2_1
xcount1_next count1_sum ce_q VSS VSS VDD VDD count1_next sky130_fd_sc_hd__and2_1
xcount1 clock count1_next VSS VSS VDD VDD count1 sky130_fd_sc_hd__dfxtp_1
xcarry2 count1 count0 VSS VSS VDD VDD carry2 sky130_fd_sc_hd__and2_1
xcount2_sum count2 carry2 VSS VSS VDD VDD count2_sum sky130_fd_sc_hd__xor2_1
xcount2_next count2_sum ce_q VSS VSS VDD VDD count2_next sky130_fd_sc_hd__and2_1
xcount2 clock count2_next VSS VSS VDD VDD count2 sky130_fd_sc_hd__dfxtp_1
xcarry3 count2 count1 count0 VSS VSS VDD VDD carry3 sky130_fd_sc_hd__and3_1
xcount3_sum count3 carry3 VSS VSS VDD VDD count3_sum sky130_fd_sc_hd__xor2_1
xcount3_next count3_sum ce_q VSS VSS VDD VDD count3_next sky130_fd_sc_hd__and2_1
xcount3 clock count3_next VSS VSS VDD VDD count3 sky130_fd_sc_hd__dfxtp_1
xcount_full count3 count2 count1 count0 VSS VSS VDD VDD count_full sky130_fd_sc_hd__and4_1
xdone_next done count_full ce_q VSS VSS VDD VDD done_next sky130_fd_sc_hd__o21a_1
xdone clock done_next VSS VSS VDD VDD done sky130_fd_sc_hd__dfxtp_1

* force full swing for FULL, ASSIST low or the wake window, buf_4 for 120 fF
xfull_flag full_q assist_q done VSS VSS VDD VDD full_flag sky130_fd_sc_hd__nand3b_1
xfull_drive full_flag VSS VSS VDD VDD full_drive merged_buffer inputs=1 outputs=4
xfullq full_drive VSS VSS VDD VDD FULLQ merged_buffer inputs=1 outputs=4

* delay the write
* write_drive holds off DRVEN until FULLQ has settled. The setup cells and
* write_open let the global lines charge before WLWR opens, and clkdlybuf4s50
* is used there because it slows down at ss together with the followers.
* The line toggles, so one write travels it as a rising edge and the next as a
* falling one. The two inverters turn the edge inside setup1 and setup2, which
* levels the rising and falling delays, because alternate writes otherwise
* opened WLWR 0.26 ns apart at tt and charged the lines to different levels.
xwrite_drive write_toggle VSS VSS VDD VDD write_drive sky130_fd_sc_hd__dlygate4sd1_1
xwrite_turn write_drive VSS VSS VDD VDD write_turned sky130_fd_sc_hd__inv_1
xwrite_setup1 write_turned VSS VSS VDD VDD write_setup1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwrite_setup2 write_setup1 VSS VSS VDD VDD write_setup2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwrite_return write_setup2 VSS VSS VDD VDD write_returned sky130_fd_sc_hd__inv_1
xwrite_setup3 write_returned VSS VSS VDD VDD write_setup3 sky130_fd_sc_hd__clkdlybuf4s50_1
* clkdlybuf4s15 rises and falls in about 130 ps alike. The two of them bring
* the levelled delay past that of the slower edge, which the code-0 write
* after a full-swing write needs to reach its tap less 10 mV.
xwrite_setup4 write_setup3 VSS VSS VDD VDD write_setup4 sky130_fd_sc_hd__clkdlybuf4s15_1
xwrite_setup5 write_setup4 VSS VSS VDD VDD write_setup5 sky130_fd_sc_hd__clkdlybuf4s15_1
xwrite_open write_setup5 VSS VSS VDD VDD write_open sky130_fd_sc_hd__clkdlybuf4s50_1

* time the WLWR width on an RC ramp, buf_2 into the resistor, buf_1 sensing
* Delay cells are about 2.5 times faster at 1.95 V than at 1.45 V, while the
* low global line needs the same time at both to recover from the local
* line's charge. A ramp sensed near half the supply loses less, so the width
* holds better at 1.95 V. The RC is bounded by write_time at ss, -40 C, where
* the resistor and capacitor are both high.
xwidth_drive write_open VSS VSS VDD VDD width_drive sky130_fd_sc_hd__buf_2
* about 7.4 kohm, 0.35 wide as in the swing reference
xwidth_resistor width_drive width_ramp VSS sky130_fd_pr__res_high_po W=0.35 L=7 mult=1 m=1
* about 50 fF, which with the resistor widens WLWR by about 0.17 ns at fs, 1.95 V
xwidth_capacitor width_ramp VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xwrite_close width_ramp VSS VSS VDD VDD write_close sky130_fd_sc_hd__buf_1

* open WEN once the receiver has resolved
xwrite_wordline write_close VSS VSS VDD VDD write_wordline sky130_fd_sc_hd__clkdlybuf4s15_1

* drive DRVEN with buf_8 for 190 fF, and BIASEN with buf_4 for 130 fF
xwrite_pulse write_drive write_held VSS VSS VDD VDD write_pulse sky130_fd_sc_hd__xor2_1
xdrive write_pulse VSS VSS VDD VDD drive_pulse merged_buffer inputs=3 outputs=8
xdrven drive_pulse VSS VSS VDD VDD DRVEN merged_buffer inputs=3 outputs=8
xbias write_pulse assist_q VSS VSS VDD VDD bias_pulse sky130_fd_sc_hd__and2_1
xbias_drive bias_pulse VSS VSS VDD VDD bias_drive merged_buffer inputs=1 outputs=4
xbiasen bias_drive VSS VSS VDD VDD BIASEN merged_buffer inputs=1 outputs=4

* drive WLWR with buf_16 for 155 fF, so that the short pulse reaches VDD
xwlwr_pulse write_open write_close VSS VSS VDD VDD wlwr_pulse merged_xor2_2
xwlwr_drive wlwr_pulse VSS VSS VDD VDD wlwr_drive merged_buffer inputs=3 outputs=8
xwlwr wlwr_drive VSS VSS VDD VDD WLWR merged_buffer inputs=6 outputs=16

* drive WEN until the falling clock, buf_8 for 40 fF
xwen_pulse write_wordline write_held VSS VSS VDD VDD wen_pulse sky130_fd_sc_hd__xor2_1
xwen wen_pulse VSS VSS VDD VDD WEN merged_buffer inputs=3 outputs=8

* return the global lines after a full-swing write, buf_4 for 120 fF
* RZ waits for the DRVEN driver to fall rather than for a delay, so that the
* pull-downs never overlap the drivers, and ends as soon as the clock rises.
xlow_phase clock drive_pulse VSS VSS VDD VDD low_phase sky130_fd_sc_hd__nor2_1
xrz_pulse low_phase ce_q we_q full_flag VSS VSS VDD VDD rz_pulse sky130_fd_sc_hd__and4_1
xrz_drive rz_pulse VSS VSS VDD VDD rz_drive merged_buffer inputs=1 outputs=4
xrz rz_drive VSS VSS VDD VDD RZ merged_buffer inputs=1 outputs=4

* release the precharges, buf_4 for 100 and 120 fF, buf_8 for the 190 fF of RDEN
xread_pulse read_toggle read_held VSS VSS VDD VDD read_pulse sky130_fd_sc_hd__xor2_1
xpchl_n read_pulse VSS VSS VDD VDD pchl_n sky130_fd_sc_hd__inv_1
xpchl_drive pchl_n VSS VSS VDD VDD pchl_drive merged_buffer inputs=1 outputs=4
xpchl pchl_drive VSS VSS VDD VDD PCHL merged_buffer inputs=1 outputs=4
xrden_drive read_pulse VSS VSS VDD VDD rden_drive merged_buffer inputs=3 outputs=8
xrden rden_drive VSS VSS VDD VDD RDEN merged_buffer inputs=3 outputs=8
xpchgb_drive read_pulse VSS VSS VDD VDD pchgb_drive merged_buffer inputs=1 outputs=4
xpchgb pchgb_drive VSS VSS VDD VDD PCHGB merged_buffer inputs=1 outputs=4

* delay the read
* read_wordline opens REN once the precharges are off. read_lrbl, read_settle
* and read_sense open WLRD after LRBL of a 1-cell has fallen, at 4.5 sigma at
* ss, -40 C. read_grbl and read_strobe fire SAE past the 100 mV point on GRBL.
* read_close ends WLRD as SAE fires, within 0.2 ns either way, so GRBL holds
* its level on its own capacitance while the latch resolves, and a 0-read
* swings GRBL about 0.8 V at tt instead of 1.36 V.
xread_wordline read_toggle VSS VSS VDD VDD read_wordline sky130_fd_sc_hd__clkdlybuf4s25_1
xread_lrbl read_wordline VSS VSS VDD VDD read_lrbl sky130_fd_sc_hd__dlygate4sd3_1
xread_settle read_lrbl VSS VSS VDD VDD read_settle sky130_fd_sc_hd__dlygate4sd1_1
xread_sense read_settle VSS VSS VDD VDD read_sense sky130_fd_sc_hd__dlygate4sd3_1
xread_grbl read_sense VSS VSS VDD VDD read_grbl sky130_fd_sc_hd__dlygate4sd3_1
xread_strobe read_grbl VSS VSS VDD VDD read_strobe sky130_fd_sc_hd__dlygate4sd1_1
xread_close read_strobe VSS VSS VDD VDD read_close sky130_fd_sc_hd__dlygate4sd1_1

* drive REN until the falling clock, buf_8 for 40 fF
xren_pulse read_wordline read_held VSS VSS VDD VDD ren_pulse sky130_fd_sc_hd__xor2_1
xren ren_pulse VSS VSS VDD VDD REN merged_buffer inputs=3 outputs=8

* drive WLRD and SAE, buf_8 for 190 and 220 fF
xwlrd_pulse read_sense read_close VSS VSS VDD VDD wlrd_pulse merged_xor2_2
xwlrd_drive wlrd_pulse VSS VSS VDD VDD wlrd_drive merged_buffer inputs=3 outputs=8
xwlrd wlrd_drive VSS VSS VDD VDD WLRD merged_buffer inputs=3 outputs=8
xsae_pulse read_strobe read_held VSS VSS VDD VDD sae_pulse merged_xor2_2
xsae_drive sae_pulse VSS VSS VDD VDD sae_drive merged_buffer inputs=3 outputs=8
xsae sae_drive VSS VSS VDD VDD SAE merged_buffer inputs=3 outputs=8
.ends
