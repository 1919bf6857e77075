polarbias-sram wake: standby, then a write on the edge that raises CE

.include spice/slice.spice
.include spice/row_decoder.spice
.include spice/control.spice
.include benches/write_path.spice

* supplies
vdd vdd 0 {vdd}
vdd_driver vdd_driver 0 {vdd}
vdd_array vdd_array 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_control vdd_control 0 {vdd}
vdd_reference vdd_reference 0 {vdd}
vbp vbp_source 0 {vbias}
rbp vbp_source vbp 20
cbp vbp 0 20p
vbn vbn_source 0 {-vbias}
rbn vbn_source vbn 20
cbn vbn 0 20p

* code 0, the smallest swing, so a write before VG has recovered would fail
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
rclk clk_source clk 100
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
vfull full 0 0
vassist assist 0 {vdd}

* CE low for 3 cycles, then CE and WE rise together; data alternates from 1
vce ce_source 0 pwl(0 0 70n 0 70.1n {vdd})
rce ce_source ce 100
vwe we_source 0 pwl(0 0 70n 0 70.1n {vdd})
rwe we_source we 100
vd d_source 0 pwl(0 {vdd} 95n {1*vdd} 95.1n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 145n {1*vdd} 145.1n {0*vdd} 170n {0*vdd} 170.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 245n {1*vdd} 245.1n {0*vdd} 270n {0*vdd} 270.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 345n {1*vdd} 345.1n {0*vdd} 370n {0*vdd} 370.1n {1*vdd} 395n {1*vdd} 395.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 445n {1*vdd} 445.1n {0*vdd} 470n {0*vdd} 470.1n {1*vdd} 495n {1*vdd} 495.1n {0*vdd})
rd d_source d 100

xpath clk ce we full assist a0 a1 a2 a3 d code2 code1 code0 vbp vbn
+ vdd_driver vdd_array vdd_bias vdd_control vdd_reference write_path

.ic v(xpath.xslice.xcell0.q)=0 v(xpath.xslice.xcell0.qb)={vdd}

.control
tran 50p 530n
let half = v(vdd)[0] / 2
linearize v(vdd) v(xpath.xslice.xcell0.q) v(xpath.vg)

* the cell is read at the end of each write cycle
let writes = 0
let cycle = 0
while cycle < 18
  let sample = (5 + 25 * (3 + cycle) + 24) * 1e-9
  let index = floor(sample / 50e-12 + 0.5)
  let q = v(xpath.xslice.xcell0.q)[index]
  let expect = 1 - (cycle - 2 * floor(cycle / 2))
  let got = q gt half
  if got eq expect
    let writes = writes + 1
  end
  let cycle = cycle + 1
end
echo "writes_ok = $&writes"
let vg_end = v(xpath.vg)[length(v(xpath.vg)) - 1]
echo "vg_end_v = $&vg_end"
.endc
.end
