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
op
@POINTS@
.endc
.end
