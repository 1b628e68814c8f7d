* @TITLE@
@MODELS@
@TEMP@
@NETLIST@
@HAZARDS@
@SUPPLIES@
@INPUTS@
@DUT@
@OPTIONS@
.control
@CONTROL@
set wr_singlescale
set wr_vecnames
dc @SWEEP@
wrdata dc.dat @VECTORS@
@MORE@
.endc
.end
