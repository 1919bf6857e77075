swing reference start-up on a supply ramp

.include benches/driver_columns.spice

.param code=7
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies ramp from 0 to vdd between 100 ns and 2.1 us
vdd vdd 0 pwl(0 0 100n 0 2.1u {vdd})
vref vdds 0 pwl(0 0 100n 0 2.1u {vdd})
vbp vbp 0 {vbias}

* CE and the code rise with the supply, through buffers on it
vce ces 0 pwl(0 0 100n 0 2.1u {vdd})
vc2 c2s 0 pwl(0 0 100n 0 2.1u {vdd*bit2})
vc1 c1s 0 pwl(0 0 100n 0 2.1u {vdd*bit1})
vc0 c0s 0 pwl(0 0 100n 0 2.1u {vdd*bit0})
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
let settle_max = 0
foreach c 7 0
  alterparam code = $c
  reset

  * every node starts at 0 V
  tran 2n 6u uic

  * settled value, and checks that VG has stopped and sits near its tap
  let v_end = -1
  let v_before = -1
  let vr_end = -1
  meas tran v_end avg v(vg) from=5.8u to=6u
  meas tran v_before avg v(vg) from=5.3u to=5.5u
  meas tran vr_end avg v(xdut.vr) from=5.8u to=6u
  if v_end < 0 or v_before < 0 or vr_end < 0
    echo "swing_startup: a measure is missing at code $c"
    quit 1
  end
  let drift = abs(v_end - v_before)
  let tap_error = abs(vr_end - v(vbp)[0] * ($c + 2) / 2)
  if drift > 1m or tap_error > 10m
    echo "swing_startup: VG never settles to its code at code $c"
    quit 1
  end

  * last time VG was outside 5 mV of its final value, after the supply is up
  let outside = abs(v(vg) - v_end) gt 5m
  let index = vector(length(time))
  let last = vecmax(outside * index)
  let settle_ns = 1e9 * (time[last] - 2.1u)
  echo "vg_startup_code{$c}_ns = $&settle_ns"
  if settle_ns > settle_max
    let settle_max = settle_ns
  end
  destroy all
end
echo "vg_startup_ns = $&settle_max"
rusage all
.endc
.end
