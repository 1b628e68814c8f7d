* a netlist with a multiplier that is not a positive number (a test case, not the kit)
.subckt nokit_clamp iovss iovdd pad gate
Xa0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=two
.ends nokit_clamp
