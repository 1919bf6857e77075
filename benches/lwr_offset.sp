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
* bisection on dv for each data value, 9 steps from +/-150 mV
let trips = vector(2)
let direction = 0
while direction < 2
  let data_value = 1 - direction
  alterparam data = $&data_value
  let low = -0.15
  let high = 0.15
  let step = 0
  while step < 9
    let middle = (low + high) / 2
    alterparam dv = $&middle
    reset
    tran 50p 4n
    let decided = v(lwbl)[length(v(lwbl))-1] - v(lwblb)[length(v(lwblb))-1]
    if decided gt 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trips[direction] = (low + high) / 2
  let direction = direction + 1
end
let trip_one_mv = trips[0] * 1000
let trip_zero_mv = trips[1] * 1000
let offset = (trips[0] + trips[1]) / 2 * 1000
echo "trip_one_mv = $&trip_one_mv"
echo "trip_zero_mv = $&trip_zero_mv"
echo "offset_mv = $&offset"
.endc
.end
