* a netlist for the merge of parallel transistors (a test case, not the kit)
.subckt nokit_clamp iovss iovdd pad gate
Xa0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xb0 pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
Xa1 iovss gate pad iovss sg13_hv_nmos w=4.4um l=0.6um
Xa2 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=2
Xc0 iovss gate pad iovss sg13_hv_nmos l=0.5um w=4.4um
Xd0 iovss pad dantenna l=1.26um w=27.78um
Xd1 iovss pad dantenna l=1.26um w=27.78um
Xp0 pad gate iovdd iovdd sg13_hv_pmos l=0.6um w=6.66um
Xb1 pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
.ends nokit_clamp
.subckt nokit_pad iovss iovdd pad gate
Xclamp0 iovss iovdd pad gate nokit_clamp
Xclamp1 iovss iovdd pad gate nokit_clamp
Xa0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
.ends nokit_pad
