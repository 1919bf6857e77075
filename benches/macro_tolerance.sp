polarbias-sram macro tolerance: two writes and two reads at trtol=1 and at trtol=2

.include spice/slice.spice
.include spice/column.spice
.include spice/row_decoder.spice
.include spice/control.spice
.include spice/polarbias_sram.spice
.include build/stimulus/short.sp

* supply and bias pins, each through its source resistance
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vbp vbp_source 0 {vbias}
rbp vbp_source vbp 20
cbp vbp 0 20p
vbn vbn_source 0 {-vbias}
rbn vbn_source vbn 20
cbn vbn 0 20p
vref vref_source 0 {vdd - vref_drop}
rref vref_source vref 1k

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


* The cells start from the operating point, and the two writes fall in the
* wake window, so they go out at full swing.

.option klu bypass=1

.save v(vdd) v(xmacro.wlwr) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
* run at trtol=1
option trtol=1
tran 2n 105n
rusage all
let half = v(vdd)[0] / 2
meas tran on1 when v(xmacro.wlwr)=$&half rise=1
meas tran off1 when v(xmacro.wlwr)=$&half fall=1
meas tran on2 when v(xmacro.wlwr)=$&half rise=2
meas tran off2 when v(xmacro.wlwr)=$&half fall=2
let width1 = (off1 - on1) * 1e9
let width2 = (off2 - on2) * 1e9
set width1_t1 = "$&width1"
set width2_t1 = "$&width2"

* reads of rows 0 and 1 in cycles 2 and 3, sampled 20 ns after their edges
linearize v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let half = v(vdd)[0] / 2
let good = 0
let word = 0
let weight = 1
let column = 0
while column < 16
  let got = v(q$&column)[floor(75e-9 / 2e-9 + 0.5)] gt half
  let word = word + weight * got
  let weight = 2 * weight
  let sum = 0 + column
  if got eq sum - 2 * floor(sum / 2)
    let good = good + 1
  end
  let column = column + 1
end
set word0_t1 = "$&word"
let word = 0
let weight = 1
let column = 0
while column < 16
  let got = v(q$&column)[floor(100e-9 / 2e-9 + 0.5)] gt half
  let word = word + weight * got
  let weight = 2 * weight
  let sum = 1 + column
  if got eq sum - 2 * floor(sum / 2)
    let good = good + 1
  end
  let column = column + 1
end
set word1_t1 = "$&word"
set bits_t1 = "$&good"

* run at trtol=2, the setting of every bench that holds the control
option trtol=2
tran 2n 105n
rusage all
let half = v(vdd)[0] / 2
meas tran on1 when v(xmacro.wlwr)=$&half rise=1
meas tran off1 when v(xmacro.wlwr)=$&half fall=1
meas tran on2 when v(xmacro.wlwr)=$&half rise=2
meas tran off2 when v(xmacro.wlwr)=$&half fall=2
let width1 = (off1 - on1) * 1e9
let width2 = (off2 - on2) * 1e9
set width1_t2 = "$&width1"
set width2_t2 = "$&width2"

* reads of rows 0 and 1 in cycles 2 and 3, sampled 20 ns after their edges
linearize v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let half = v(vdd)[0] / 2
let good = 0
let word = 0
let weight = 1
let column = 0
while column < 16
  let got = v(q$&column)[floor(75e-9 / 2e-9 + 0.5)] gt half
  let word = word + weight * got
  let weight = 2 * weight
  let sum = 0 + column
  if got eq sum - 2 * floor(sum / 2)
    let good = good + 1
  end
  let column = column + 1
end
set word0_t2 = "$&word"
let word = 0
let weight = 1
let column = 0
while column < 16
  let got = v(q$&column)[floor(100e-9 / 2e-9 + 0.5)] gt half
  let word = word + weight * got
  let weight = 2 * weight
  let sum = 1 + column
  if got eq sum - 2 * floor(sum / 2)
    let good = good + 1
  end
  let column = column + 1
end
set word1_t2 = "$&word"
set bits_t2 = "$&good"

* compare the two runs
let w1a = $width1_t1
let w1b = $width2_t1
let w2a = $width1_t2
let w2b = $width2_t2
echo "wlwr_width1_trtol1_ns = $&w1a"
echo "wlwr_width2_trtol1_ns = $&w1b"
echo "wlwr_width1_ns = $&w2a"
echo "wlwr_width2_ns = $&w2b"
let error = 100 * abs(w2a - w1a) / w1a
let error_b = 100 * abs(w2b - w1b) / w1b
if error_b gt error
  let error = error_b
end
echo "wlwr_width_error_pct = $&error"
echo "bits_ok_trtol1 = $bits_t1"
echo "bits_ok = $bits_t2"

* bits that the two settings read differently
let differ = 0
let read = 0
while read < 2
  if read eq 0
    let first = $word0_t1
    let second = $word0_t2
  else
    let first = $word1_t1
    let second = $word1_t2
  end
  let index = 0
  while index < 16
    let bit_first = first - 2 * floor(first / 2)
    let bit_second = second - 2 * floor(second / 2)
    if bit_first ne bit_second
      let differ = differ + 1
    end
    let first = floor(first / 2)
    let second = floor(second / 2)
    let index = index + 1
  end
  let read = read + 1
end
echo "bits_differ = $&differ"
.endc
.end
