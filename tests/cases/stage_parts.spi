* Cells of the two-stage driver's part reader, each with one fault
.subckt wobbl_no_predriver pad ngate pgate
Xn pad ngate wobbl_clamp
Xp pad pgate wobbl_clamp
.ends wobbl_no_predriver

.subckt wobbl_two_predrivers c2p pad
Xa c2p ngate pgate wobbl_shifter
Xb c2p ngate pgate wobbl_shifter
Xn pad ngate wobbl_clamp
Xp pad pgate wobbl_clamp
.ends wobbl_two_predrivers

.subckt wobbl_unloaded_gate c2p pad
Xa c2p ngate pgate wobbl_shifter
Xn pad ngate wobbl_clamp
.ends wobbl_unloaded_gate

.subckt wobbl_continued c2p pad
Xa c2p ngate pgate wobbl_shifter
Xn
+ pad ngate wobbl_clamp
Xp pad pgate wobbl_clamp
.ends wobbl_continued
