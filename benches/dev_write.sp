dev write
.include spice/slice.spice
vdd vdd 0 {vdd}
vbp vbp 0 {vbias}
vbn vbn 0 {-vbias}
vg vg 0 {vgv}
.param vgv=0.95
* data: 1 in cycle 1, 0 in cycle 2
vd d 0 pwl(0 0 1n 0 1.1n {vdd} 20n {vdd} 20.1n 0)
* drven 2..12, 22..32; wlwr 4..4.6, 24..24.6; wwl 5..12, 25..32; biasen with drven
vdrv drv 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vwlwr wlwrs 0 pwl(0 0 4n 0 4.1n {vdd} 4.7n {vdd} 4.8n 0 24n 0 24.1n {vdd} 24.7n {vdd} 24.8n 0)
vwwl wwls 0 pwl(0 0 5.2n 0 5.3n {vdd} 12n {vdd} 12.1n 0 25.2n 0 25.3n {vdd} 32n {vdd} 32.1n 0)
xb1 wlwrs 0 0 vdd vdd wlwr sky130_fd_sc_hd__buf_4
xb2 wwls 0 0 vdd vdd wwl0 sky130_fd_sc_hd__buf_4
xb3 drv 0 0 vdd vdd drven sky130_fd_sc_hd__buf_4
xb4 d 0 0 vdd vdd dq sky130_fd_sc_hd__buf_2
xdrv dq drven 0 0 vg gn gnb vdd 0 write_driver
rn gn gf 1.5k
rnb gnb gfb 1.5k
cf gf 0 330f
cfb gfb 0 330f
xbias dq drven vssl vssr vbp vbn vdd 0 bias_switch
xs gf gfb grbl wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wlwr 0 vdd 0 vssl vssr vdd 0 slice
vgrbl grbl 0 {vdd}
.ic v(xs.xcell0.q)=0 v(xs.xcell0.qb)={vdd} v(gf)=0 v(gfb)=0 v(gn)=0 v(gnb)=0
.control
tran 10p 40n
meas tran vfar find v(gf) at=4n
meas tran vfarb find v(gfb) at=24n
meas tran twl when v(wlwr)=0.9 rise=1
meas tran twl2 when v(wlwr)=0.9 rise=2
meas tran tflip1 when v(xs.xcell0.q)=v(xs.xcell0.qb) cross=1
meas tran tflip2 when v(xs.xcell0.q)=v(xs.xcell0.qb) cross=2
meas tran lwbl_end find v(xs.lwbl) at=5.2n
meas tran lwblb_end find v(xs.lwblb) at=5.2n
meas tran q1 find v(xs.xcell0.q) at=15n
meas tran q2 find v(xs.xcell0.q) at=35n
wrdata /tmp/dev/w.txt v(gf) v(gfb) v(xs.lwbl) v(xs.lwblb) v(xs.xcell0.q) v(xs.xcell0.qb) v(wlwr) v(wwl0) v(vssl) v(vssr)
.endc
.end
