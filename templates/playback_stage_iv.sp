* @TITLE@
@SUBCKT@
.param vdd=@VDD@ vddio=@IOVDD@
vvss vss 0 0
vvdd vdd 0 {vdd}
viovss iovss 0 0
viovdd iovdd 0 {vddio}
@INPUTS@
vpad pad 0 0
@INSTANCE@
.control
set num_threads=1
dc vpad @START@ @STOP@ @STEP@
set wr_singlescale
set wr_vecnames
wrdata iv.dat i(vpad) i(viovdd) i(viovss)
.endc
.end
