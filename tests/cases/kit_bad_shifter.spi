* a pad netlist whose gate level shifter instance lacks a node

.subckt sg13g2_GateLevelUpInv vdd vss iovdd core ngate pgate
.ends sg13g2_GateLevelUpInv

.subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad
Xgatelu vdd vss iovdd c2p ngate sg13g2_GateLevelUpInv
.ends sg13g2_IOPadOut4mA
