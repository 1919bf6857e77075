control timing and logic

* drive the supply and a 40 MHz clock, rising edge k at 5.05 + 25 k ns
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_source clk 100

* change the inputs 5 ns before the edge that captures them
* FULL falls 0.5 ns after edge 27, and FULL rises and ASSIST falls 0.5 ns after
* edge 28, so cycles 27 and 28 must keep the captured values.
vce ce_source 0 pwl(0 0 75.05n 0 75.15n {vdd} 750.05n {vdd} 750.15n 0 775.05n 0 775.15n {vdd})
vwe we_source 0 pwl(0 0 25.05n 0 25.15n {vdd} 50.05n {vdd} 50.15n 0 75.05n 0 75.15n {vdd}
+ 575.05n {vdd} 575.15n 0 625.05n 0 625.15n {vdd} 725.05n {vdd} 725.15n 0 775.05n 0 775.15n {vdd})
vfull full_source 0 pwl(0 0 650.05n 0 650.15n {vdd} 680.55n {vdd} 680.65n 0 705.55n 0 705.65n {vdd}
+ 725.05n {vdd} 725.15n 0)
vassist assist_source 0 pwl(0 {vdd} 625.05n {vdd} 625.15n 0 650.05n 0 650.15n {vdd} 705.55n {vdd}
+ 705.65n 0 725.05n 0 725.15n {vdd})
va0 a0_source 0 pulse(0 {vdd} 25.05n 100p 100p 24.9n 50n)
va1 a1_source 0 pulse(0 {vdd} 50.05n 100p 100p 49.9n 100n)
va2 a2_source 0 pulse(0 {vdd} 100.05n 100p 100p 99.9n 200n)
va3 a3_source 0 pulse(0 {vdd} 200.05n 100p 100p 199.9n 400n)
rce ce_source ce 100
rwe we_source we 100
rfull full_source full 100
rassist assist_source assist 100
ra0 a0_source a0 100
ra1 a1_source a1 100
ra2 a2_source a2 100
ra3 a3_source a3 100

.include spice/control.spice
xcontrol clk ce we full assist a0 a1 a2 a3 aq0 aq1 aq2 aq3 wen ren drven fullq biasen rz wlwr wlrd
+ pchl rden pchgb sae ceq vdd 0 control

* start both toggle flops at 0, because an operating point that left one half
* way fired WL_WR and WEN in standby before the first clock edge (fs)
.ic v(xcontrol.xwrite_toggle.a_1059_315#)={vdd} v(xcontrol.xwrite_toggle.a_891_413#)=0
+ v(xcontrol.xread_toggle.a_1059_315#)={vdd} v(xcontrol.xread_toggle.a_891_413#)=0

* load the outputs with the macro's estimated loads
cwlwr wlwr 0 155f
cdrven drven 0 190f
cfullq fullq 0 120f
crz rz 0 120f
cbiasen biasen 0 130f
cpchl pchl 0 100f
crden rden 0 190f
cwlrd wlrd 0 190f
cpchgb pchgb 0 120f
csae sae 0 220f
cwen wen 0 40f
cren ren 0 40f
caq0 aq0 0 25f
caq1 aq1 0 25f
caq2 aq2 0 25f
caq3 aq3 0 25f

.control
save clk drven fullq biasen rz wlwr wen pchl rden pchgb ren wlrd sae aq0 aq1 aq2 aq3 vsupply#branch
* trtol=2 as in the macro bench
option trtol=2
tran 100p 810n

let vsup = maximum(v(clk))
let vh = 0.5*vsup
let v1 = 0.1*vsup
let v9 = 0.9*vsup
let period = 25e-9
let first = 5.05e-9
let checks_ok = 0
let checks_total = 0

* list the expected state per cycle: 1 asserted, 0 idle, 2 not checked
* Cycles 0 to 2 and 30 are standby, 23, 24 and 29 are reads and the others are
* writes. ASSIST is captured low in 25 and FULL is captured high in 26 and 27.
compose expect_drven values 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 0 0 1
compose expect_biasen values 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1 1 1 0 0 1
compose expect_read values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 1 0 0
compose expect_rz values 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 0 0 0 1
compose expect_fullq values 2 2 2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 0 0 2 1
let expect_wlwr = expect_drven
let expect_wen = expect_drven
let expect_ren = expect_read
let expect_wlrd = expect_read
let expect_sae = expect_read
let expect_rden = expect_read
let expect_pchgb = expect_read

* check the pulses over each whole cycle
foreach sig drven biasen wlwr wen ren wlrd sae rden pchgb
  let expected = expect_{$sig}
  let k = 0
  while k < 32
    let from = first + period*k
    let to = from + period
    let inside = (time ge from)*(time le to)
    let peak = maximum(v($sig)*inside - 10*(1 - inside))
    let checks_total = checks_total + 1
    if (peak > -5) and (((expected[k] = 1) and (peak > v9)) or ((expected[k] = 0) and (peak < v1)))
      let checks_ok = checks_ok + 1
    else
      echo failed: $sig in cycle $&k
    end
    let k = k + 1
  end
end

* check PCHL, low in reads and high otherwise
let k = 0
while k < 32
  let from = first + period*k
  let to = from + period
  let inside = (time ge from)*(time le to)
  let low = minimum(v(pchl)*inside + 10*(1 - inside))
  let checks_total = checks_total + 1
  if (low < 5) and (((expect_read[k] = 1) and (low < v1)) or ((expect_read[k] = 0) and (low > v9)))
    let checks_ok = checks_ok + 1
  else
    echo failed: pchl in cycle $&k
  end
  let k = k + 1
end

* check RZ in the low phase that ends each cycle
let k = 0
while k < 32
  let from = first + period*k + 12.5e-9
  let to = from + 12.5e-9
  let inside = (time ge from)*(time le to)
  let peak = maximum(v(rz)*inside - 10*(1 - inside))
  let checks_total = checks_total + 1
  if (peak > -5) and (((expect_rz[k] = 1) and (peak > v9)) or ((expect_rz[k] = 0) and (peak < v1)))
    let checks_ok = checks_ok + 1
  else
    echo failed: rz after cycle $&k
  end
  let k = k + 1
end

* check FULLQ as a level from 3 ns, after DRVEN rises at every corner, to the
* next edge
let k = 0
while k < 32
  if expect_fullq[k] < 2
    let from = first + period*k + 3e-9
    let to = first + period*(k + 1)
    let inside = (time ge from)*(time le to)
    let low = minimum(v(fullq)*inside + 10*(1 - inside))
    let peak = maximum(v(fullq)*inside - 10*(1 - inside))
    let checks_total = checks_total + 1
    if (low < 5) and (peak > -5) and (((expect_fullq[k] = 1) and (low > v9)) or ((expect_fullq[k] = 0) and (peak < v1)))
      let checks_ok = checks_ok + 1
    else
      echo failed: fullq in cycle $&k
    end
  end
  let k = k + 1
end

* check AQ against the address captured in cycles 3 to 31
let k = 3
while k < 32
  let code = k - 16*floor(k/16)
  let from = first + period*k + 5e-9
  let to = from + 2e-9
  let inside = (time ge from)*(time le to)
  let right = 1
  foreach bit 0 1 2 3
    let weight = 2^$bit
    let expect = floor(code/weight) - 2*floor(code/(2*weight))
    let low = minimum(v(aq$bit)*inside + 10*(1 - inside))
    let peak = maximum(v(aq$bit)*inside - 10*(1 - inside))
    if (low > 5) or (peak < -5) or ((expect = 1) and (low < v9)) or ((expect = 0) and (peak > v1))
      let right = 0
    end
  end
  let checks_total = checks_total + 1
  if right = 1
    let checks_ok = checks_ok + 1
  else
    echo failed: address in cycle $&k
  end
  let k = k + 1
end

* time the write in cycle 20
let after = first + period*20 - 1e-9
let t_drven = -1
let t_biasen = -1
let t_wlwr = -1
let w_wlwr = -1
let t_wen = -1
let end_drven = -1
let end_biasen = -1
let end_wen = -1
meas tran t_drven trig v(clk) val=$&vh rise=1 td=$&after targ v(drven) val=$&vh rise=1 td=$&after
meas tran t_biasen trig v(clk) val=$&vh rise=1 td=$&after targ v(biasen) val=$&vh rise=1 td=$&after
meas tran t_wlwr trig v(clk) val=$&vh rise=1 td=$&after targ v(wlwr) val=$&vh rise=1 td=$&after
meas tran w_wlwr trig v(wlwr) val=$&vh rise=1 td=$&after targ v(wlwr) val=$&vh fall=1 td=$&after
meas tran t_wen trig v(wlwr) val=$&vh fall=1 td=$&after targ v(wen) val=$&vh rise=1 td=$&after
meas tran end_drven trig v(clk) val=$&vh fall=1 td=$&after targ v(drven) val=$&vh fall=1 td=$&after
meas tran end_biasen trig v(clk) val=$&vh fall=1 td=$&after targ v(biasen) val=$&vh fall=1 td=$&after
meas tran end_wen trig v(clk) val=$&vh fall=1 td=$&after targ v(wen) val=$&vh fall=1 td=$&after

* time the read in cycle 24
let after = first + period*24 - 1e-9
let t_pchl = -1
let t_rden = -1
let t_pchgb = -1
let t_ren = -1
let ren_after_pchl = -1
let t_wlrd = -1
let t_sae = -1
let wlrd_after_sae = -1
let end_pchl = -1
let end_rden = -1
let end_pchgb = -1
let end_ren = -1
let end_sae = -1
meas tran t_pchl trig v(clk) val=$&vh rise=1 td=$&after targ v(pchl) val=$&vh fall=1 td=$&after
meas tran t_rden trig v(clk) val=$&vh rise=1 td=$&after targ v(rden) val=$&vh rise=1 td=$&after
meas tran t_pchgb trig v(clk) val=$&vh rise=1 td=$&after targ v(pchgb) val=$&vh rise=1 td=$&after
meas tran t_ren trig v(clk) val=$&vh rise=1 td=$&after targ v(ren) val=$&vh rise=1 td=$&after
meas tran ren_after_pchl trig v(pchl) val=$&vh fall=1 td=$&after targ v(ren) val=$&vh rise=1 td=$&after
meas tran t_wlrd trig v(ren) val=$&vh rise=1 td=$&after targ v(wlrd) val=$&vh rise=1 td=$&after
meas tran t_sae trig v(ren) val=$&vh rise=1 td=$&after targ v(sae) val=$&vh rise=1 td=$&after
meas tran wlrd_after_sae trig v(sae) val=$&vh rise=1 td=$&after targ v(wlrd) val=$&vh fall=1 td=$&after
meas tran end_pchl trig v(clk) val=$&vh fall=1 td=$&after targ v(pchl) val=$&vh rise=1 td=$&after
meas tran end_rden trig v(clk) val=$&vh fall=1 td=$&after targ v(rden) val=$&vh fall=1 td=$&after
meas tran end_pchgb trig v(clk) val=$&vh fall=1 td=$&after targ v(pchgb) val=$&vh fall=1 td=$&after
meas tran end_ren trig v(clk) val=$&vh fall=1 td=$&after targ v(ren) val=$&vh fall=1 td=$&after
meas tran end_sae trig v(clk) val=$&vh fall=1 td=$&after targ v(sae) val=$&vh fall=1 td=$&after

* time FULLQ in cycle 25 and RZ after cycle 26
let after = first + period*25 - 1e-9
let t_fullq = -1
let fullq_lead = -1
meas tran t_fullq trig v(clk) val=$&vh rise=1 td=$&after targ v(fullq) val=$&vh rise=1 td=$&after
meas tran fullq_lead trig v(fullq) val=$&vh rise=1 td=$&after targ v(drven) val=$&vh rise=1 td=$&after
let after = first + period*26 - 1e-9
let t_rz = -1
let rz_gap = -1
let rz_lead = -1
meas tran t_rz trig v(clk) val=$&vh fall=1 td=$&after targ v(rz) val=$&vh rise=1 td=$&after
meas tran rz_gap trig v(drven) val=$&vh fall=1 td=$&after targ v(rz) val=$&vh rise=1 td=$&after
let after = first + period*27 - 1e-9
meas tran rz_lead trig v(rz) val=$&vh fall=1 td=$&after targ v(drven) val=$&vh rise=1 td=$&after

* print the intervals, leaving out any measure that failed
foreach name t_drven t_biasen t_fullq fullq_lead t_wlwr w_wlwr t_wen end_drven end_biasen end_wen t_rz rz_gap rz_lead t_pchl t_rden t_pchgb t_ren ren_after_pchl t_wlrd t_sae wlrd_after_sae end_pchl end_rden end_pchgb end_ren end_sae
  let value = {$name}
  if value > -0.5
    let value_ns = value*1e9
    echo {$name}_ns = $&value_ns
  else
    echo missing: $name
  end
end

* print the slower edge of each output, 10% to 90%
let after = first + period*20 - 1e-9
foreach sig drven biasen wlwr wen
  let rise = -1
  let fall = -1
  meas tran rise trig v($sig) val=$&v1 rise=1 td=$&after targ v($sig) val=$&v9 rise=1 td=$&after
  meas tran fall trig v($sig) val=$&v9 fall=1 td=$&after targ v($sig) val=$&v1 fall=1 td=$&after
  if (rise > -0.5) and (fall > -0.5)
    let edge_ps = 1e12*(rise + fall + abs(rise - fall))/2
    echo edge_{$sig}_ps = $&edge_ps
  else
    echo missing: edge_$sig
  end
end
let after = first + period*24 - 1e-9
foreach sig pchl rden pchgb ren wlrd sae
  let rise = -1
  let fall = -1
  meas tran rise trig v($sig) val=$&v1 rise=1 td=$&after targ v($sig) val=$&v9 rise=1 td=$&after
  meas tran fall trig v($sig) val=$&v9 fall=1 td=$&after targ v($sig) val=$&v1 fall=1 td=$&after
  if (rise > -0.5) and (fall > -0.5)
    let edge_ps = 1e12*(rise + fall + abs(rise - fall))/2
    echo edge_{$sig}_ps = $&edge_ps
  else
    echo missing: edge_$sig
  end
end
let after = first + period*26 - 1e-9
foreach sig rz
  let rise = -1
  let fall = -1
  meas tran rise trig v($sig) val=$&v1 rise=1 td=$&after targ v($sig) val=$&v9 rise=1 td=$&after
  meas tran fall trig v($sig) val=$&v9 fall=1 td=$&after targ v($sig) val=$&v1 fall=1 td=$&after
  if (rise > -0.5) and (fall > -0.5)
    let edge_ps = 1e12*(rise + fall + abs(rise - fall))/2
    echo edge_{$sig}_ps = $&edge_ps
  else
    echo missing: edge_$sig
  end
end

let after = first + period*25 - 1e-9
foreach sig fullq
  let rise = -1
  let fall = -1
  meas tran rise trig v($sig) val=$&v1 rise=1 td=$&after targ v($sig) val=$&v9 rise=1 td=$&after
  meas tran fall trig v($sig) val=$&v9 fall=1 td=$&after targ v($sig) val=$&v1 fall=1 td=$&after
  if (rise > -0.5) and (fall > -0.5)
    let edge_ps = 1e12*(rise + fall + abs(rise - fall))/2
    echo edge_{$sig}_ps = $&edge_ps
  else
    echo missing: edge_$sig
  end
end

* print the supply energy of a standby, a write and a read cycle
foreach case 1 20 24
  let from = first + period*$case
  let to = from + period
  let current = 1
  meas tran current avg i(vsupply) from=$&from to=$&to
  if current < 0.5
    let energy_pj = -current*vsup*period*1e12
    echo energy_cycle{$case}_pj = $&energy_pj
  else
    echo missing: energy in cycle $case
  end
end

echo checks_ok = $&checks_ok
echo checks_total = $&checks_total
let checks_failed = checks_total - checks_ok
echo checks_failed = $&checks_failed
rusage all
.endc
.end
