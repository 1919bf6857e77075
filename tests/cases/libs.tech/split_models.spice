* two kit devices with a mismatch term, for the mismatch split tests
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} delvto = {swx_vth}
.model nshort_model nmos level = 54
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w} delvto = {swx_vth}
.model pshort_model pmos level = 54
.ends sky130_fd_pr__pfet_01v8

.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 swx_vth = {sw_vth0}
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlvt_model l = {l} w = {w} delvto = {swx_vth}
.model nlvt_model nmos level = 54
.ends sky130_fd_pr__nfet_01v8_lvt
