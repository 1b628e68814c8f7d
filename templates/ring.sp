* @TITLE@
@MODELS@
@TEMP@
@NETLIST@
@HAZARDS@
vvdd vdd 0 @VDD@
vboard board_iovdd 0 @IOVDD@
@RING@
@OPTIONS@
.options interp
.options reltol=1e-4 itl4=100
.tran @STEP@ @STOP@
.control
@CONTROL@
run
set wr_singlescale
set wr_vecnames
wrdata ring.dat @VECTORS@
.endc
.end
