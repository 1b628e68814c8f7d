* @TITLE@
.include @HEADER@
.include @NETLIST_FILE@
@HAZARDS@
vvss vss 0 0
vvdd vdd 0 {vdd}
viovss iovss 0 0
viovdd iovdd 0 {vddio}
@INPUTS@
vpad pad 0 0
@DUT@
@OPTIONS@
.control
@CONTROL@
dc vpad @START@ @STOP@ @STEP@
set wr_singlescale
set wr_vecnames
wrdata iv.dat @VECTORS@
.endc
.end
