* @TITLE@
.include @HEADER@
.include @NETLIST_FILE@
@HAZARDS@
vvss vss 0 0
vvdd vdd 0 {vdd}
viovss iovss 0 0
viovdd iovdd 0 {vddio}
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
