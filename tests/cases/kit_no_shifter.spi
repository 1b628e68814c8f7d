* a pad netlist without the gate level shifter

.subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad
Xnclamp iovss iovdd pad ngate sg13g2_Clamp_N2N2D
.ends sg13g2_IOPadOut4mA
