* bit cell in the form that the sign-off command hands to a command bench
.subckt bitcell8t WWL RWL LWBL LWBLB LRBL VSSL VSSR VSSRD VDD VSS
XMPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XMPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XMPDL Q QB VSSL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.55
XMPDR QB Q VSSR VSS sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.55
XMPGL LWBL WWL Q VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XMPGR LWBLB WWL QB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XMRDW LRBL RWL RN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64
XMRDQ RN Q VSSRD VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64
.ends bitcell8t
