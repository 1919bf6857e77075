polarbias-sram lwr_offset: NS-LWR input offset with the VSS bias on

* supplies and bias pins
vdd vdd 0 {vdd}
vbp vbp 0 {vbias}
vbn vbn 0 {-vbias}

* global lines at 175 mV common mode, differential dv, through the lumped column load
.param dv=0 data=1 common=0.175
vgwbl gwbl_source 0 {common + dv/2}
vgwblb gwblb_source 0 {common - dv/2}
rgwbl gwbl_source gwbl 1.5k
rgwblb gwblb_source gwblb 1.5k
cgwbl gwbl 0 330f
cgwblb gwblb 0 330f

* write mux pulse and rail select through sky130_fd_sc_hd buffers
vwlwr wlwr_source 0 pwl(0 0 1n 0 1.1n {vdd} 1.7n {vdd} 1.8n 0)
xwlwr wlwr_source 0 0 vdd vdd wlwr sky130_fd_sc_hd__buf_4
vdata data_source 0 {data*vdd}
xdata data_source 0 0 vdd vdd data_bit sky130_fd_sc_hd__buf_2
xbias data_bit vdd vssl vssr vbp vbn vdd 0 bias_switch

* receiver with the 16 cells of its local block
xassist gwbl gwblb vdd lwbl lwblb lrbl wlwr 0 vdd 0 vssl vssr vssrd vdd 0 assist
xcell0 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell1 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell2 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell3 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell4 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell5 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell6 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell7 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell8 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell9 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell10 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell11 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell12 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell13 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell14 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
xcell15 0 0 lwbl lwblb lrbl vssl vssr vssrd vdd 0 bitcell8t
cwlwbl lwbl 0 7f
cwlwblb lwblb 0 7f

* receiver starts on the opposite data
.ic v(lwbl)={(1-data)*vdd} v(lwblb)={data*vdd}

.control
save v(vdd) v(lwbl) v(lwblb)

* results are kept in the const plot, because each tran opens a plot of its own
let trips = vector(2)
let direction = 0
while direction < 2
  let data_value = 1 - direction
  alterparam data = $&data_value

  * steps 0 and 1 at dv = +150 and -150 mV, then nine bisection steps (0.6 mV)
  let low = -0.15
  let high = 0.15
  let step = 0
  while step < 11
    let middle = (low + high) / 2
    if step eq 0
      let middle = high
    end
    if step eq 1
      let middle = low
    end
    alterparam dv = $&middle
    reset
    tran 50p 8n

    * read the run, then leave its plot
    let last = length(time) - 1
    let stop = time[last]
    let decided = (v(lwbl)[last] - v(lwblb)[last]) / v(vdd)[last]
    set stop = "$&stop"
    set decided = "$&decided"
    setplot const
    destroy all

    * void the run on a short transient
    if $stop < 7.9e-9
      echo "lwr_offset: transient stopped at $stop s"
      quit 1
    end

    * Both ends must resolve to at least half of VDD by 8 ns, which the slow
    * PMOS of sf at -40 C needs. Near the trip point the receiver is still
    * regenerating at 8 ns, so the bisection takes the sign.
    if step eq 0
      if $decided < 0.5
        echo "lwr_offset: data $&data_value, LWBL is not high at dv = +150 mV"
        quit 1
      end
    end
    if step eq 1
      if $decided > -0.5
        echo "lwr_offset: data $&data_value, LWBL is not low at dv = -150 mV"
        quit 1
      end
    end

    * bisect
    if step gt 1
      if $decided > 0
        let high = middle
      else
        let low = middle
      end
    end
    let step = step + 1
  end
  let trips[direction] = (low + high) / 2
  let direction = direction + 1
end

* each direction with its own rail bias, as GWBL - GWBLB at the trip
let offset_one = trips[0] * 1000
let offset_zero = trips[1] * 1000
echo "offset_mv = $&offset_one"
echo "offset_mirror_mv = $&offset_zero"
quit 0
.endc
.end
