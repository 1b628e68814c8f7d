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
.options reltol=1e-4
.tran @STEP@ @STOP@
.control
@CONTROL@
run
set wr_singlescale
set wr_vecnames
wrdata edge.dat v(pad) v(@FAR@)
.endc
.end
