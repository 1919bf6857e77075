* row_decoder

.subckt row_decoder AQ0 AQ1 AQ2 AQ3 WEN REN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS

* address complements
xain0 AQ0 VSS VSS VDD VDD AN0 sky130_fd_sc_hd__inv_1
xain1 AQ1 VSS VSS VDD VDD AN1 sky130_fd_sc_hd__inv_1
xain2 AQ2 VSS VSS VDD VDD AN2 sky130_fd_sc_hd__inv_1
xain3 AQ3 VSS VSS VDD VDD AN3 sky130_fd_sc_hd__inv_1

* predecode of A1:A0 and A3:A2, one-hot
xplo0 AN0 AN1 VSS VSS VDD VDD PLO0 sky130_fd_sc_hd__and2_1
xplo1 AQ0 AN1 VSS VSS VDD VDD PLO1 sky130_fd_sc_hd__and2_1
xplo2 AN0 AQ1 VSS VSS VDD VDD PLO2 sky130_fd_sc_hd__and2_1
xplo3 AQ0 AQ1 VSS VSS VDD VDD PLO3 sky130_fd_sc_hd__and2_1
xphi0 AN2 AN3 VSS VSS VDD VDD PHI0 sky130_fd_sc_hd__and2_1
xphi1 AQ2 AN3 VSS VSS VDD VDD PHI1 sky130_fd_sc_hd__and2_1
xphi2 AN2 AQ3 VSS VSS VDD VDD PHI2 sky130_fd_sc_hd__and2_1
xphi3 AQ2 AQ3 VSS VSS VDD VDD PHI3 sky130_fd_sc_hd__and2_1

* word-line drivers; inv_2 drives 16 cells and the row wire (about 45 fF) in under 100 ps
xwn0 PLO0 PHI0 WEN VSS VSS VDD VDD WN0 sky130_fd_sc_hd__nand3_1
xwd0 WN0 VSS VSS VDD VDD WWL0 sky130_fd_sc_hd__inv_2
xwn1 PLO1 PHI0 WEN VSS VSS VDD VDD WN1 sky130_fd_sc_hd__nand3_1
xwd1 WN1 VSS VSS VDD VDD WWL1 sky130_fd_sc_hd__inv_2
xwn2 PLO2 PHI0 WEN VSS VSS VDD VDD WN2 sky130_fd_sc_hd__nand3_1
xwd2 WN2 VSS VSS VDD VDD WWL2 sky130_fd_sc_hd__inv_2
xwn3 PLO3 PHI0 WEN VSS VSS VDD VDD WN3 sky130_fd_sc_hd__nand3_1
xwd3 WN3 VSS VSS VDD VDD WWL3 sky130_fd_sc_hd__inv_2
xwn4 PLO0 PHI1 WEN VSS VSS VDD VDD WN4 sky130_fd_sc_hd__nand3_1
xwd4 WN4 VSS VSS VDD VDD WWL4 sky130_fd_sc_hd__inv_2
xwn5 PLO1 PHI1 WEN VSS VSS VDD VDD WN5 sky130_fd_sc_hd__nand3_1
xwd5 WN5 VSS VSS VDD VDD WWL5 sky130_fd_sc_hd__inv_2
xwn6 PLO2 PHI1 WEN VSS VSS VDD VDD WN6 sky130_fd_sc_hd__nand3_1
xwd6 WN6 VSS VSS VDD VDD WWL6 sky130_fd_sc_hd__inv_2
xwn7 PLO3 PHI1 WEN VSS VSS VDD VDD WN7 sky130_fd_sc_hd__nand3_1
xwd7 WN7 VSS VSS VDD VDD WWL7 sky130_fd_sc_hd__inv_2
xwn8 PLO0 PHI2 WEN VSS VSS VDD VDD WN8 sky130_fd_sc_hd__nand3_1
xwd8 WN8 VSS VSS VDD VDD WWL8 sky130_fd_sc_hd__inv_2
xwn9 PLO1 PHI2 WEN VSS VSS VDD VDD WN9 sky130_fd_sc_hd__nand3_1
xwd9 WN9 VSS VSS VDD VDD WWL9 sky130_fd_sc_hd__inv_2
xwn10 PLO2 PHI2 WEN VSS VSS VDD VDD WN10 sky130_fd_sc_hd__nand3_1
xwd10 WN10 VSS VSS VDD VDD WWL10 sky130_fd_sc_hd__inv_2
xwn11 PLO3 PHI2 WEN VSS VSS VDD VDD WN11 sky130_fd_sc_hd__nand3_1
xwd11 WN11 VSS VSS VDD VDD WWL11 sky130_fd_sc_hd__inv_2
xwn12 PLO0 PHI3 WEN VSS VSS VDD VDD WN12 sky130_fd_sc_hd__nand3_1
xwd12 WN12 VSS VSS VDD VDD WWL12 sky130_fd_sc_hd__inv_2
xwn13 PLO1 PHI3 WEN VSS VSS VDD VDD WN13 sky130_fd_sc_hd__nand3_1
xwd13 WN13 VSS VSS VDD VDD WWL13 sky130_fd_sc_hd__inv_2
xwn14 PLO2 PHI3 WEN VSS VSS VDD VDD WN14 sky130_fd_sc_hd__nand3_1
xwd14 WN14 VSS VSS VDD VDD WWL14 sky130_fd_sc_hd__inv_2
xwn15 PLO3 PHI3 WEN VSS VSS VDD VDD WN15 sky130_fd_sc_hd__nand3_1
xwd15 WN15 VSS VSS VDD VDD WWL15 sky130_fd_sc_hd__inv_2
xrn0 PLO0 PHI0 REN VSS VSS VDD VDD RN0 sky130_fd_sc_hd__nand3_1
xrd0 RN0 VSS VSS VDD VDD RWL0 sky130_fd_sc_hd__inv_2
xrn1 PLO1 PHI0 REN VSS VSS VDD VDD RN1 sky130_fd_sc_hd__nand3_1
xrd1 RN1 VSS VSS VDD VDD RWL1 sky130_fd_sc_hd__inv_2
xrn2 PLO2 PHI0 REN VSS VSS VDD VDD RN2 sky130_fd_sc_hd__nand3_1
xrd2 RN2 VSS VSS VDD VDD RWL2 sky130_fd_sc_hd__inv_2
xrn3 PLO3 PHI0 REN VSS VSS VDD VDD RN3 sky130_fd_sc_hd__nand3_1
xrd3 RN3 VSS VSS VDD VDD RWL3 sky130_fd_sc_hd__inv_2
xrn4 PLO0 PHI1 REN VSS VSS VDD VDD RN4 sky130_fd_sc_hd__nand3_1
xrd4 RN4 VSS VSS VDD VDD RWL4 sky130_fd_sc_hd__inv_2
xrn5 PLO1 PHI1 REN VSS VSS VDD VDD RN5 sky130_fd_sc_hd__nand3_1
xrd5 RN5 VSS VSS VDD VDD RWL5 sky130_fd_sc_hd__inv_2
xrn6 PLO2 PHI1 REN VSS VSS VDD VDD RN6 sky130_fd_sc_hd__nand3_1
xrd6 RN6 VSS VSS VDD VDD RWL6 sky130_fd_sc_hd__inv_2
xrn7 PLO3 PHI1 REN VSS VSS VDD VDD RN7 sky130_fd_sc_hd__nand3_1
xrd7 RN7 VSS VSS VDD VDD RWL7 sky130_fd_sc_hd__inv_2
xrn8 PLO0 PHI2 REN VSS VSS VDD VDD RN8 sky130_fd_sc_hd__nand3_1
xrd8 RN8 VSS VSS VDD VDD RWL8 sky130_fd_sc_hd__inv_2
xrn9 PLO1 PHI2 REN VSS VSS VDD VDD RN9 sky130_fd_sc_hd__nand3_1
xrd9 RN9 VSS VSS VDD VDD RWL9 sky130_fd_sc_hd__inv_2
xrn10 PLO2 PHI2 REN VSS VSS VDD VDD RN10 sky130_fd_sc_hd__nand3_1
xrd10 RN10 VSS VSS VDD VDD RWL10 sky130_fd_sc_hd__inv_2
xrn11 PLO3 PHI2 REN VSS VSS VDD VDD RN11 sky130_fd_sc_hd__nand3_1
xrd11 RN11 VSS VSS VDD VDD RWL11 sky130_fd_sc_hd__inv_2
xrn12 PLO0 PHI3 REN VSS VSS VDD VDD RN12 sky130_fd_sc_hd__nand3_1
xrd12 RN12 VSS VSS VDD VDD RWL12 sky130_fd_sc_hd__inv_2
xrn13 PLO1 PHI3 REN VSS VSS VDD VDD RN13 sky130_fd_sc_hd__nand3_1
xrd13 RN13 VSS VSS VDD VDD RWL13 sky130_fd_sc_hd__inv_2
xrn14 PLO2 PHI3 REN VSS VSS VDD VDD RN14 sky130_fd_sc_hd__nand3_1
xrd14 RN14 VSS VSS VDD VDD RWL14 sky130_fd_sc_hd__inv_2
xrn15 PLO3 PHI3 REN VSS VSS VDD VDD RN15 sky130_fd_sc_hd__nand3_1
xrd15 RN15 VSS VSS VDD VDD RWL15 sky130_fd_sc_hd__inv_2

.ends row_decoder
