polarbias-sram minswing timing: the control's write pulses at this corner

.include spice/slice.spice
.include spice/row_decoder.spice
.include spice/control.spice
.include benches/other_columns.spice
.include benches/write_path.spice

* supplies and bias pins
vdd vdd 0 {vdd}
vbp vbp 0 {vbias}
vbn vbn 0 {-vbias}
vg vg_source 0 {vdd}
rg vg_source vg 100

* WWL level at which the run stops, read back in the control block
vwwl_stop wwl_stop 0 {0.95*vdd}
rwwl_stop wwl_stop 0 1k

* a write of 1 into row 0 at the rising edge at 1 ns
vclk clk_source 0 pwl(0 0 1n 0 1.1n {vdd})
rclk clk_source clk 100
vce ce 0 {vdd}
vwe we 0 {vdd}
vfull full 0 0
vassist assist 0 {vdd}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
vd d_source 0 {vdd}
rd d_source d 100

xcontrol clk ce we full assist a0 a1 a2 a3 aq0 aq1 aq2 aq3 wen ren drven fullq biasen rz
+ wlwr wlrd pchl rden pchgb sae ceq vdd 0 control
xdecoder aq0 aq1 aq2 aq3 wen ren wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 row_decoder

* column 0: data flop, driver, global lines, bias switch and slice
xline clk d drven fullq rz vg gwbl gwblb dq vdd vdd driver_line
xbias dq biasen vssl vssr vbp vbn vdd 0 bias_switch
xslice gwbl gwblb vdd wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wlwr wlrd pchl rden vssl vssr vdd 0 slice

* the other 15 columns on the control's lines and the word lines
xothers wlwr drven fullq rz biasen pchl rden wlrd pchgb sae
+ wwl0 rwl0 wwl1 rwl1 wwl2 rwl2 wwl3 rwl3 wwl4 rwl4 wwl5 rwl5 wwl6 rwl6 wwl7 rwl7
+ wwl8 rwl8 wwl9 rwl9 wwl10 rwl10 wwl11 rwl11 wwl12 rwl12 wwl13 rwl13 wwl14 rwl14 wwl15 rwl15 other_columns

* cell and receiver start on 0, global lines at VSS
.ic v(xslice.xcell0.q)=0 v(xslice.xcell0.qb)={vdd}
+ v(xslice.lwbl)=0 v(xslice.lwblb)={vdd}
+ v(gwbl)=0 v(gwblb)=0

* start awake, with both toggle flops at 0
.ic v(xcontrol.xce.a_1059_315#)=0 v(xcontrol.xce.a_891_413#)={vdd}
+ v(xcontrol.xdone.a_1059_315#)=0 v(xcontrol.xdone.a_891_413#)={vdd}
.ic v(xcontrol.xwrite_toggle.a_1059_315#)={vdd} v(xcontrol.xwrite_toggle.a_891_413#)=0
+ v(xcontrol.xread_toggle.a_1059_315#)={vdd} v(xcontrol.xread_toggle.a_891_413#)=0

* trtol=2 as in the macro bench
.option trtol=2 klu

.control
save v(vdd) v(clk) v(drven) v(biasen) v(wlwr) v(wwl0)

* stop once WWL is up, since only the pulse edges are used
let wwl_stop = @vwwl_stop[dc]
stop when v(wwl0) > $&wwl_stop
tran 50p 11n
rusage time

* measure 50% points and 10 to 90% edges
* A failed measure keeps its old value, so each starts at -1 and the run
* fails if one is left there.
let high = v(vdd)[0]
let half = high / 2
let low10 = high / 10
let high90 = high * 9 / 10
let t_clock = -1
let t_drven = -1
let t_biasen = -1
let t_open = -1
let t_close = -1
let t_wwl = -1
let rise_drven = -1
let rise_biasen = -1
let rise_wlwr = -1
let fall_wlwr = -1
let rise_wwl = -1
meas tran t_clock when v(clk)=$&half rise=1
meas tran t_drven when v(drven)=$&half rise=1
meas tran t_biasen when v(biasen)=$&half rise=1
meas tran t_open when v(wlwr)=$&half rise=1
meas tran t_close when v(wlwr)=$&half fall=1
meas tran t_wwl when v(wwl0)=$&half rise=1
meas tran rise_drven trig v(drven) val=$&low10 rise=1 targ v(drven) val=$&high90 rise=1
meas tran rise_biasen trig v(biasen) val=$&low10 rise=1 targ v(biasen) val=$&high90 rise=1
meas tran rise_wlwr trig v(wlwr) val=$&low10 rise=1 targ v(wlwr) val=$&high90 rise=1
meas tran fall_wlwr trig v(wlwr) val=$&high90 fall=1 targ v(wlwr) val=$&low10 fall=1
meas tran rise_wwl trig v(wwl0) val=$&low10 rise=1 targ v(wwl0) val=$&high90 rise=1
let times = vector(6)
let times[0] = t_clock
let times[1] = t_drven
let times[2] = t_biasen
let times[3] = t_open
let times[4] = t_close
let times[5] = t_wwl
let edges = vector(5)
let edges[0] = rise_drven
let edges[1] = rise_biasen
let edges[2] = rise_wlwr
let edges[3] = fall_wlwr
let edges[4] = rise_wwl
if vecmin(times) le 0 or vecmin(edges) le 0
  echo "minswing timing: a pulse edge is missing"
  quit 1
end

* times from the clock edge, in ns
let drven_ns = (t_drven - t_clock) * 1e9
let biasen_ns = (t_biasen - t_clock) * 1e9
let open_ns = (t_open - t_clock) * 1e9
let close_ns = (t_close - t_clock) * 1e9
let wwl_ns = (t_wwl - t_clock) * 1e9
let edge_drven_ns = edges[0] * 1e9
let edge_biasen_ns = edges[1] * 1e9
let edge_open_ns = edges[2] * 1e9
let edge_close_ns = edges[3] * 1e9
let edge_wwl_ns = edges[4] * 1e9
echo "supply_v = $&high"
echo "drven_ns = $&drven_ns"
echo "biasen_ns = $&biasen_ns"
echo "open_ns = $&open_ns"
echo "close_ns = $&close_ns"
echo "wwl_ns = $&wwl_ns"
echo "edge_drven_ns = $&edge_drven_ns"
echo "edge_biasen_ns = $&edge_biasen_ns"
echo "edge_open_ns = $&edge_open_ns"
echo "edge_close_ns = $&edge_close_ns"
echo "edge_wwl_ns = $&edge_wwl_ns"
quit 0
.endc
.end
