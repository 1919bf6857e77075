swing reference wake from standby

.include benches/driver_columns.spice

.param code=7 awake=0
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies
vdd vdd 0 {vdd}
vref vdds 0 {vdd}
vbp vbp 0 {vbias}

* code through buffers, CE rises at 200 ns (held high with awake=1)
vce ces 0 pwl(0 {awake*vdd} 200n {awake*vdd} 200.1n {vdd})
vc2 c2s 0 {vdd*bit2}
vc1 c1s 0 {vdd*bit1}
vc0 c0s 0 {vdd*bit0}
xbce ces 0 0 vdd vdd ce sky130_fd_sc_hd__buf_1
xbc2 c2s 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbc1 c1s 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbc0 c0s 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1

* 16 idle columns on VG
vdrv drvs 0 0
vd ds 0 0
xbdrv drvs 0 0 vdd vdd drven sky130_fd_sc_hd__buf_4
xbd ds 0 0 vdd vdd dq sky130_fd_sc_hd__buf_4

xdut ce c2 c1 c0 vbp vg vdds 0 swing_reference

xcolumns dq drven vg vdd driver_columns

.control
let wake_max = 0
let residual_max = 0
let failed = 0
foreach c 7 0
  * normal bias from the operating point with CE high, where the wake timer has run out
  alterparam code = $c
  alterparam awake = 1
  reset
  op
  let i_normal = -i(vref)
  set op_plot = $curplot

  alterparam awake = 0
  reset

  tran 2n 6u

  * standby current before CE rises
  if $c = 7
    let i_vdd = 1
    let i_vbp = 1
    meas tran i_vdd avg i(vref) from=100n to=190n
    meas tran i_vbp avg i(vbp) from=100n to=190n
    if i_vdd > 0.5 or i_vbp > 0.5
      echo "swing_wake: the standby current is missing"
      quit 1
    end
    let i_standby = -1e9 * (i_vdd + i_vbp)
    echo "i_standby_na = $&i_standby"
  end

  * settled value, and a check that VG is no longer moving
  let t_ce = -1
  let v_end = -1
  let v_before = -1
  let i_peak = 1
  let i_end = 1
  meas tran t_ce when v(ce)=0.5*v(vdd) rise=1
  meas tran v_end avg v(vg) from=5.8u to=6u
  meas tran v_before avg v(vg) from=5.3u to=5.5u
  meas tran i_peak min i(vref) from=200n to=1u
  meas tran i_end avg i(vref) from=5.5u to=6u
  if t_ce < 0 or v_end < 0 or v_before < 0 or i_peak > 0 or i_end > 0
    echo "swing_wake: a measure is missing at code $c"
    quit 1
  end
  let drift = abs(v_end - v_before)
  if drift > 1m
    echo "swing_wake: VG still moves at code $c"
    quit 1
  end

  * last time VG was outside 5 mV of its final value
  let outside = abs(v(vg) - v_end) gt 5m
  let index = vector(length(time))
  let last = vecmax(outside * index)
  let t_wake = time[last] - t_ce
  let wake_ns = 1e9 * t_wake
  echo "vg_wake_code{$c}_ns = $&wake_ns"
  if wake_ns > wake_max
    let wake_max = wake_ns
  end

  * reference current while boosted, and once the boost has ended
  let peak_ua = -1e6 * i_peak
  let end_ua = -1e6 * i_end
  let normal_ua = 1e6 * {$op_plot}.i_normal
  let residual_pct = 100 * (end_ua - normal_ua) / normal_ua
  echo "i_boost_code{$c}_ua = $&peak_ua"
  echo "i_after_code{$c}_ua = $&end_ua"
  echo "i_normal_code{$c}_ua = $&normal_ua"
  if abs(residual_pct) > residual_max
    let residual_max = abs(residual_pct)
  end
  destroy all
end
echo "boost_residual_pct = $&residual_max"
echo "vg_wake_ns = $&wake_max"
rusage all
.endc
.end
