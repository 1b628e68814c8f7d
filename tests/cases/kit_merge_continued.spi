* a netlist whose transistor goes on over a continuation line (a test case, not the kit)
.subckt nokit_clamp iovss iovdd pad gate
Xa0 iovss gate pad iovss sg13_hv_nmos
+ l=0.6um w=4.4um
.ends nokit_clamp
