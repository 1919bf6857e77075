polarbias-sram standby: whole macro with CE low

.include spice/row_decoder.spice
.include spice/control.spice

* the levels above with each block's supply on a net of its own (make all)
.include build/split/slice.spice
.include build/split/column.spice
.include build/split/polarbias_sram.spice

* supply, one ammeter for each block
.global VDD_ARRAY VDD_ASSIST VDD_DRIVERS VDD_BIAS VDD_FLOPS VDD_SENSE VDD_REFERENCE VDD_CONTROL VDD_DECODER
vdd vdd 0 {vdd}
varray vdd VDD_ARRAY 0
vassist_cells vdd VDD_ASSIST 0
vdrivers vdd VDD_DRIVERS 0
vbias_switches vdd VDD_BIAS 0
vflops vdd VDD_FLOPS 0
vsense vdd VDD_SENSE 0
vreference vdd VDD_REFERENCE 0
vcontrol vdd VDD_CONTROL 0
vdecoder vdd VDD_DECODER 0

* bias pins, each through its source resistance
vbp vbp_source 0 {vbias}
rbp vbp_source vbp 20
cbp vbp 0 20p
vbn vbn_source 0 {-vbias}
rbn vbn_source vbn 20
cbn vbn 0 20p
vref vref_source 0 {vdd - vref_drop}
rref vref_source vref 1k

* every input held low; two clock edges capture CE low, then the clock stops
vclk clk_source 0 pwl(0 0 5n 0 5.1n {vdd} 17.5n {vdd} 17.6n 0 30n 0 30.1n {vdd} 42.5n {vdd} 42.6n 0)
rclk clk_source CLK 100
vce CE 0 0
vwe WE 0 0
vfull FULL 0 0
va0 A0 0 0
va1 A1 0 0
va2 A2 0 0
va3 A3 0 0
vd0 D0 0 0
vd1 D1 0 0
vd2 D2 0 0
vd3 D3 0 0
vd4 D4 0 0
vd5 D5 0 0
vd6 D6 0 0
vd7 D7 0 0
vd8 D8 0 0
vd9 D9 0 0
vd10 D10 0 0
vd11 D11 0 0
vd12 D12 0 0
vd13 D13 0 0
vd14 D14 0 0
vd15 D15 0 0
vassist ASSIST 0 {vdd}

* swing code 5
.param code=5
vcode2 code2_source 0 {floor(code/4)*vdd}
vcode1 code1_source 0 {(floor(code/2) - 2*floor(code/4))*vdd}
vcode0 code0_source 0 {(code - 2*floor(code/2))*vdd}
rcode2 code2_source CODE2 100
rcode1 code1_source CODE1 100
rcode0 code0_source CODE0 100

xmacro vdd 0 vbp vbn vref CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ CODE2 CODE1 CODE0 FULL ASSIST polarbias_sram

* output loads
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

* write every column's cells from its local lines at the operating point, in stripes
* Even columns hold 0 and odd columns 1. Unforced, the operating point leaves
* some cells and receivers at the latch's midpoint (Q and QB near 0.88 V at
* ff), and where they fall during the run moves the current. An .ic on the 512
* storage nodes makes the operating point take 8 to 11 minutes, because ngspice
* clears the row of every forced node against every other node at each
* iteration. The 48 lines forced here add about 75 s at ff, where the solver
* goes through gmin stepping. The word lines are released at time 0, and the
* decoder pulls them low.
.ic v(xmacro.wwl0)={vdd} v(xmacro.wwl1)={vdd} v(xmacro.wwl2)={vdd} v(xmacro.wwl3)={vdd}
.ic v(xmacro.wwl4)={vdd} v(xmacro.wwl5)={vdd} v(xmacro.wwl6)={vdd} v(xmacro.wwl7)={vdd}
.ic v(xmacro.wwl8)={vdd} v(xmacro.wwl9)={vdd} v(xmacro.wwl10)={vdd} v(xmacro.wwl11)={vdd}
.ic v(xmacro.wwl12)={vdd} v(xmacro.wwl13)={vdd} v(xmacro.wwl14)={vdd} v(xmacro.wwl15)={vdd}
.ic v(xmacro.xcolumn0.xslice.lwbl)=0 v(xmacro.xcolumn0.xslice.lwblb)={vdd}
.ic v(xmacro.xcolumn1.xslice.lwbl)={vdd} v(xmacro.xcolumn1.xslice.lwblb)=0
.ic v(xmacro.xcolumn2.xslice.lwbl)=0 v(xmacro.xcolumn2.xslice.lwblb)={vdd}
.ic v(xmacro.xcolumn3.xslice.lwbl)={vdd} v(xmacro.xcolumn3.xslice.lwblb)=0
.ic v(xmacro.xcolumn4.xslice.lwbl)=0 v(xmacro.xcolumn4.xslice.lwblb)={vdd}
.ic v(xmacro.xcolumn5.xslice.lwbl)={vdd} v(xmacro.xcolumn5.xslice.lwblb)=0
.ic v(xmacro.xcolumn6.xslice.lwbl)=0 v(xmacro.xcolumn6.xslice.lwblb)={vdd}
.ic v(xmacro.xcolumn7.xslice.lwbl)={vdd} v(xmacro.xcolumn7.xslice.lwblb)=0
.ic v(xmacro.xcolumn8.xslice.lwbl)=0 v(xmacro.xcolumn8.xslice.lwblb)={vdd}
.ic v(xmacro.xcolumn9.xslice.lwbl)={vdd} v(xmacro.xcolumn9.xslice.lwblb)=0
.ic v(xmacro.xcolumn10.xslice.lwbl)=0 v(xmacro.xcolumn10.xslice.lwblb)={vdd}
.ic v(xmacro.xcolumn11.xslice.lwbl)={vdd} v(xmacro.xcolumn11.xslice.lwblb)=0
.ic v(xmacro.xcolumn12.xslice.lwbl)=0 v(xmacro.xcolumn12.xslice.lwblb)={vdd}
.ic v(xmacro.xcolumn13.xslice.lwbl)={vdd} v(xmacro.xcolumn13.xslice.lwblb)=0
.ic v(xmacro.xcolumn14.xslice.lwbl)=0 v(xmacro.xcolumn14.xslice.lwblb)={vdd}
.ic v(xmacro.xcolumn15.xslice.lwbl)={vdd} v(xmacro.xcolumn15.xslice.lwblb)=0

.save v(vdd) i(vdd) i(vbp) i(vbn) i(vref)
.save i(varray) i(vassist_cells) i(vdrivers) i(vbias_switches) i(vflops) i(vsense) i(vreference) i(vcontrol) i(vdecoder)
.save v(xmacro.xcolumn0.xslice.xcell0.q) v(xmacro.xcolumn0.xslice.xcell1.q) v(xmacro.xcolumn0.xslice.xcell2.q) v(xmacro.xcolumn0.xslice.xcell3.q) v(xmacro.xcolumn0.xslice.xcell4.q) v(xmacro.xcolumn0.xslice.xcell5.q) v(xmacro.xcolumn0.xslice.xcell6.q) v(xmacro.xcolumn0.xslice.xcell7.q) v(xmacro.xcolumn0.xslice.xcell8.q) v(xmacro.xcolumn0.xslice.xcell9.q) v(xmacro.xcolumn0.xslice.xcell10.q) v(xmacro.xcolumn0.xslice.xcell11.q) v(xmacro.xcolumn0.xslice.xcell12.q) v(xmacro.xcolumn0.xslice.xcell13.q) v(xmacro.xcolumn0.xslice.xcell14.q) v(xmacro.xcolumn0.xslice.xcell15.q)
.save v(xmacro.xcolumn0.xslice.xcell0.qb) v(xmacro.xcolumn0.xslice.xcell1.qb) v(xmacro.xcolumn0.xslice.xcell2.qb) v(xmacro.xcolumn0.xslice.xcell3.qb) v(xmacro.xcolumn0.xslice.xcell4.qb) v(xmacro.xcolumn0.xslice.xcell5.qb) v(xmacro.xcolumn0.xslice.xcell6.qb) v(xmacro.xcolumn0.xslice.xcell7.qb) v(xmacro.xcolumn0.xslice.xcell8.qb) v(xmacro.xcolumn0.xslice.xcell9.qb) v(xmacro.xcolumn0.xslice.xcell10.qb) v(xmacro.xcolumn0.xslice.xcell11.qb) v(xmacro.xcolumn0.xslice.xcell12.qb) v(xmacro.xcolumn0.xslice.xcell13.qb) v(xmacro.xcolumn0.xslice.xcell14.qb) v(xmacro.xcolumn0.xslice.xcell15.qb)
.save v(xmacro.xcolumn1.xslice.xcell0.q) v(xmacro.xcolumn1.xslice.xcell1.q) v(xmacro.xcolumn1.xslice.xcell2.q) v(xmacro.xcolumn1.xslice.xcell3.q) v(xmacro.xcolumn1.xslice.xcell4.q) v(xmacro.xcolumn1.xslice.xcell5.q) v(xmacro.xcolumn1.xslice.xcell6.q) v(xmacro.xcolumn1.xslice.xcell7.q) v(xmacro.xcolumn1.xslice.xcell8.q) v(xmacro.xcolumn1.xslice.xcell9.q) v(xmacro.xcolumn1.xslice.xcell10.q) v(xmacro.xcolumn1.xslice.xcell11.q) v(xmacro.xcolumn1.xslice.xcell12.q) v(xmacro.xcolumn1.xslice.xcell13.q) v(xmacro.xcolumn1.xslice.xcell14.q) v(xmacro.xcolumn1.xslice.xcell15.q)
.save v(xmacro.xcolumn1.xslice.xcell0.qb) v(xmacro.xcolumn1.xslice.xcell1.qb) v(xmacro.xcolumn1.xslice.xcell2.qb) v(xmacro.xcolumn1.xslice.xcell3.qb) v(xmacro.xcolumn1.xslice.xcell4.qb) v(xmacro.xcolumn1.xslice.xcell5.qb) v(xmacro.xcolumn1.xslice.xcell6.qb) v(xmacro.xcolumn1.xslice.xcell7.qb) v(xmacro.xcolumn1.xslice.xcell8.qb) v(xmacro.xcolumn1.xslice.xcell9.qb) v(xmacro.xcolumn1.xslice.xcell10.qb) v(xmacro.xcolumn1.xslice.xcell11.qb) v(xmacro.xcolumn1.xslice.xcell12.qb) v(xmacro.xcolumn1.xslice.xcell13.qb) v(xmacro.xcolumn1.xslice.xcell14.qb) v(xmacro.xcolumn1.xslice.xcell15.qb)
.save v(xmacro.xcolumn2.xslice.xcell0.q) v(xmacro.xcolumn2.xslice.xcell1.q) v(xmacro.xcolumn2.xslice.xcell2.q) v(xmacro.xcolumn2.xslice.xcell3.q) v(xmacro.xcolumn2.xslice.xcell4.q) v(xmacro.xcolumn2.xslice.xcell5.q) v(xmacro.xcolumn2.xslice.xcell6.q) v(xmacro.xcolumn2.xslice.xcell7.q) v(xmacro.xcolumn2.xslice.xcell8.q) v(xmacro.xcolumn2.xslice.xcell9.q) v(xmacro.xcolumn2.xslice.xcell10.q) v(xmacro.xcolumn2.xslice.xcell11.q) v(xmacro.xcolumn2.xslice.xcell12.q) v(xmacro.xcolumn2.xslice.xcell13.q) v(xmacro.xcolumn2.xslice.xcell14.q) v(xmacro.xcolumn2.xslice.xcell15.q)
.save v(xmacro.xcolumn2.xslice.xcell0.qb) v(xmacro.xcolumn2.xslice.xcell1.qb) v(xmacro.xcolumn2.xslice.xcell2.qb) v(xmacro.xcolumn2.xslice.xcell3.qb) v(xmacro.xcolumn2.xslice.xcell4.qb) v(xmacro.xcolumn2.xslice.xcell5.qb) v(xmacro.xcolumn2.xslice.xcell6.qb) v(xmacro.xcolumn2.xslice.xcell7.qb) v(xmacro.xcolumn2.xslice.xcell8.qb) v(xmacro.xcolumn2.xslice.xcell9.qb) v(xmacro.xcolumn2.xslice.xcell10.qb) v(xmacro.xcolumn2.xslice.xcell11.qb) v(xmacro.xcolumn2.xslice.xcell12.qb) v(xmacro.xcolumn2.xslice.xcell13.qb) v(xmacro.xcolumn2.xslice.xcell14.qb) v(xmacro.xcolumn2.xslice.xcell15.qb)
.save v(xmacro.xcolumn3.xslice.xcell0.q) v(xmacro.xcolumn3.xslice.xcell1.q) v(xmacro.xcolumn3.xslice.xcell2.q) v(xmacro.xcolumn3.xslice.xcell3.q) v(xmacro.xcolumn3.xslice.xcell4.q) v(xmacro.xcolumn3.xslice.xcell5.q) v(xmacro.xcolumn3.xslice.xcell6.q) v(xmacro.xcolumn3.xslice.xcell7.q) v(xmacro.xcolumn3.xslice.xcell8.q) v(xmacro.xcolumn3.xslice.xcell9.q) v(xmacro.xcolumn3.xslice.xcell10.q) v(xmacro.xcolumn3.xslice.xcell11.q) v(xmacro.xcolumn3.xslice.xcell12.q) v(xmacro.xcolumn3.xslice.xcell13.q) v(xmacro.xcolumn3.xslice.xcell14.q) v(xmacro.xcolumn3.xslice.xcell15.q)
.save v(xmacro.xcolumn3.xslice.xcell0.qb) v(xmacro.xcolumn3.xslice.xcell1.qb) v(xmacro.xcolumn3.xslice.xcell2.qb) v(xmacro.xcolumn3.xslice.xcell3.qb) v(xmacro.xcolumn3.xslice.xcell4.qb) v(xmacro.xcolumn3.xslice.xcell5.qb) v(xmacro.xcolumn3.xslice.xcell6.qb) v(xmacro.xcolumn3.xslice.xcell7.qb) v(xmacro.xcolumn3.xslice.xcell8.qb) v(xmacro.xcolumn3.xslice.xcell9.qb) v(xmacro.xcolumn3.xslice.xcell10.qb) v(xmacro.xcolumn3.xslice.xcell11.qb) v(xmacro.xcolumn3.xslice.xcell12.qb) v(xmacro.xcolumn3.xslice.xcell13.qb) v(xmacro.xcolumn3.xslice.xcell14.qb) v(xmacro.xcolumn3.xslice.xcell15.qb)
.save v(xmacro.xcolumn4.xslice.xcell0.q) v(xmacro.xcolumn4.xslice.xcell1.q) v(xmacro.xcolumn4.xslice.xcell2.q) v(xmacro.xcolumn4.xslice.xcell3.q) v(xmacro.xcolumn4.xslice.xcell4.q) v(xmacro.xcolumn4.xslice.xcell5.q) v(xmacro.xcolumn4.xslice.xcell6.q) v(xmacro.xcolumn4.xslice.xcell7.q) v(xmacro.xcolumn4.xslice.xcell8.q) v(xmacro.xcolumn4.xslice.xcell9.q) v(xmacro.xcolumn4.xslice.xcell10.q) v(xmacro.xcolumn4.xslice.xcell11.q) v(xmacro.xcolumn4.xslice.xcell12.q) v(xmacro.xcolumn4.xslice.xcell13.q) v(xmacro.xcolumn4.xslice.xcell14.q) v(xmacro.xcolumn4.xslice.xcell15.q)
.save v(xmacro.xcolumn4.xslice.xcell0.qb) v(xmacro.xcolumn4.xslice.xcell1.qb) v(xmacro.xcolumn4.xslice.xcell2.qb) v(xmacro.xcolumn4.xslice.xcell3.qb) v(xmacro.xcolumn4.xslice.xcell4.qb) v(xmacro.xcolumn4.xslice.xcell5.qb) v(xmacro.xcolumn4.xslice.xcell6.qb) v(xmacro.xcolumn4.xslice.xcell7.qb) v(xmacro.xcolumn4.xslice.xcell8.qb) v(xmacro.xcolumn4.xslice.xcell9.qb) v(xmacro.xcolumn4.xslice.xcell10.qb) v(xmacro.xcolumn4.xslice.xcell11.qb) v(xmacro.xcolumn4.xslice.xcell12.qb) v(xmacro.xcolumn4.xslice.xcell13.qb) v(xmacro.xcolumn4.xslice.xcell14.qb) v(xmacro.xcolumn4.xslice.xcell15.qb)
.save v(xmacro.xcolumn5.xslice.xcell0.q) v(xmacro.xcolumn5.xslice.xcell1.q) v(xmacro.xcolumn5.xslice.xcell2.q) v(xmacro.xcolumn5.xslice.xcell3.q) v(xmacro.xcolumn5.xslice.xcell4.q) v(xmacro.xcolumn5.xslice.xcell5.q) v(xmacro.xcolumn5.xslice.xcell6.q) v(xmacro.xcolumn5.xslice.xcell7.q) v(xmacro.xcolumn5.xslice.xcell8.q) v(xmacro.xcolumn5.xslice.xcell9.q) v(xmacro.xcolumn5.xslice.xcell10.q) v(xmacro.xcolumn5.xslice.xcell11.q) v(xmacro.xcolumn5.xslice.xcell12.q) v(xmacro.xcolumn5.xslice.xcell13.q) v(xmacro.xcolumn5.xslice.xcell14.q) v(xmacro.xcolumn5.xslice.xcell15.q)
.save v(xmacro.xcolumn5.xslice.xcell0.qb) v(xmacro.xcolumn5.xslice.xcell1.qb) v(xmacro.xcolumn5.xslice.xcell2.qb) v(xmacro.xcolumn5.xslice.xcell3.qb) v(xmacro.xcolumn5.xslice.xcell4.qb) v(xmacro.xcolumn5.xslice.xcell5.qb) v(xmacro.xcolumn5.xslice.xcell6.qb) v(xmacro.xcolumn5.xslice.xcell7.qb) v(xmacro.xcolumn5.xslice.xcell8.qb) v(xmacro.xcolumn5.xslice.xcell9.qb) v(xmacro.xcolumn5.xslice.xcell10.qb) v(xmacro.xcolumn5.xslice.xcell11.qb) v(xmacro.xcolumn5.xslice.xcell12.qb) v(xmacro.xcolumn5.xslice.xcell13.qb) v(xmacro.xcolumn5.xslice.xcell14.qb) v(xmacro.xcolumn5.xslice.xcell15.qb)
.save v(xmacro.xcolumn6.xslice.xcell0.q) v(xmacro.xcolumn6.xslice.xcell1.q) v(xmacro.xcolumn6.xslice.xcell2.q) v(xmacro.xcolumn6.xslice.xcell3.q) v(xmacro.xcolumn6.xslice.xcell4.q) v(xmacro.xcolumn6.xslice.xcell5.q) v(xmacro.xcolumn6.xslice.xcell6.q) v(xmacro.xcolumn6.xslice.xcell7.q) v(xmacro.xcolumn6.xslice.xcell8.q) v(xmacro.xcolumn6.xslice.xcell9.q) v(xmacro.xcolumn6.xslice.xcell10.q) v(xmacro.xcolumn6.xslice.xcell11.q) v(xmacro.xcolumn6.xslice.xcell12.q) v(xmacro.xcolumn6.xslice.xcell13.q) v(xmacro.xcolumn6.xslice.xcell14.q) v(xmacro.xcolumn6.xslice.xcell15.q)
.save v(xmacro.xcolumn6.xslice.xcell0.qb) v(xmacro.xcolumn6.xslice.xcell1.qb) v(xmacro.xcolumn6.xslice.xcell2.qb) v(xmacro.xcolumn6.xslice.xcell3.qb) v(xmacro.xcolumn6.xslice.xcell4.qb) v(xmacro.xcolumn6.xslice.xcell5.qb) v(xmacro.xcolumn6.xslice.xcell6.qb) v(xmacro.xcolumn6.xslice.xcell7.qb) v(xmacro.xcolumn6.xslice.xcell8.qb) v(xmacro.xcolumn6.xslice.xcell9.qb) v(xmacro.xcolumn6.xslice.xcell10.qb) v(xmacro.xcolumn6.xslice.xcell11.qb) v(xmacro.xcolumn6.xslice.xcell12.qb) v(xmacro.xcolumn6.xslice.xcell13.qb) v(xmacro.xcolumn6.xslice.xcell14.qb) v(xmacro.xcolumn6.xslice.xcell15.qb)
.save v(xmacro.xcolumn7.xslice.xcell0.q) v(xmacro.xcolumn7.xslice.xcell1.q) v(xmacro.xcolumn7.xslice.xcell2.q) v(xmacro.xcolumn7.xslice.xcell3.q) v(xmacro.xcolumn7.xslice.xcell4.q) v(xmacro.xcolumn7.xslice.xcell5.q) v(xmacro.xcolumn7.xslice.xcell6.q) v(xmacro.xcolumn7.xslice.xcell7.q) v(xmacro.xcolumn7.xslice.xcell8.q) v(xmacro.xcolumn7.xslice.xcell9.q) v(xmacro.xcolumn7.xslice.xcell10.q) v(xmacro.xcolumn7.xslice.xcell11.q) v(xmacro.xcolumn7.xslice.xcell12.q) v(xmacro.xcolumn7.xslice.xcell13.q) v(xmacro.xcolumn7.xslice.xcell14.q) v(xmacro.xcolumn7.xslice.xcell15.q)
.save v(xmacro.xcolumn7.xslice.xcell0.qb) v(xmacro.xcolumn7.xslice.xcell1.qb) v(xmacro.xcolumn7.xslice.xcell2.qb) v(xmacro.xcolumn7.xslice.xcell3.qb) v(xmacro.xcolumn7.xslice.xcell4.qb) v(xmacro.xcolumn7.xslice.xcell5.qb) v(xmacro.xcolumn7.xslice.xcell6.qb) v(xmacro.xcolumn7.xslice.xcell7.qb) v(xmacro.xcolumn7.xslice.xcell8.qb) v(xmacro.xcolumn7.xslice.xcell9.qb) v(xmacro.xcolumn7.xslice.xcell10.qb) v(xmacro.xcolumn7.xslice.xcell11.qb) v(xmacro.xcolumn7.xslice.xcell12.qb) v(xmacro.xcolumn7.xslice.xcell13.qb) v(xmacro.xcolumn7.xslice.xcell14.qb) v(xmacro.xcolumn7.xslice.xcell15.qb)
.save v(xmacro.xcolumn8.xslice.xcell0.q) v(xmacro.xcolumn8.xslice.xcell1.q) v(xmacro.xcolumn8.xslice.xcell2.q) v(xmacro.xcolumn8.xslice.xcell3.q) v(xmacro.xcolumn8.xslice.xcell4.q) v(xmacro.xcolumn8.xslice.xcell5.q) v(xmacro.xcolumn8.xslice.xcell6.q) v(xmacro.xcolumn8.xslice.xcell7.q) v(xmacro.xcolumn8.xslice.xcell8.q) v(xmacro.xcolumn8.xslice.xcell9.q) v(xmacro.xcolumn8.xslice.xcell10.q) v(xmacro.xcolumn8.xslice.xcell11.q) v(xmacro.xcolumn8.xslice.xcell12.q) v(xmacro.xcolumn8.xslice.xcell13.q) v(xmacro.xcolumn8.xslice.xcell14.q) v(xmacro.xcolumn8.xslice.xcell15.q)
.save v(xmacro.xcolumn8.xslice.xcell0.qb) v(xmacro.xcolumn8.xslice.xcell1.qb) v(xmacro.xcolumn8.xslice.xcell2.qb) v(xmacro.xcolumn8.xslice.xcell3.qb) v(xmacro.xcolumn8.xslice.xcell4.qb) v(xmacro.xcolumn8.xslice.xcell5.qb) v(xmacro.xcolumn8.xslice.xcell6.qb) v(xmacro.xcolumn8.xslice.xcell7.qb) v(xmacro.xcolumn8.xslice.xcell8.qb) v(xmacro.xcolumn8.xslice.xcell9.qb) v(xmacro.xcolumn8.xslice.xcell10.qb) v(xmacro.xcolumn8.xslice.xcell11.qb) v(xmacro.xcolumn8.xslice.xcell12.qb) v(xmacro.xcolumn8.xslice.xcell13.qb) v(xmacro.xcolumn8.xslice.xcell14.qb) v(xmacro.xcolumn8.xslice.xcell15.qb)
.save v(xmacro.xcolumn9.xslice.xcell0.q) v(xmacro.xcolumn9.xslice.xcell1.q) v(xmacro.xcolumn9.xslice.xcell2.q) v(xmacro.xcolumn9.xslice.xcell3.q) v(xmacro.xcolumn9.xslice.xcell4.q) v(xmacro.xcolumn9.xslice.xcell5.q) v(xmacro.xcolumn9.xslice.xcell6.q) v(xmacro.xcolumn9.xslice.xcell7.q) v(xmacro.xcolumn9.xslice.xcell8.q) v(xmacro.xcolumn9.xslice.xcell9.q) v(xmacro.xcolumn9.xslice.xcell10.q) v(xmacro.xcolumn9.xslice.xcell11.q) v(xmacro.xcolumn9.xslice.xcell12.q) v(xmacro.xcolumn9.xslice.xcell13.q) v(xmacro.xcolumn9.xslice.xcell14.q) v(xmacro.xcolumn9.xslice.xcell15.q)
.save v(xmacro.xcolumn9.xslice.xcell0.qb) v(xmacro.xcolumn9.xslice.xcell1.qb) v(xmacro.xcolumn9.xslice.xcell2.qb) v(xmacro.xcolumn9.xslice.xcell3.qb) v(xmacro.xcolumn9.xslice.xcell4.qb) v(xmacro.xcolumn9.xslice.xcell5.qb) v(xmacro.xcolumn9.xslice.xcell6.qb) v(xmacro.xcolumn9.xslice.xcell7.qb) v(xmacro.xcolumn9.xslice.xcell8.qb) v(xmacro.xcolumn9.xslice.xcell9.qb) v(xmacro.xcolumn9.xslice.xcell10.qb) v(xmacro.xcolumn9.xslice.xcell11.qb) v(xmacro.xcolumn9.xslice.xcell12.qb) v(xmacro.xcolumn9.xslice.xcell13.qb) v(xmacro.xcolumn9.xslice.xcell14.qb) v(xmacro.xcolumn9.xslice.xcell15.qb)
.save v(xmacro.xcolumn10.xslice.xcell0.q) v(xmacro.xcolumn10.xslice.xcell1.q) v(xmacro.xcolumn10.xslice.xcell2.q) v(xmacro.xcolumn10.xslice.xcell3.q) v(xmacro.xcolumn10.xslice.xcell4.q) v(xmacro.xcolumn10.xslice.xcell5.q) v(xmacro.xcolumn10.xslice.xcell6.q) v(xmacro.xcolumn10.xslice.xcell7.q) v(xmacro.xcolumn10.xslice.xcell8.q) v(xmacro.xcolumn10.xslice.xcell9.q) v(xmacro.xcolumn10.xslice.xcell10.q) v(xmacro.xcolumn10.xslice.xcell11.q) v(xmacro.xcolumn10.xslice.xcell12.q) v(xmacro.xcolumn10.xslice.xcell13.q) v(xmacro.xcolumn10.xslice.xcell14.q) v(xmacro.xcolumn10.xslice.xcell15.q)
.save v(xmacro.xcolumn10.xslice.xcell0.qb) v(xmacro.xcolumn10.xslice.xcell1.qb) v(xmacro.xcolumn10.xslice.xcell2.qb) v(xmacro.xcolumn10.xslice.xcell3.qb) v(xmacro.xcolumn10.xslice.xcell4.qb) v(xmacro.xcolumn10.xslice.xcell5.qb) v(xmacro.xcolumn10.xslice.xcell6.qb) v(xmacro.xcolumn10.xslice.xcell7.qb) v(xmacro.xcolumn10.xslice.xcell8.qb) v(xmacro.xcolumn10.xslice.xcell9.qb) v(xmacro.xcolumn10.xslice.xcell10.qb) v(xmacro.xcolumn10.xslice.xcell11.qb) v(xmacro.xcolumn10.xslice.xcell12.qb) v(xmacro.xcolumn10.xslice.xcell13.qb) v(xmacro.xcolumn10.xslice.xcell14.qb) v(xmacro.xcolumn10.xslice.xcell15.qb)
.save v(xmacro.xcolumn11.xslice.xcell0.q) v(xmacro.xcolumn11.xslice.xcell1.q) v(xmacro.xcolumn11.xslice.xcell2.q) v(xmacro.xcolumn11.xslice.xcell3.q) v(xmacro.xcolumn11.xslice.xcell4.q) v(xmacro.xcolumn11.xslice.xcell5.q) v(xmacro.xcolumn11.xslice.xcell6.q) v(xmacro.xcolumn11.xslice.xcell7.q) v(xmacro.xcolumn11.xslice.xcell8.q) v(xmacro.xcolumn11.xslice.xcell9.q) v(xmacro.xcolumn11.xslice.xcell10.q) v(xmacro.xcolumn11.xslice.xcell11.q) v(xmacro.xcolumn11.xslice.xcell12.q) v(xmacro.xcolumn11.xslice.xcell13.q) v(xmacro.xcolumn11.xslice.xcell14.q) v(xmacro.xcolumn11.xslice.xcell15.q)
.save v(xmacro.xcolumn11.xslice.xcell0.qb) v(xmacro.xcolumn11.xslice.xcell1.qb) v(xmacro.xcolumn11.xslice.xcell2.qb) v(xmacro.xcolumn11.xslice.xcell3.qb) v(xmacro.xcolumn11.xslice.xcell4.qb) v(xmacro.xcolumn11.xslice.xcell5.qb) v(xmacro.xcolumn11.xslice.xcell6.qb) v(xmacro.xcolumn11.xslice.xcell7.qb) v(xmacro.xcolumn11.xslice.xcell8.qb) v(xmacro.xcolumn11.xslice.xcell9.qb) v(xmacro.xcolumn11.xslice.xcell10.qb) v(xmacro.xcolumn11.xslice.xcell11.qb) v(xmacro.xcolumn11.xslice.xcell12.qb) v(xmacro.xcolumn11.xslice.xcell13.qb) v(xmacro.xcolumn11.xslice.xcell14.qb) v(xmacro.xcolumn11.xslice.xcell15.qb)
.save v(xmacro.xcolumn12.xslice.xcell0.q) v(xmacro.xcolumn12.xslice.xcell1.q) v(xmacro.xcolumn12.xslice.xcell2.q) v(xmacro.xcolumn12.xslice.xcell3.q) v(xmacro.xcolumn12.xslice.xcell4.q) v(xmacro.xcolumn12.xslice.xcell5.q) v(xmacro.xcolumn12.xslice.xcell6.q) v(xmacro.xcolumn12.xslice.xcell7.q) v(xmacro.xcolumn12.xslice.xcell8.q) v(xmacro.xcolumn12.xslice.xcell9.q) v(xmacro.xcolumn12.xslice.xcell10.q) v(xmacro.xcolumn12.xslice.xcell11.q) v(xmacro.xcolumn12.xslice.xcell12.q) v(xmacro.xcolumn12.xslice.xcell13.q) v(xmacro.xcolumn12.xslice.xcell14.q) v(xmacro.xcolumn12.xslice.xcell15.q)
.save v(xmacro.xcolumn12.xslice.xcell0.qb) v(xmacro.xcolumn12.xslice.xcell1.qb) v(xmacro.xcolumn12.xslice.xcell2.qb) v(xmacro.xcolumn12.xslice.xcell3.qb) v(xmacro.xcolumn12.xslice.xcell4.qb) v(xmacro.xcolumn12.xslice.xcell5.qb) v(xmacro.xcolumn12.xslice.xcell6.qb) v(xmacro.xcolumn12.xslice.xcell7.qb) v(xmacro.xcolumn12.xslice.xcell8.qb) v(xmacro.xcolumn12.xslice.xcell9.qb) v(xmacro.xcolumn12.xslice.xcell10.qb) v(xmacro.xcolumn12.xslice.xcell11.qb) v(xmacro.xcolumn12.xslice.xcell12.qb) v(xmacro.xcolumn12.xslice.xcell13.qb) v(xmacro.xcolumn12.xslice.xcell14.qb) v(xmacro.xcolumn12.xslice.xcell15.qb)
.save v(xmacro.xcolumn13.xslice.xcell0.q) v(xmacro.xcolumn13.xslice.xcell1.q) v(xmacro.xcolumn13.xslice.xcell2.q) v(xmacro.xcolumn13.xslice.xcell3.q) v(xmacro.xcolumn13.xslice.xcell4.q) v(xmacro.xcolumn13.xslice.xcell5.q) v(xmacro.xcolumn13.xslice.xcell6.q) v(xmacro.xcolumn13.xslice.xcell7.q) v(xmacro.xcolumn13.xslice.xcell8.q) v(xmacro.xcolumn13.xslice.xcell9.q) v(xmacro.xcolumn13.xslice.xcell10.q) v(xmacro.xcolumn13.xslice.xcell11.q) v(xmacro.xcolumn13.xslice.xcell12.q) v(xmacro.xcolumn13.xslice.xcell13.q) v(xmacro.xcolumn13.xslice.xcell14.q) v(xmacro.xcolumn13.xslice.xcell15.q)
.save v(xmacro.xcolumn13.xslice.xcell0.qb) v(xmacro.xcolumn13.xslice.xcell1.qb) v(xmacro.xcolumn13.xslice.xcell2.qb) v(xmacro.xcolumn13.xslice.xcell3.qb) v(xmacro.xcolumn13.xslice.xcell4.qb) v(xmacro.xcolumn13.xslice.xcell5.qb) v(xmacro.xcolumn13.xslice.xcell6.qb) v(xmacro.xcolumn13.xslice.xcell7.qb) v(xmacro.xcolumn13.xslice.xcell8.qb) v(xmacro.xcolumn13.xslice.xcell9.qb) v(xmacro.xcolumn13.xslice.xcell10.qb) v(xmacro.xcolumn13.xslice.xcell11.qb) v(xmacro.xcolumn13.xslice.xcell12.qb) v(xmacro.xcolumn13.xslice.xcell13.qb) v(xmacro.xcolumn13.xslice.xcell14.qb) v(xmacro.xcolumn13.xslice.xcell15.qb)
.save v(xmacro.xcolumn14.xslice.xcell0.q) v(xmacro.xcolumn14.xslice.xcell1.q) v(xmacro.xcolumn14.xslice.xcell2.q) v(xmacro.xcolumn14.xslice.xcell3.q) v(xmacro.xcolumn14.xslice.xcell4.q) v(xmacro.xcolumn14.xslice.xcell5.q) v(xmacro.xcolumn14.xslice.xcell6.q) v(xmacro.xcolumn14.xslice.xcell7.q) v(xmacro.xcolumn14.xslice.xcell8.q) v(xmacro.xcolumn14.xslice.xcell9.q) v(xmacro.xcolumn14.xslice.xcell10.q) v(xmacro.xcolumn14.xslice.xcell11.q) v(xmacro.xcolumn14.xslice.xcell12.q) v(xmacro.xcolumn14.xslice.xcell13.q) v(xmacro.xcolumn14.xslice.xcell14.q) v(xmacro.xcolumn14.xslice.xcell15.q)
.save v(xmacro.xcolumn14.xslice.xcell0.qb) v(xmacro.xcolumn14.xslice.xcell1.qb) v(xmacro.xcolumn14.xslice.xcell2.qb) v(xmacro.xcolumn14.xslice.xcell3.qb) v(xmacro.xcolumn14.xslice.xcell4.qb) v(xmacro.xcolumn14.xslice.xcell5.qb) v(xmacro.xcolumn14.xslice.xcell6.qb) v(xmacro.xcolumn14.xslice.xcell7.qb) v(xmacro.xcolumn14.xslice.xcell8.qb) v(xmacro.xcolumn14.xslice.xcell9.qb) v(xmacro.xcolumn14.xslice.xcell10.qb) v(xmacro.xcolumn14.xslice.xcell11.qb) v(xmacro.xcolumn14.xslice.xcell12.qb) v(xmacro.xcolumn14.xslice.xcell13.qb) v(xmacro.xcolumn14.xslice.xcell14.qb) v(xmacro.xcolumn14.xslice.xcell15.qb)
.save v(xmacro.xcolumn15.xslice.xcell0.q) v(xmacro.xcolumn15.xslice.xcell1.q) v(xmacro.xcolumn15.xslice.xcell2.q) v(xmacro.xcolumn15.xslice.xcell3.q) v(xmacro.xcolumn15.xslice.xcell4.q) v(xmacro.xcolumn15.xslice.xcell5.q) v(xmacro.xcolumn15.xslice.xcell6.q) v(xmacro.xcolumn15.xslice.xcell7.q) v(xmacro.xcolumn15.xslice.xcell8.q) v(xmacro.xcolumn15.xslice.xcell9.q) v(xmacro.xcolumn15.xslice.xcell10.q) v(xmacro.xcolumn15.xslice.xcell11.q) v(xmacro.xcolumn15.xslice.xcell12.q) v(xmacro.xcolumn15.xslice.xcell13.q) v(xmacro.xcolumn15.xslice.xcell14.q) v(xmacro.xcolumn15.xslice.xcell15.q)
.save v(xmacro.xcolumn15.xslice.xcell0.qb) v(xmacro.xcolumn15.xslice.xcell1.qb) v(xmacro.xcolumn15.xslice.xcell2.qb) v(xmacro.xcolumn15.xslice.xcell3.qb) v(xmacro.xcolumn15.xslice.xcell4.qb) v(xmacro.xcolumn15.xslice.xcell5.qb) v(xmacro.xcolumn15.xslice.xcell6.qb) v(xmacro.xcolumn15.xslice.xcell7.qb) v(xmacro.xcolumn15.xslice.xcell8.qb) v(xmacro.xcolumn15.xslice.xcell9.qb) v(xmacro.xcolumn15.xslice.xcell10.qb) v(xmacro.xcolumn15.xslice.xcell11.qb) v(xmacro.xcolumn15.xslice.xcell12.qb) v(xmacro.xcolumn15.xslice.xcell13.qb) v(xmacro.xcolumn15.xslice.xcell14.qb) v(xmacro.xcolumn15.xslice.xcell15.qb)

* trtol=2 as in the macro bench, and KLU, which forces the lines faster than the default solver
.option trtol=2 klu

.control
tran 0.5n 200n
rusage all
let last = length(time) - 1
if time[last] lt 199e-9
  echo "standby: transient stopped early"
  quit 1
end

* count the cells between the rails at the end, and those off their stripe at either end
* A missing node leaves a cell uncounted, so it is reported rather than skipped.
let half = v(vdd)[last] / 2
let resolved = 0
let held = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let stripe = 2 * ($column % 2) - 1
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split = v(xmacro.xcolumn{$column}.xslice.xcell{$row}.q) - v(xmacro.xcolumn{$column}.xslice.xcell{$row}.qb)
    let resolved = resolved + (abs(split[last]) ge half)
    let held = held + ((stripe * split[0] gt half) and (stripe * split[last] gt half))
    unlet split
  end
end
let unset_cells = 256 - resolved
let stripe_errors = 256 - held
echo "unset_cells = $&unset_cells"
echo "stripe_errors = $&stripe_errors"
if unset_cells gt 0
  echo "standby: $&unset_cells cells between the rails at the end of the run"
  quit 1
end
if stripe_errors gt 0
  echo "standby: $&stripe_errors cells off their stripe at the start or the end of the run"
  quit 1
end

* every supply and bias pin, averaged over the last 100 ns of standby
* Each pin's current is averaged before its magnitude is taken, because the
* trapezoidal rule leaves a ringing of over 100 uA on the ideal supply, which
* an average of the magnitude would count as leakage.
meas tran leak_vdd avg i(vdd) from=100n to=200n
meas tran leak_vbp avg i(vbp) from=100n to=200n
meas tran leak_vbn avg i(vbn) from=100n to=200n
meas tran leak_vref avg i(vref) from=100n to=200n
let leak = abs(leak_vdd) + abs(leak_vbp) + abs(leak_vbn) + abs(leak_vref)
let leak_ua = leak * 1e6
echo "leak_ua = $&leak_ua"

* each block's share of the supply, drawn from VDD
meas tran leak_array avg i(varray) from=100n to=200n
meas tran leak_assist avg i(vassist_cells) from=100n to=200n
meas tran leak_drivers avg i(vdrivers) from=100n to=200n
meas tran leak_bias avg i(vbias_switches) from=100n to=200n
meas tran leak_flops avg i(vflops) from=100n to=200n
meas tran leak_sense avg i(vsense) from=100n to=200n
meas tran leak_reference avg i(vreference) from=100n to=200n
meas tran leak_control avg i(vcontrol) from=100n to=200n
meas tran leak_decoder avg i(vdecoder) from=100n to=200n
let leak_array_ua = leak_array * 1e6
let leak_assist_ua = leak_assist * 1e6
let leak_drivers_ua = leak_drivers * 1e6
let leak_bias_ua = leak_bias * 1e6
let leak_flops_ua = leak_flops * 1e6
let leak_sense_ua = leak_sense * 1e6
let leak_reference_ua = leak_reference * 1e6
let leak_control_ua = leak_control * 1e6
let leak_decoder_ua = leak_decoder * 1e6
let leak_vbp_ua = abs(leak_vbp) * 1e6
let leak_vbn_ua = abs(leak_vbn) * 1e6
let leak_vref_ua = abs(leak_vref) * 1e6
echo "leak_array_ua = $&leak_array_ua"
echo "leak_assist_ua = $&leak_assist_ua"
echo "leak_drivers_ua = $&leak_drivers_ua"
echo "leak_bias_ua = $&leak_bias_ua"
echo "leak_flops_ua = $&leak_flops_ua"
echo "leak_sense_ua = $&leak_sense_ua"
echo "leak_reference_ua = $&leak_reference_ua"
echo "leak_control_ua = $&leak_control_ua"
echo "leak_decoder_ua = $&leak_decoder_ua"
echo "leak_vbp_ua = $&leak_vbp_ua"
echo "leak_vbn_ua = $&leak_vbn_ua"
echo "leak_vref_ua = $&leak_vref_ua"

* check that the blocks add up to the total
let blocks_ua = leak_array_ua + leak_assist_ua + leak_drivers_ua + leak_bias_ua + leak_flops_ua + leak_sense_ua
let blocks_ua = blocks_ua + leak_reference_ua + leak_control_ua + leak_decoder_ua
let blocks_ua = blocks_ua + leak_vbp_ua + leak_vbn_ua + leak_vref_ua
let blocks_error_pct = 100 * abs(blocks_ua - leak_ua) / leak_ua
echo "blocks_error_pct = $&blocks_error_pct"
if blocks_error_pct gt 1
  echo "standby: the blocks add up to $&blocks_ua uA against $&leak_ua uA"
  quit 1
end
.endc
.end
