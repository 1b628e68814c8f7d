* @TITLE@
@SUBCKT@
.param vddio=@IOVDD@
viovss iovss 0 0
viovdd iovdd 0 {vddio}
@LOAD@
@INSTANCE@
@OPTIONS@
.options interp
.options rshunt=1e12
.tran @STEP@ @STOP@
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata edge.dat @VECTORS@
.endc
.end
