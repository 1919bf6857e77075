polarbias-sram LRBL of a 1-read: RWL 50% to LRBL below 300 mV, one slice

.include spice/slice.spice

* The read stack of a cell holding 1 discharges LRBL, and WL_RD may rise only
* after LRBL has fallen below the LVT buffer's threshold. 300 mV is under that
* threshold at every corner, so the buffer then passes only weak-inversion
* current from GRBL. Under Monte Carlo each sample is one weak or strong cell.

vdd vdd 0 {vdd}

* the precharge ends and the footer turns on, as in the control's read cycle
vpchl pchl 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vrden rden 0 pwl(0 0 0.5n 0 0.6n {vdd})

* RWL0 through the decoder's final stage, an inv_2, with the other 15 columns'
* 25 fF of gate and wire
vrwl_in rwl_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrwl rwl_in 0 0 vdd vdd rwl0 sky130_fd_sc_hd__inv_2
crwl0 rwl0 0 25f

* WL_RD held low, so that only the cell and the precharge act on LRBL; the
* write side and the other word lines rest
xslice 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 pchl rden 0 0 vdd 0 slice

* cell 0 holds 1; the other 15 hold 0, so no leakage through their read stacks
* helps LRBL down
.ic v(xslice.xcell0.q)={vdd} v(xslice.xcell0.qb)=0
+ v(xslice.xcell1.q)=0 v(xslice.xcell1.qb)={vdd}
+ v(xslice.xcell2.q)=0 v(xslice.xcell2.qb)={vdd}
+ v(xslice.xcell3.q)=0 v(xslice.xcell3.qb)={vdd}
+ v(xslice.xcell4.q)=0 v(xslice.xcell4.qb)={vdd}
+ v(xslice.xcell5.q)=0 v(xslice.xcell5.qb)={vdd}
+ v(xslice.xcell6.q)=0 v(xslice.xcell6.qb)={vdd}
+ v(xslice.xcell7.q)=0 v(xslice.xcell7.qb)={vdd}
+ v(xslice.xcell8.q)=0 v(xslice.xcell8.qb)={vdd}
+ v(xslice.xcell9.q)=0 v(xslice.xcell9.qb)={vdd}
+ v(xslice.xcell10.q)=0 v(xslice.xcell10.qb)={vdd}
+ v(xslice.xcell11.q)=0 v(xslice.xcell11.qb)={vdd}
+ v(xslice.xcell12.q)=0 v(xslice.xcell12.qb)={vdd}
+ v(xslice.xcell13.q)=0 v(xslice.xcell13.qb)={vdd}
+ v(xslice.xcell14.q)=0 v(xslice.xcell14.qb)={vdd}
+ v(xslice.xcell15.q)=0 v(xslice.xcell15.qb)={vdd}

.control
save v(rwl0) v(xslice.lrbl) v(vdd)
tran 5p 5n
let half = v(vdd)[0] / 2
meas tran lrbl_precharge_v find v(xslice.lrbl) at=1n
meas tran t_rwl when v(rwl0)=$&half rise=1
meas tran t_low when v(xslice.lrbl)=0.3 fall=1 from=t_rwl
let t_lrbl = (t_low - t_rwl) * 1e9
echo "t_lrbl_ns = $&t_lrbl"
.endc
.end
