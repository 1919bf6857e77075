polarbias-sram macro: checkerboard and inverse at code 5 with the assist on

.include spice/slice.spice
.include spice/column.spice
.include spice/row_decoder.spice
.include spice/control.spice
.include spice/polarbias_sram.spice
.include build/stimulus/macro.sp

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


* The run starts from the operating point with no initial conditions: forcing
* the cells or the control's wake counter with .ic kept ngspice's operating
* point from converging. The stimulus begins with a full-swing preset pass
* instead (see scripts/stimulus.py).

* Solver settings. trtol=2 keeps WL_WR within about 6% of its width at trtol=1,
* where the default of 7 widens it by up to 60% (benches/macro_tolerance.sp). A 2 ns
* print step lets the solver take long steps between the clock edges. bypass=1
* skips devices whose terminals have not moved, and KLU factors the matrix
* faster than the default solver.
.option klu bypass=1 trtol=2

.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
tran 2n 2030n
rusage all
let last = length(time) - 1
if time[last] lt 2.025e-6
  echo "macro: transient stopped at $&time[last] s"
  quit 1
end

* put the outputs on the 0.5 ns grid to read them by index
linearize v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let half = v(vdd)[length(v(vdd)) - 1] / 2

* after the 17 preset cycles, read passes start at cycles 33 (checkerboard,
* rows 0 to 15) and 65 (inverse, rows 1 to 15 and then 0); Q is sampled 20 ns
* after each read's rising edge
let bits = 0
let missing = 0
let inverse = 0
while inverse < 2
  let read = 0
  while read < 16
    let cycle = 33 + 32 * inverse + read
    let row = read + inverse - 16 * floor((read + inverse) / 16)
    let sample = (5 + 25 * cycle + 20) * 1e-9
    let column = 0
    while column < 16
      * a Q that was not simulated leaves the -1 in place
      let level = -1
      let level = v(q$&column)[floor(sample / 2e-9 + 0.5)]
      if level lt -0.5
        let missing = missing + 1
      end
      let got = level gt half
      let sum = row + column + inverse
      let expect = sum - 2 * floor(sum / 2)
      if got eq expect
        let bits = bits + 1
      else
        echo "macro: cycle $&cycle, row $&row, column $&column read $&got"
      end
      let column = column + 1
    end
    let read = read + 1
  end
  let inverse = inverse + 1
end
if missing gt 0
  echo "macro: $&missing samples of Q missing"
  quit 1
end
echo "bits_ok = $&bits"
.endc
.end
