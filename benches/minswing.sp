polarbias-sram minswing: lowest global swing that writes the cell with assist

* The swing is set by a bench source on VG, in place of the swing reference's loop, so
* that the bisection can move it continuously. scripts/minswing.py runs this deck after
* the timing deck and puts the control's pulse times and the supply in front of it.
* The figure is the far-end level that the found VG sets with WL_WR held low, 10 ns
* after DRVEN rises, so that it follows the code and not the control's timing. Near
* the minimum the follower runs in weak inversion and the line has no DC load, so the
* line never quite settles: at fs, -40 C it still rises by about 20 to 25 mV per
* doubling of time, while the far end is within 1 mV of the near end by 10 ns. The
* settling time is therefore fixed, inside the DRVEN of a 25 ns cycle.

.include spice/slice.spice

* supplies and bias pins
vdd vdd 0 {vdd}
vbp vbp 0 {vbias}
vbn vbn 0 {-vbias}
.param gate=0.9 data=1 mux=1 settle_time=10n
vg vg_source 0 {gate}
rg vg_source vg 100

* drive the data through a buffer, and the control's pulses as the timing
* deck found them at this corner and sample, through 100 ohm
* Each ramp lasts 1.25 times the measured 10 to 90% edge, so that the edge
* here has the same 10 to 90% time. mux = 0 holds WL_WR and WWL low for the
* settling run.
vdata data_source 0 {data*vdd}
xdata data_source 0 0 vdd vdd data_bit sky130_fd_sc_hd__buf_2
vdrven drven_source 0 pwl(0 0 {t_drven - e_drven/1.6} 0 {t_drven + e_drven/1.6} {vdd})
rdrven drven_source drven 100
cdrven drven 0 178f
vbiasen biasen_source 0 pwl(0 0 {t_biasen - e_biasen/1.6} 0 {t_biasen + e_biasen/1.6} {vdd})
rbiasen biasen_source biasen 100
cbiasen biasen 0 122f
vwlwr wlwr_source 0 pwl(0 0 {t_open - e_open/1.6} 0 {t_open + e_open/1.6} {mux*vdd}
+ {t_close - e_close/1.6} {mux*vdd} {t_close + e_close/1.6} 0)
rwlwr wlwr_source wlwr 100
cwlwr wlwr 0 145f
vwwl wwl_source 0 pwl(0 0 {t_wwl - e_wwl/1.6} 0 {t_wwl + e_wwl/1.6} {mux*vdd})
rwwl wwl_source wwl0 100
cwwl wwl0 0 25f

* one column's write path with the lumped global load
xdriver data_bit drven 0 0 vg gwbl_near gwblb_near vdd 0 write_driver
cgwbln gwbl_near 0 165f
rgwbl gwbl_near gwbl 1.5k
cgwblf gwbl 0 165f
cgwblbn gwblb_near 0 165f
rgwblb gwblb_near gwblb 1.5k
cgwblbf gwblb 0 165f
xbias data_bit biasen vssl vssr vbp vbn vdd 0 bias_switch
xslice gwbl gwblb vdd wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wlwr 0 vdd 0 vssl vssr vdd 0 slice

* cell and receiver start on the opposite data, global lines at VSS
.ic v(xslice.xcell0.q)={(1-data)*vdd} v(xslice.xcell0.qb)={data*vdd}
+ v(xslice.lwbl)={(1-data)*vdd} v(xslice.lwblb)={data*vdd}
+ v(gwbl)=0 v(gwblb)=0 v(gwbl_near)=0 v(gwblb_near)=0

* run lengths, read back in the control block
vstop stop 0 {t_stop}
rstop stop 0 1k
vsettle settle 0 {t_drven + settle_time}
rsettle settle 0 1k

.option klu

.control
save v(vdd) v(wlwr) v(gwbl) v(gwblb) v(xslice.xcell0.q)
let t_end = @vstop[dc]
let t_settled = @vsettle[dc]

* results are kept in the const plot, because each tran opens a plot of its own
let found = vector(2)
let gates = vector(2)
let falls = vector(2)
let supply_found = -1
let direction = 0
while direction < 2
  let data_value = 1 - direction
  alterparam data = $&data_value
  alterparam mux = 1
  reset

  * Step 0 runs VG = 0, which leaves the lines at their idle level, and step 1
  * runs VG = VDD, the most the followers can give, which must write the cell.
  * Ten bisection steps follow, 1.9 mV at 1.95 V.
  let low = 0
  let high = 0
  let gate_found = -1
  let fall_found = -1
  let step = 0
  while step < 12
    let middle = (low + high) / 2
    if step eq 0
      let middle = low
    end
    if step eq 1
      let middle = high
    end
    alter vg dc = $&middle
    tran 50p $&t_end

    * read the run, then leave its plot
    let last = length(time) - 1
    let stop = time[last]
    let supply = v(vdd)[last]
    let half = supply / 2
    let q = v(xslice.xcell0.q)[last]
    let written = q gt half
    if data_value eq 0
      let written = q lt half
    end
    let fall_one = -1
    let fall_zero = -1
    meas tran fall_one find v(gwbl) when v(wlwr)=$&half fall=1
    meas tran fall_zero find v(gwblb) when v(wlwr)=$&half fall=1
    let fall = fall_one - fall_zero
    if data_value eq 0
      let fall = fall_zero - fall_one
    end
    set stop = "$&stop"
    set supply = "$&supply"
    set written = "$&written"
    set fall_one = "$&fall_one"
    set fall_zero = "$&fall_zero"
    set fall = "$&fall"
    setplot const
    destroy all

    * void the run on a short transient or a missing level
    if $stop < t_end * 0.999
      echo "minswing: transient stopped at $stop s"
      quit 1
    end
    if $fall_one < -0.5 or $fall_zero < -0.5
      echo "minswing: no line level at the fall of WL_WR"
      quit 1
    end

    * check the ends, then bisect
    * At VG = 0 the data line still sits about 20 mV up, coupled from the data
    * switch's gate, and with the rails tilted the receiver can write the cell
    * there. The swing is then no more than that level, so VG = 0 is taken as
    * the found gate once VG = VDD has been checked as well.
    if step eq 0
      let idle = $written
      if idle
        echo "minswing: data $&data_value is written at VG = 0, at the idle line level"
        let gate_found = 0
        let fall_found = $fall
      end
      let high = $supply
      let supply_found = $supply
    end
    if step eq 1
      if $written = 0
        echo "minswing: data $&data_value is not written at VG = VDD, the top of the search"
        quit 1
      end
      if idle
        let step = 12
      else
        let gate_found = high
        let fall_found = $fall
      end
    end
    if step gt 1
      if step lt 12
        if $written
          let high = middle
          let gate_found = middle
          let fall_found = $fall
        else
          let low = middle
        end
      end
    end
    let step = step + 1
  end
  if gate_found < 0
    echo "minswing: no gate found for data $&data_value"
    quit 1
  end

  * settle at the found VG with WL_WR and WWL held low
  alterparam mux = 0
  reset
  alter vg dc = $&gate_found
  tran 0.2n $&t_settled
  let last = length(time) - 1
  let stop = time[last]
  let level = v(gwbl)[last]
  if data_value eq 0
    let level = v(gwblb)[last]
  end
  set stop = "$&stop"
  set level = "$&level"
  setplot const
  destroy all
  if $stop < t_settled * 0.999
    echo "minswing: settling run stopped at $stop s"
    quit 1
  end

  let found[direction] = $level * 1000
  let gates[direction] = gate_found * 1000
  let falls[direction] = fall_found * 1000
  let direction = direction + 1
end

let vmin_one = found[0]
let vmin_zero = found[1]
let fall_one = falls[0]
let fall_zero = falls[1]
let gate_one = gates[0]
let gate_zero = gates[1]
echo "supply_v = $&supply_found"
echo "vmin_mv = $&vmin_one"
echo "vmin_mirror_mv = $&vmin_zero"
echo "wlwr_fall_diff_mv = $&fall_one"
echo "wlwr_fall_diff_mirror_mv = $&fall_zero"
echo "vg_mv = $&gate_one"
echo "vg_mirror_mv = $&gate_zero"
quit 0
.endc
.end
