polarbias-sram standby: whole macro with CE low

.include spice/slice.spice
.include spice/column.spice
.include spice/row_decoder.spice
.include spice/control.spice
.include spice/polarbias_sram.spice

* supply and bias pins, each through its source resistance
vdd vdd 0 {vdd}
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

.save v(vdd) i(vdd) i(vbp) i(vbn) i(vref)

* trtol=2 as in the macro bench
.option trtol=2

.control
tran 0.5n 200n
let last = length(time) - 1
if time[last] lt 199e-9
  echo "standby: transient stopped early"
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
rusage all
.endc
.end
