* control

* delay by two inv_1, the unit of every chain
.subckt control_delay A X VDD VSS
x1 A VSS VSS VDD VDD middle sky130_fd_sc_hd__inv_1
x2 middle VSS VSS VDD VDD X sky130_fd_sc_hd__inv_1
.ends

.subckt control CLK CE WE FULL ASSIST A0 A1 A2 A3 AQ0 AQ1 AQ2 AQ3 WEN REN DRVEN FULLQ
+ BIASEN RZ WLWR WLRD PCHL RDEN PCHGB SAE VDD VSS

* buffer the clock, clkbuf_8 for 14 flops, a latch and the pulse gates
xclock CLK VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_8

* capture the access inputs
xce clock CE VSS VSS VDD VDD ce_q sky130_fd_sc_hd__dfxtp_1
xwe clock WE VSS VSS VDD VDD we_q sky130_fd_sc_hd__dfxtp_1
xfull clock FULL VSS VSS VDD VDD full_q sky130_fd_sc_hd__dfxtp_1
xassist clock ASSIST VSS VSS VDD VDD assist_q sky130_fd_sc_hd__dfxtp_1

* capture the address, dfxtp_2 for the 25 fF decoder inputs
xaddress0 clock A0 VSS VSS VDD VDD AQ0 sky130_fd_sc_hd__dfxtp_2
xaddress1 clock A1 VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dfxtp_2
xaddress2 clock A2 VSS VSS VDD VDD AQ2 sky130_fd_sc_hd__dfxtp_2
xaddress3 clock A3 VSS VSS VDD VDD AQ3 sky130_fd_sc_hd__dfxtp_2

* mark the cycle start
* A toggle flop changes state one clock-to-Q after each rising edge while a
* latch, open only when CLK is low, keeps the old state. Their XOR rises when
* the captured inputs are valid, at every corner, so no pulse gate can see the
* previous cycle's mode.
xtoggle clock toggle_next VSS VSS VDD VDD toggle sky130_fd_sc_hd__dfxtp_1
xtoggle_next toggle VSS VSS VDD VDD toggle_next sky130_fd_sc_hd__inv_1
xtoggle_held toggle clock VSS VSS VDD VDD toggle_held sky130_fd_sc_hd__dlxtn_1
xstart toggle toggle_held VSS VSS VDD VDD start sky130_fd_sc_hd__xor2_2

* gate the access pulses, ended by the falling clock
xwrite start ce_q we_q clock VSS VSS VDD VDD write_pulse sky130_fd_sc_hd__and4_2
xread we_q start ce_q clock VSS VSS VDD VDD read_pulse sky130_fd_sc_hd__and4b_2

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
xfull_drive full_flag VSS VSS VDD VDD full_drive sky130_fd_sc_hd__buf_4
xfullq full_drive VSS VSS VDD VDD FULLQ sky130_fd_sc_hd__buf_4

* drive DRVEN with buf_8 for 190 fF, and BIASEN with buf_4 for 130 fF
xdrive write_pulse VSS VSS VDD VDD drive_pulse sky130_fd_sc_hd__buf_8
xdrven drive_pulse VSS VSS VDD VDD DRVEN sky130_fd_sc_hd__buf_8
xbias write_pulse assist_q VSS VSS VDD VDD bias_pulse sky130_fd_sc_hd__and2_1
xbias_drive bias_pulse VSS VSS VDD VDD bias_drive sky130_fd_sc_hd__buf_4
xbiasen bias_drive VSS VSS VDD VDD BIASEN sky130_fd_sc_hd__buf_4

* delay WLWR until the global lines settle
xsetup1 write_pulse setup1 VDD VSS control_delay
xsetup2 setup1 setup2 VDD VSS control_delay
xsetup3 setup2 setup3 VDD VSS control_delay
xsetup4 setup3 setup4 VDD VSS control_delay
xsetup5 setup4 setup5 VDD VSS control_delay
xsetup6 setup5 setup6 VDD VSS control_delay
xsetup7 setup6 setup7 VDD VSS control_delay
xsetup8 setup7 setup8 VDD VSS control_delay
xsetup9 setup8 setup9 VDD VSS control_delay
xsetup10 setup9 setup10 VDD VSS control_delay
xsetup11 setup10 setup11 VDD VSS control_delay
xsetup12 setup11 setup12 VDD VSS control_delay
xsetup13 setup12 setup13 VDD VSS control_delay
xsetup14 setup13 setup14 VDD VSS control_delay
xsetup15 setup14 setup15 VDD VSS control_delay
xsetup16 setup15 setup16 VDD VSS control_delay
xsetup17 setup16 setup17 VDD VSS control_delay
xsetup18 setup17 setup18 VDD VSS control_delay
xsetup19 setup18 setup19 VDD VSS control_delay
xsetup20 setup19 setup20 VDD VSS control_delay
xsetup21 setup20 setup21 VDD VSS control_delay
xsetup22 setup21 setup22 VDD VSS control_delay
xsetup23 setup22 write_open VDD VSS control_delay
xwrite_open_n write_open VSS VSS VDD VDD write_open_n sky130_fd_sc_hd__inv_1

* set the WLWR width
xwidth1 write_open width1 VDD VSS control_delay
xwidth2 width1 width2 VDD VSS control_delay
xwidth3 width2 width3 VDD VSS control_delay
xwidth4 width3 width4 VDD VSS control_delay
xwidth5 width4 width5 VDD VSS control_delay
xwidth6 width5 width6 VDD VSS control_delay
xwidth7 width6 width7 VDD VSS control_delay
xwidth8 width7 write_close VDD VSS control_delay
* A spare inverter loads the chain, a trim finer than one unit.
xwidth_trim width4 VSS VSS VDD VDD width_trim sky130_fd_sc_hd__inv_1

* shape WLWR, buf_16 for 120 fF, so that the short pulse still reaches VDD
* The NOR raises WLWR through two series PMOS, which are slowest at ss, so the
* width grows less than the chain from ff to ss.
xwlwr_pulse write_open_n write_close VSS VSS VDD VDD wlwr_pulse sky130_fd_sc_hd__nor2_1
xwlwr_drive wlwr_pulse VSS VSS VDD VDD wlwr_drive sky130_fd_sc_hd__buf_4
xwlwr wlwr_drive VSS VSS VDD VDD WLWR sky130_fd_sc_hd__buf_16

* delay WEN until the receiver resolves, buf_8 for 40 fF
xwen1 write_close wen1 VDD VSS control_delay
xwen2 wen1 wen2 VDD VSS control_delay
xwen3 wen2 wen3 VDD VSS control_delay
xwen4 wen3 wen4 VDD VSS control_delay
xwen5 wen4 wen5 VDD VSS control_delay
xwen6 wen5 wen6 VDD VSS control_delay
xwen7 wen6 wen_open VDD VSS control_delay
xwen_pulse wen_open write_pulse VSS VSS VDD VDD wen_pulse sky130_fd_sc_hd__and2_2
xwen wen_pulse VSS VSS VDD VDD WEN sky130_fd_sc_hd__buf_8

* release the precharges, buf_4 for 100 and 120 fF, buf_8 for the 190 fF of RDEN
xpchl_n read_pulse VSS VSS VDD VDD pchl_n sky130_fd_sc_hd__inv_1
xpchl_drive pchl_n VSS VSS VDD VDD pchl_drive sky130_fd_sc_hd__buf_4
xpchl pchl_drive VSS VSS VDD VDD PCHL sky130_fd_sc_hd__buf_4
xrden_drive read_pulse VSS VSS VDD VDD rden_drive sky130_fd_sc_hd__buf_8
xrden rden_drive VSS VSS VDD VDD RDEN sky130_fd_sc_hd__buf_8
xpchgb_drive read_pulse VSS VSS VDD VDD pchgb_drive sky130_fd_sc_hd__buf_4
xpchgb pchgb_drive VSS VSS VDD VDD PCHGB sky130_fd_sc_hd__buf_4

* delay REN until PCHL has fallen, buf_8 for 40 fF
xren1 read_pulse ren1 VDD VSS control_delay
xren2 ren1 ren2 VDD VSS control_delay
xren3 ren2 ren3 VDD VSS control_delay
xren4 ren3 ren_open VDD VSS control_delay
xren_pulse ren_open read_pulse VSS VSS VDD VDD ren_pulse sky130_fd_sc_hd__and2_2
xren ren_pulse VSS VSS VDD VDD REN sky130_fd_sc_hd__buf_8

* delay WLRD until LRBL of a 1-cell has fallen
xwlrd1 ren_open wlrd1 VDD VSS control_delay
xwlrd2 wlrd1 wlrd2 VDD VSS control_delay
xwlrd3 wlrd2 wlrd3 VDD VSS control_delay
xwlrd4 wlrd3 wlrd4 VDD VSS control_delay
xwlrd5 wlrd4 wlrd5 VDD VSS control_delay
xwlrd6 wlrd5 wlrd6 VDD VSS control_delay
xwlrd7 wlrd6 wlrd_open VDD VSS control_delay

* delay SAE past the 100 mV point on GRBL
xsae1 wlrd_open sae1 VDD VSS control_delay
xsae2 sae1 sae2 VDD VSS control_delay
xsae3 sae2 sae3 VDD VSS control_delay
xsae4 sae3 sae4 VDD VSS control_delay
xsae5 sae4 sae5 VDD VSS control_delay
xsae6 sae5 sae6 VDD VSS control_delay
xsae7 sae6 sae7 VDD VSS control_delay
xsae8 sae7 sae8 VDD VSS control_delay
xsae9 sae8 sae9 VDD VSS control_delay
xsae10 sae9 sae10 VDD VSS control_delay
xsae11 sae10 sae11 VDD VSS control_delay
xsae12 sae11 sae12 VDD VSS control_delay
xsae13 sae12 sae13 VDD VSS control_delay
xsae14 sae13 sae14 VDD VSS control_delay
xsae15 sae14 sae15 VDD VSS control_delay
xsae16 sae15 sae16 VDD VSS control_delay
xsae17 sae16 sae17 VDD VSS control_delay
xsae18 sae17 sae_open VDD VSS control_delay

* hold WLRD for the latch to resolve
xhold1 sae_open hold1 VDD VSS control_delay
xhold2 hold1 hold2 VDD VSS control_delay
xhold3 hold2 hold3 VDD VSS control_delay
xhold4 hold3 hold4 VDD VSS control_delay
xhold5 hold4 hold5 VDD VSS control_delay
xhold6 hold5 hold6 VDD VSS control_delay
xhold7 hold6 hold7 VDD VSS control_delay
xhold8 hold7 hold8 VDD VSS control_delay
xhold9 hold8 hold9 VDD VSS control_delay
xhold10 hold9 hold10 VDD VSS control_delay
xhold11 hold10 hold11 VDD VSS control_delay
xhold12 hold11 hold12 VDD VSS control_delay
xhold13 hold12 hold13 VDD VSS control_delay
xhold14 hold13 hold14 VDD VSS control_delay
xhold15 hold14 hold15 VDD VSS control_delay
xhold16 hold15 hold16 VDD VSS control_delay
xhold17 hold16 hold17 VDD VSS control_delay
xhold18 hold17 wlrd_close VDD VSS control_delay

* drive WLRD and SAE, buf_8 for 190 and 220 fF
xwlrd_pulse wlrd_close wlrd_open read_pulse VSS VSS VDD VDD wlrd_pulse sky130_fd_sc_hd__and3b_1
xwlrd_drive wlrd_pulse VSS VSS VDD VDD wlrd_drive sky130_fd_sc_hd__buf_8
xwlrd wlrd_drive VSS VSS VDD VDD WLRD sky130_fd_sc_hd__buf_8
xsae_pulse sae_open read_pulse VSS VSS VDD VDD sae_pulse sky130_fd_sc_hd__and2_1
xsae_drive sae_pulse VSS VSS VDD VDD sae_drive sky130_fd_sc_hd__buf_8
xsae sae_drive VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8

* return the global lines after a full-swing write, buf_4 for 120 fF
* RZ rises two units after the clock falls, so that it never overlaps the
* falling DRVEN, and falls as soon as the clock rises.
xrz1 clock rz1 VDD VSS control_delay
xrz2 rz1 clock_late VDD VSS control_delay
xlow_phase clock clock_late VSS VSS VDD VDD low_phase sky130_fd_sc_hd__nor2_1
xrz_pulse low_phase ce_q we_q full_flag VSS VSS VDD VDD rz_pulse sky130_fd_sc_hd__and4_1
xrz_drive rz_pulse VSS VSS VDD VDD rz_drive sky130_fd_sc_hd__buf_4
xrz rz_drive VSS VSS VDD VDD RZ sky130_fd_sc_hd__buf_4
.ends
