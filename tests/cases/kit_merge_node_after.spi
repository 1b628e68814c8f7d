* a netlist whose transistor has a node after its parameters (a test case, not the kit)
.subckt nokit_clamp iovss iovdd pad gate
Xa0 iovss gate pad l=0.6um iovss sg13_hv_nmos w=4.4um
.ends nokit_clamp
