* polarbias_sram

.subckt polarbias_sram VDD VSS VBP VBN VREF CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CODE2 CODE1 CODE0 FULL ASSIST

* timing and address capture
xcontrol CLK CE WE FULL ASSIST A0 A1 A2 A3 AQ0 AQ1 AQ2 AQ3 WEN REN DRVEN FULLQ BIASEN RZ
+ WLWR WLRD PCHL RDEN PCHGB SAE CEQ VDD VSS control
xdecoder AQ0 AQ1 AQ2 AQ3 WEN REN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS row_decoder

* write swing
xreference CEQ CODE2 CODE1 CODE0 VBP VG VDD VSS swing_reference

* columns
xcolumn0 CLK D0 Q0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn1 CLK D1 Q1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn2 CLK D2 Q2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn3 CLK D3 Q3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn4 CLK D4 Q4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn5 CLK D5 Q5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn6 CLK D6 Q6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn7 CLK D7 Q7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn8 CLK D8 Q8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn9 CLK D9 Q9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn10 CLK D10 Q10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn11 CLK D11 Q11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn12 CLK D12 Q12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn13 CLK D13 Q13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn14 CLK D14 Q14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column
xcolumn15 CLK D15 Q15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS column

* row wires across 16 column pitches of about 4 um
cwwl0 WWL0 VSS 10f
crwl0 RWL0 VSS 10f
cwwl1 WWL1 VSS 10f
crwl1 RWL1 VSS 10f
cwwl2 WWL2 VSS 10f
crwl2 RWL2 VSS 10f
cwwl3 WWL3 VSS 10f
crwl3 RWL3 VSS 10f
cwwl4 WWL4 VSS 10f
crwl4 RWL4 VSS 10f
cwwl5 WWL5 VSS 10f
crwl5 RWL5 VSS 10f
cwwl6 WWL6 VSS 10f
crwl6 RWL6 VSS 10f
cwwl7 WWL7 VSS 10f
crwl7 RWL7 VSS 10f
cwwl8 WWL8 VSS 10f
crwl8 RWL8 VSS 10f
cwwl9 WWL9 VSS 10f
crwl9 RWL9 VSS 10f
cwwl10 WWL10 VSS 10f
crwl10 RWL10 VSS 10f
cwwl11 WWL11 VSS 10f
crwl11 RWL11 VSS 10f
cwwl12 WWL12 VSS 10f
crwl12 RWL12 VSS 10f
cwwl13 WWL13 VSS 10f
crwl13 RWL13 VSS 10f
cwwl14 WWL14 VSS 10f
crwl14 RWL14 VSS 10f
cwwl15 WWL15 VSS 10f
crwl15 RWL15 VSS 10f

* control wires along the 16 columns
cwwlwr WLWR VSS 20f
cwwlrd WLRD VSS 20f
cwpchl PCHL VSS 20f
cwrden RDEN VSS 20f
cwsae SAE VSS 20f
cwpchgb PCHGB VSS 20f
cwdrven DRVEN VSS 20f
cwfullq FULLQ VSS 20f
cwbiasen BIASEN VSS 20f
cwrz RZ VSS 20f
cwvg VG VSS 20f

.ends polarbias_sram
