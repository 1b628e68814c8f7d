# Ring study flow: sg13g2_IOPadOut30mA on a shared I/O ring

source [file join [file dirname [info script]] corners.tcl]

define_ring -cell sg13g2_IOPadOut30mA -counts {1 2 4 6 8 12 16} -trials 20 -seed 1 -lvdd 5.3e-9 -corners typ
run_study
write_study_report
