sense amplifier input offset
vdd vdd 0 {vdd}

* inputs around VDD - 25 mV, vdiff = GRBL - VREF
.param vdiff=0
vgrbl grbl_src 0 {vdd - vref_drop/2 + vdiff/2}
rgrbl grbl_src grbl_far 100
cgrbl grbl_far 0 330f
rwire grbl_far grbl 1.5k
vvref vref_src 0 {vdd - vref_drop/2 - vdiff/2}
* one amplifier's share of the 1 kohm VREF source and its 4 pF
rvref vref_src vref 16k

* strobe through the control's buffer
vsae sae_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
rsae sae_src sae_in 100
xsaebuf sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
vpchgb pchgb_src 0 {vdd}
rpchgb pchgb_src pchgb 100

xdut grbl vref sae pchgb q vdd 0 sense_amp
cq q 0 5f

.control
save v(q) v(vdd)

* results are kept in the const plot, because each tran opens a plot of its own
let low = -0.06
let high = 0.06
let steps = 14
let step = 0

* check that +/-60 mV brackets the trip point
alterparam vdiff = $&low
reset
tran 10p 8n
let qlast = v(q)[length(v(q)) - 1] / v(vdd)[0]
set qlow = "$&qlast"
setplot const
destroy all
alterparam vdiff = $&high
reset
tran 10p 8n
let qlast = v(q)[length(v(q)) - 1] / v(vdd)[0]
set qhigh = "$&qlast"
setplot const
destroy all
let bracket = 0
if $qlow < 0.5
  if $qhigh > 0.5
    let bracket = 1
  end
end
if bracket = 0
  echo "offset search: +/-60 mV does not bracket the trip point"
  quit 1
end

* bisect on vdiff with a fixed step count
while step < steps
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 10p 8n
  let qlast = v(q)[length(v(q)) - 1] / v(vdd)[0]
  set qend = "$&qlast"
  setplot const
  destroy all
  if $qend > 0.5
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset = 1000*(low + high)/2
echo "offset_mv = $&offset"
quit 0
.endc
.end
