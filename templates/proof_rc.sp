* @TITLE@
@INPUTS@
@LOAD@
@OPTIONS@
.options interp
.tran @STEP@ @STOP@
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata edge.dat @VECTORS@
.endc
.end
