* column

.subckt column CLK D Q WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN SAE PCHGB DRVEN FULLQ BIASEN RZ VG VBP VBN VREF VDD VSS

* data capture
xdata CLK D VSS VSS VDD VDD DQ sky130_fd_sc_hd__dfxtp_1

* write path
xdriver DQ DRVEN FULLQ RZ VG GWBL_NEAR GWBLB_NEAR VDD VSS write_driver
xbias DQ BIASEN VSSL VSSR VBP VBN VDD VSS bias_switch

* global lines: 512-row wire and 31 further local blocks as one pi section,
* the slice at the far end
cgwbln GWBL_NEAR VSS 165f
rgwbl GWBL_NEAR GWBL 1.5k
cgwblf GWBL VSS 165f
cgwblbn GWBLB_NEAR VSS 165f
rgwblb GWBLB_NEAR GWBLB 1.5k
cgwblbf GWBLB VSS 165f
cgrbln GRBL_NEAR VSS 165f
rgrbl GRBL_NEAR GRBL 1.5k
cgrblf GRBL VSS 165f

* local block
xslice GWBL GWBLB GRBL WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WLWR WLRD PCHL RDEN VSSL VSSR VDD VSS slice

* read path
xsense GRBL_NEAR VREF SAE PCHGB Q VDD VSS sense_amp

.ends column
