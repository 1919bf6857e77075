polarbias-sram standby cell: one bit cell's supply current at the standby bias

* the cell holds 1 with its local lines at the same value, as in the standby bench's odd columns
vdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vlwbl lwbl 0 {vdd}
vlwblb lwblb 0 0
vlrbl lrbl 0 {vdd}
vvssrd vssrd 0 {vdd}

* cell with its rails at VSS, as built
vcell vdd cell_supply 0
xcell wwl rwl lwbl lwblb lrbl 0 0 vssrd cell_supply 0 bitcell8t

* cell with its rails raised to VBP, as the plan's standby remedy would leave them
vraised vdd raised_supply 0
vrails raised_rails 0 {vbias}
xraised wwl rwl lwbl lwblb lrbl raised_rails raised_rails vssrd raised_supply 0 bitcell8t

.nodeset v(xcell.q)={vdd} v(xcell.qb)=0 v(xraised.q)={vdd} v(xraised.qb)=0

.control
op
let cell_na = i(vcell) * 1e9
let pullup_na = @m.xcell.xmpur.msky130_fd_pr__pfet_01v8[id] * 1e9
let pulldown_na = @m.xcell.xmpdl.msky130_fd_pr__nfet_01v8[id] * 1e9
let raised_na = i(vraised) * 1e9
let macro_array_ua = cell_na * 256 / 1000
let raised_saving_pct = 100 * (cell_na - raised_na) / cell_na
let q = v(xcell.q)
let qb = v(xcell.qb)
echo "q = $&q"
echo "qb = $&qb"
echo "cell_na = $&cell_na"
echo "pullup_na = $&pullup_na"
echo "pulldown_na = $&pulldown_na"
echo "macro_array_ua = $&macro_array_ua"
echo "raised_na = $&raised_na"
echo "raised_saving_pct = $&raised_saving_pct"
if q lt v(vdd) / 2
  echo "standby_cell: the cell does not hold 1"
  quit 1
end
.endc
.end
