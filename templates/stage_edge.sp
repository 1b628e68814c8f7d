* @TITLE@
@MODELS@
@TEMP@
@NETLIST@
@HAZARDS@
@SUPPLIES@
@INPUTS@
@LOAD@
@DUT@
@OPTIONS@
.options interp
.tran @STEP@ @STOP@
.control
@CONTROL@
run
set wr_singlescale
set wr_vecnames
wrdata edge.dat @VECTORS@
.endc
.end
