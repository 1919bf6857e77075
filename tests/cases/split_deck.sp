* latch and buffers for the mismatch split tests
.param MC_MM_SWITCH=1
.option seed=1
.include libs.tech/split_models.spice

.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15
+ w=0.84 ad='int((nf+1)/2) * W/nf * 0.29'
.ends inv

.subckt latch q qb vdd vss
XMPL q qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.6
XMNL q qb vss vss sky130_fd_pr__nfet_01v8 l = 0.3 w = 1
cq q vss 1f
xbuf q qb vdd vss inv
.ends latch

vdd vdd 0 1.8
xlatch q qb vdd 0 latch
xdrive in
+ q vdd 0 inv

.control
op
.endc
.param MC_MM_SWITCH=1
.end
