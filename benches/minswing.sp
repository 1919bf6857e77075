polarbias-sram minswing: lowest global swing that writes the cell with assist

* The swing is set by a bench source on VG, in place of the swing reference's loop, so
* that the bisection can move it continuously; the figure is the far-end GWBL level.

.include spice/slice.spice

* supplies and bias pins
vdd vdd 0 {vdd}
vbp vbp 0 {vbias}
vbn vbn 0 {-vbias}
.param gate=0.9 data=1
vg vg_source 0 {gate}
rg vg_source vg 100

* data, driver enable, write mux and word line through sky130_fd_sc_hd buffers
vdata data_source 0 {data*vdd}
xdata data_source 0 0 vdd vdd data_bit sky130_fd_sc_hd__buf_2
vdrven drven_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
xdrven drven_source 0 0 vdd vdd drven sky130_fd_sc_hd__buf_4
vwlwr wlwr_source 0 pwl(0 0 2.2n 0 2.3n {vdd} 2.8n {vdd} 2.9n 0)
xwlwr wlwr_source 0 0 vdd vdd wlwr sky130_fd_sc_hd__buf_4
vwwl wwl_source 0 pwl(0 0 3.25n 0 3.35n {vdd} 8n {vdd} 8.1n 0)
xwwl wwl_source 0 0 vdd vdd wwl0 sky130_fd_sc_hd__buf_4

* one column's write path with the lumped global load
xdriver data_bit drven 0 0 vg gwbl_near gwblb_near vdd 0 write_driver
cgwbln gwbl_near 0 165f
rgwbl gwbl_near gwbl 1.5k
cgwblf gwbl 0 165f
cgwblbn gwblb_near 0 165f
rgwblb gwblb_near gwblb 1.5k
cgwblbf gwblb 0 165f
xbias data_bit drven vssl vssr vbp vbn vdd 0 bias_switch
xslice gwbl gwblb vdd wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wlwr 0 vdd 0 vssl vssr vdd 0 slice

* cell and receiver start on the opposite data, global lines at VSS
.ic v(xslice.xcell0.q)={(1-data)*vdd} v(xslice.xcell0.qb)={data*vdd}
+ v(xslice.lwbl)={(1-data)*vdd} v(xslice.lwblb)={data*vdd}
+ v(gwbl)=0 v(gwblb)=0 v(gwbl_near)=0 v(gwblb_near)=0

.control
save v(vdd) v(gwbl) v(gwblb) v(xslice.xcell0.q)

* results are kept in the const plot, because each tran opens a plot of its own
let found = vector(2)
let direction = 0
while direction < 2
  let data_value = 1 - direction
  alterparam data = $&data_value

  * Step 0 runs VG = 0, which leaves the lines at VSS and must not write the
  * cell, and step 1 runs VG = VDD, the most the followers can give, which
  * must write it. Ten bisection steps follow, 1.9 mV at 1.95 V.
  let low = 0
  let high = 0
  let swing = 0
  let step = 0
  while step < 12
    let middle = (low + high) / 2
    if step eq 0
      let middle = low
    end
    if step eq 1
      let middle = high
    end
    alterparam gate = $&middle
    reset
    tran 50p 9n

    * read the run, then leave its plot
    let last = length(time) - 1
    let stop = time[last]
    let supply = v(vdd)[last]
    let q = v(xslice.xcell0.q)[last]
    let written = q gt supply / 2
    if data_value eq 0
      let written = q lt supply / 2
    end
    let level_one = -1
    let level_zero = -1
    meas tran level_one find v(gwbl) at=2.2n
    meas tran level_zero find v(gwblb) at=2.2n
    let level = level_one
    if data_value eq 0
      let level = level_zero
    end
    set stop = "$&stop"
    set supply = "$&supply"
    set written = "$&written"
    set level = "$&level"
    setplot const
    destroy all

    * void the run on a short transient or a missing level
    if $stop < 8.9e-9
      echo "minswing: transient stopped at $stop s"
      quit 1
    end
    if $level < -0.5
      echo "minswing: no line level at 2.2 ns"
      quit 1
    end

    * check the ends, then bisect
    if step eq 0
      if $written
        echo "minswing: data $&data_value is written at VG = 0, with no swing"
        quit 1
      end
      let high = $supply
    end
    if step eq 1
      if $written = 0
        echo "minswing: data $&data_value is not written at VG = VDD, the top of the search"
        quit 1
      end
      let swing = $level
    end
    if step gt 1
      if $written
        let high = middle
        let swing = $level
      else
        let low = middle
      end
    end
    let step = step + 1
  end
  let found[direction] = swing * 1000
  let direction = direction + 1
end

let vmin_one = found[0]
let vmin_zero = found[1]
echo "vmin_mv = $&vmin_one"
echo "vmin_mirror_mv = $&vmin_zero"
quit 0
.endc
.end
