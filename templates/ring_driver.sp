* @TITLE@
@MODELS@
@TEMP@
@NETLIST@
@HAZARDS@
vvss vss 0 0
vvdd vdd 0 @VDD@
viovss iovss 0 @IOVSS@
viovdd iovdd 0 @IOVDD@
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
wrdata driver.dat @VECTORS@
.endc
.end
