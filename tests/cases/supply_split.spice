* supply split test hierarchy

.subckt bank IN OUT VDD VSS
* two stages and a keeper on the output
xinv0 IN MID VDD VSS inverter
xinv1 MID
+ OUT VDD VSS inverter
xkeep OUT VDD VSS keeper
ckeep OUT VSS 1f
.ends bank

.subckt top IN OUT VDD VSS
xbank0 IN LINK VDD VSS bank
xbank1 LINK OUT VDD VSS bank
xclock IN VDD VSS clock_cell
rload OUT VSS 10k
.ends top
