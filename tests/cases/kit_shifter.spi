* a pad netlist with one output-only cell and one three-state cell

.subckt sg13g2_GateLevelUpInv vdd vss iovdd core ngate pgate
.ends sg13g2_GateLevelUpInv

.subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad
Xnclamp iovss iovdd pad gate_n sg13g2_Clamp_N2N2D
Xpclamp iovss iovdd pad gate_p sg13g2_Clamp_P2N2D
Xgatelu vdd vss iovdd c2p gate_n gate_p sg13g2_GateLevelUpInv
.ends sg13g2_IOPadOut4mA

.subckt sg13g2_IOPadTriOut4mA vss vdd iovss iovdd c2p c2p_en pad
Xgatedec vdd vss iovdd c2p c2p_en ngate pgate sg13g2_GateDecode
.ends sg13g2_IOPadTriOut4mA
