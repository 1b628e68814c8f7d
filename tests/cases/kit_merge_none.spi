* a netlist with no transistor to merge (a test case, not the kit)
.subckt nokit_diode iovss pad
Xd0 iovss pad dantenna l=1.26um w=27.78um
.ends nokit_diode
