* slice

.subckt slice GWBL GWBLB GRBL WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WLWR WLRD PCHL RDEN VSSL VSSR VDD VSS

* assist cell at the bottom of the local block
xassist GWBL GWBLB GRBL LWBL LWBLB LRBL WLWR WLRD PCHL RDEN VSSL VSSR VSSRD VDD VSS assist

* 16 cells on the local lines
xcell0 WWL0 RWL0 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell1 WWL1 RWL1 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell2 WWL2 RWL2 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell3 WWL3 RWL3 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell4 WWL4 RWL4 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell5 WWL5 RWL5 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell6 WWL6 RWL6 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell7 WWL7 RWL7 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell8 WWL8 RWL8 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell9 WWL9 RWL9 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell10 WWL10 RWL10 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell11 WWL11 RWL11 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell12 WWL12 RWL12 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell13 WWL13 RWL13 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell14 WWL14 RWL14 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t
xcell15 WWL15 RWL15 LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS bitcell8t

* local wire loads, 17 cell pitches of about 2.7 um on met1
* (estimates that go away once the slice is drawn)
cwlwbl LWBL VSS 7f
cwlwblb LWBLB VSS 7f
cwlrbl LRBL VSS 7f
cwvssrd VSSRD VSS 7f
cwvssl VSSL VSS 7f
cwvssr VSSR VSS 7f

.ends slice
