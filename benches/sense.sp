sense amplifier read
vdd vdd 0 {vdd}

* ss timing at 1.45 V, tt timing above: word line 1 ns into the cycle, then LRBL of a
* 1-cell falls, WL_RD rises and SAE rises after these delays
.param slow = {vdd < 1.6 ? 1 : 0}
.param tlrbl = {slow ? 0.8n : 0.4n}
.param twlrd = {slow ? 1.2n : 0.6n}
.param tsae = {slow ? 3.5n : 1.5n}
* LRBL is precharged by an NMOS, so it rests one threshold below VDD
.param vlrbl = {vdd - 0.76}

* reference shared by all sixteen amplifiers
vvref vref_src 0 {vdd - vref_drop}
rvref vref_src vref 1k

* precharge and strobe through the control's buffers
vpchgb pchgb_src 0 pwl(0 0 {0n + 0.5n} 0 {0n + 0.5n + 0.1n} {vdd} 12.5n {vdd} 12.6n 0 {25n + 0.5n} 0 {25n + 0.5n + 0.1n} {vdd} 37.5n {vdd} 37.6n 0 {50n + 0.5n} 0 {50n + 0.5n + 0.1n} {vdd} 62.5n {vdd} 62.6n 0 {75n + 0.5n} 0 {75n + 0.5n + 0.1n} {vdd} 87.5n {vdd} 87.6n 0 {100n + 0.5n} 0 {100n + 0.5n + 0.1n} {vdd} 112.5n {vdd} 112.6n 0)
rpchgb pchgb_src pchgb_in 100
xpchgbbuf pchgb_in 0 0 vdd vdd pchgb sky130_fd_sc_hd__buf_8
vsae sae_src 0 pwl(0 0 {0n + 1n + tsae} 0 {0n + 1n + tsae + 0.1n} {vdd} 12.5n {vdd} 12.6n 0 {25n + 1n + tsae} 0 {25n + 1n + tsae + 0.1n} {vdd} 37.5n {vdd} 37.6n 0 {50n + 1n + tsae} 0 {50n + 1n + tsae + 0.1n} {vdd} 62.5n {vdd} 62.6n 0 {75n + 1n + tsae} 0 {75n + 1n + tsae + 0.1n} {vdd} 87.5n {vdd} 87.6n 0 {100n + 1n + tsae} 0 {100n + 1n + tsae + 0.1n} {vdd} 112.5n {vdd} 112.6n 0)
rsae sae_src sae_in 100
xsaebuf sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8

* read stack gates
vwlrd wlrd_src 0 pwl(0 0 {0n + 1n + twlrd} 0 {0n + 1n + twlrd + 0.1n} {vdd} 12.5n {vdd} 12.6n 0 {25n + 1n + twlrd} 0 {25n + 1n + twlrd + 0.1n} {vdd} 37.5n {vdd} 37.6n 0 {50n + 1n + twlrd} 0 {50n + 1n + twlrd + 0.1n} {vdd} 62.5n {vdd} 62.6n 0 {75n + 1n + twlrd} 0 {75n + 1n + twlrd + 0.1n} {vdd} 87.5n {vdd} 87.6n 0 {100n + 1n + twlrd} 0 {100n + 1n + twlrd + 0.1n} {vdd} 112.5n {vdd} 112.6n 0)
rwlrd wlrd_src wlrd 100
* data 0 1 0 1 0 on amplifier 0, 1 0 1 1 0 on the other fifteen
vlrbl0 lrbl0_src 0 pwl(0 {vlrbl} {25n + 1n + tlrbl} {vlrbl} {25n + 1.1n + tlrbl} 0 37.5n 0 37.6n {vlrbl} {75n + 1n + tlrbl} {vlrbl} {75n + 1.1n + tlrbl} 0 87.5n 0 87.6n {vlrbl})
rlrbl0 lrbl0_src lrbl0 100
vlrbl1 lrbl1_src 0 pwl(0 {vlrbl} {0n + 1n + tlrbl} {vlrbl} {0n + 1.1n + tlrbl} 0 12.5n 0 12.6n {vlrbl} {50n + 1n + tlrbl} {vlrbl} {50n + 1.1n + tlrbl} 0 62.5n 0 62.6n {vlrbl} {75n + 1n + tlrbl} {vlrbl} {75n + 1.1n + tlrbl} 0 87.5n 0 87.6n {vlrbl})
rlrbl1 lrbl1_src lrbl1 100

* sixteen columns: amplifier at the near end, read stack at the far end
xsa0 grbl0 vref sae pchgb q0 vdd 0 sense_amp
cq0 q0 0 5f
rgrbl0 grbl0 far0 1.5k
cgrbl0 far0 0 330f
xtop0 far0 lrbl0 mid0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot0 mid0 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1 grbl1 vref sae pchgb q1 vdd 0 sense_amp
cq1 q1 0 5f
rgrbl1 grbl1 far1 1.5k
cgrbl1 far1 0 330f
xtop1 far1 lrbl1 mid1 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot1 mid1 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2 grbl2 vref sae pchgb q2 vdd 0 sense_amp
cq2 q2 0 5f
rgrbl2 grbl2 far2 1.5k
cgrbl2 far2 0 330f
xtop2 far2 lrbl1 mid2 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot2 mid2 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa3 grbl3 vref sae pchgb q3 vdd 0 sense_amp
cq3 q3 0 5f
rgrbl3 grbl3 far3 1.5k
cgrbl3 far3 0 330f
xtop3 far3 lrbl1 mid3 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot3 mid3 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa4 grbl4 vref sae pchgb q4 vdd 0 sense_amp
cq4 q4 0 5f
rgrbl4 grbl4 far4 1.5k
cgrbl4 far4 0 330f
xtop4 far4 lrbl1 mid4 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot4 mid4 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa5 grbl5 vref sae pchgb q5 vdd 0 sense_amp
cq5 q5 0 5f
rgrbl5 grbl5 far5 1.5k
cgrbl5 far5 0 330f
xtop5 far5 lrbl1 mid5 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot5 mid5 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa6 grbl6 vref sae pchgb q6 vdd 0 sense_amp
cq6 q6 0 5f
rgrbl6 grbl6 far6 1.5k
cgrbl6 far6 0 330f
xtop6 far6 lrbl1 mid6 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot6 mid6 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa7 grbl7 vref sae pchgb q7 vdd 0 sense_amp
cq7 q7 0 5f
rgrbl7 grbl7 far7 1.5k
cgrbl7 far7 0 330f
xtop7 far7 lrbl1 mid7 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot7 mid7 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa8 grbl8 vref sae pchgb q8 vdd 0 sense_amp
cq8 q8 0 5f
rgrbl8 grbl8 far8 1.5k
cgrbl8 far8 0 330f
xtop8 far8 lrbl1 mid8 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot8 mid8 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa9 grbl9 vref sae pchgb q9 vdd 0 sense_amp
cq9 q9 0 5f
rgrbl9 grbl9 far9 1.5k
cgrbl9 far9 0 330f
xtop9 far9 lrbl1 mid9 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot9 mid9 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa10 grbl10 vref sae pchgb q10 vdd 0 sense_amp
cq10 q10 0 5f
rgrbl10 grbl10 far10 1.5k
cgrbl10 far10 0 330f
xtop10 far10 lrbl1 mid10 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot10 mid10 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa11 grbl11 vref sae pchgb q11 vdd 0 sense_amp
cq11 q11 0 5f
rgrbl11 grbl11 far11 1.5k
cgrbl11 far11 0 330f
xtop11 far11 lrbl1 mid11 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot11 mid11 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa12 grbl12 vref sae pchgb q12 vdd 0 sense_amp
cq12 q12 0 5f
rgrbl12 grbl12 far12 1.5k
cgrbl12 far12 0 330f
xtop12 far12 lrbl1 mid12 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot12 mid12 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa13 grbl13 vref sae pchgb q13 vdd 0 sense_amp
cq13 q13 0 5f
rgrbl13 grbl13 far13 1.5k
cgrbl13 far13 0 330f
xtop13 far13 lrbl1 mid13 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot13 mid13 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa14 grbl14 vref sae pchgb q14 vdd 0 sense_amp
cq14 q14 0 5f
rgrbl14 grbl14 far14 1.5k
cgrbl14 far14 0 330f
xtop14 far14 lrbl1 mid14 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot14 mid14 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa15 grbl15 vref sae pchgb q15 vdd 0 sense_amp
cq15 q15 0 5f
rgrbl15 grbl15 far15 1.5k
cgrbl15 far15 0 330f
xtop15 far15 lrbl1 mid15 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot15 mid15 wlrd 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(vdd) v(sae) v(vref) v(grbl0) v(far0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 10p 126n

let vsup = v(vdd)[0]
let half = vsup/2
compose dut values 0 1 0 1 0
compose other values 1 0 1 1 0
let ok = 0
let total = 0
let missing = 0
let worst = 0
let drop = 0
let margin = 1
let left = 0
let cycle = 0
while cycle < 5

  * check every Q at the end of the cycle
  let tcheck = 25e-9*cycle + 25e-9 - 0.1e-9
  let qread = -1
  meas tran qread find v(q0) at=$&tcheck > /dev/null
  if qread < 0
    let missing = missing + 1
  end
  if (qread > half) = dut[cycle]
    let ok = ok + 1
  end
  let total = total + 1
  foreach amp 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qread = -1
    meas tran qread find v(q$amp) at=$&tcheck > /dev/null
    if qread < 0
      let missing = missing + 1
    end
    if (qread > half) = other[cycle]
      let ok = ok + 1
    end
    let total = total + 1
  end

  * time SAE to Q where Q of amplifier 0 changes
  let tstart = 25e-9*cycle
  let edge = cycle + 1
  if cycle > 0
    let delay = -1
    meas tran delay trig v(sae) val=$&half rise=$&edge targ v(q0) val=$&half td=$&tstart cross=1 > /dev/null
    if delay < 0
      let missing = missing + 1
    end
    if delay > worst
      let worst = delay
    end
  end

  * input levels of amplifier 0 at the strobe
  let tstrobe = -1
  meas tran tstrobe when v(sae)=$&half rise=$&edge > /dev/null
  let level = -1
  meas tran level find v(grbl0) at=$&tstrobe > /dev/null
  let reference = -1
  meas tran reference find v(vref) at=$&tstrobe > /dev/null
  if tstrobe < 0 | level < 0 | reference < 0
    let missing = missing + 1
  end
  if dut[cycle] = 0
    if drop = 0 | vsup - level < drop
      let drop = vsup - level
    end
  else
    if level - reference < margin
      let margin = level - reference
    end
  end

  * far end of GRBL just before the next read
  let tnext = 25e-9*cycle + 25e-9 + 0.4e-9
  let far = -1
  meas tran far find v(far0) at=$&tnext > /dev/null
  if far < 0
    let missing = missing + 1
  end
  if dut[cycle] = 0 & vsup - far > left
    let left = vsup - far
  end
  let cycle = cycle + 1
end

if missing > 0
  echo "sense read: $&missing measurements failed"
  quit 1
end
let worst_ns = worst*1e9
let drop_mv = drop*1000
let margin_mv = margin*1000
let left_mv = left*1000
echo "reads_ok = $&ok"
echo "reads_total = $&total"
let reads_failed = total - ok
echo "reads_failed = $&reads_failed"
echo "t_sae_q_ns = $&worst_ns"
echo "grbl_drop_mv = $&drop_mv"
echo "one_margin_mv = $&margin_mv"
echo "precharge_left_mv = $&left_mv"
quit 0
.endc
.end
