# Ring study tests

namespace eval ::studytest {}

# a ring of the default flow at typ
proc ::studytest::setup {args} {
    testing::standard_setup
    wobbl::kit::use
    wobbl::define_ring -counts {1 4} -trials 1 -corners typ {*}$args
}

test study-pitch-resistance {the ring resistance per pitch is TopMetal2's sheet resistance over the rail width} -body {
    list [format %.4f [wobbl::study::pitch_resistance iovdd]] [format %.4f [wobbl::study::pitch_resistance iovss]] \
        [expr {abs([wobbl::study::pitch_resistance iovss] - 0.011 * 80 / 50) < 1e-12}]
} -result {0.0196 0.0176 1}

test study-steps {Method C steps by 0.1 V from 0 V and ends on Vcc/2 itself} -body {
    list [wobbl::study::steps 3.3] [lrange [wobbl::study::steps 3.6] end-1 end] [lrange [wobbl::study::steps 3.0] end-1 end]
} -result {{0.00 0.10 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.30 1.40 1.50 1.60 1.650} {1.70 1.800} {1.40 1.500}}

test study-stimulus {a falling edge starts at its delay and takes 50 ps; a rising one goes the other way} -body {
    list [wobbl::study::stimulus v1 c1 fall 1.2 30e-12] [wobbl::study::stimulus v2 c2 rise 1.08 0]
} -result {{v1 c1 0 pwl(0 1.2 1.03e-09 1.2 1.08e-09 0)} {v2 c2 0 pwl(0 0 1e-09 0 1.05e-09 1.08)}}

test study-ring-lines {a ring of 4: supply pads at both ends, the quiet driver in the middle, a pin per supply pad} -body {
    studytest::setup
    set built [wobbl::study::ring_lines 4 fall 1.2 {0 10e-12 20e-12 30e-12} 5.3e-9]
    set lines [split [dict get $built lines] \n]
    set cells [lmap line [lsearch -all -inline -glob $lines xcell*] {lindex $line end}]
    set pins [lsearch -all -inline -glob $lines lpin*]
    list $cells [dict get $built quiet] [dict get $built pins] $pins \
        [llength [lsearch -all -glob $lines rdd*]] [llength [lsearch -all -glob $lines rss*]] \
        [lsearch -inline -glob $lines {vc2p_quiet *}] [llength [lsearch -all -glob $lines {vc2p_[0-9]*}]]
} -result {{sg13g2_IOPadIOVdd sg13g2_IOPadIOVss sg13g2_IOPadOut30mA sg13g2_IOPadOut30mA sg13g2_IOPadOut30mA sg13g2_IOPadOut30mA sg13g2_IOPadOut30mA sg13g2_IOPadIOVss sg13g2_IOPadIOVdd} 4 {ground {vpin1 vpin7} supply {vpin0 vpin8}} {{lpin0 iovdd0 pin0 5.3e-9} {lpin1 iovss1 pin1 5.3e-9} {lpin7 iovss7 pin7 5.3e-9} {lpin8 iovdd8 pin8 5.3e-9}} 8 8 {vc2p_quiet c2p_quiet 0 0} 4}

test study-ring-refuses {a ring with the wrong number of delays, or a study with no ring, fails} -body {
    studytest::setup
    set first [testing::error_of {wobbl::study::ring_lines 4 fall 1.2 {0 0 0} 5.3e-9}]
    set ::wobbl::study::ring {}
    list $first [testing::error_of {wobbl::study::ring}]
} -result {{wobbl: a ring of 4 drivers needs 4 delays, not 3} {wobbl: no ring is defined; call define_ring first}}

test study-define-ring-refuses {counts, trials and the pin inductance must be positive, and the cells must be the kit's} -body {
    testing::standard_setup
    wobbl::kit::use
    list [testing::error_of {wobbl::define_ring -counts {1 0}}] [testing::error_of {wobbl::define_ring -trials 0}] \
        [testing::error_of {wobbl::define_ring -lvdd -5.3e-9}] [testing::error_of {wobbl::define_ring -cell nokit_pad}] \
        [testing::error_of {wobbl::define_ring -corners nocorner}]
} -result {{wobbl: define_ring: -counts holds 0, not a whole number of 1 or more} {wobbl: define_ring: -trials must be a whole number of 1 or more} {wobbl: define_ring: -lvdd must be a positive inductance in H} {wobbl: nokit_pad is not a cell of the kit's CDL} {wobbl: no corner named nocorner (defined: typ min max)}}

test study-ring-deck {the ring deck of a trial carries the hazards on the quiet driver's IOVSS and one thread} -body {
    studytest::setup
    set job [wobbl::study::ring_job [wobbl::corner typ] 4 rise 2]
    set deck [dict get $job deck]
    list [dict get $job kind] [regexp -line {^vsub sub! iovss4 0$} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -line {^altermod darea tt=0$} $deck] [regexp -line {^\.tran 10e-12 10e-9$} $deck] \
        [llength [dict get $job record delays]] \
        [expr {[dict get $job record delays] eq [wobbl::bounce::delays [expr {1 + 4000 + 2}] 4 0 100e-12]}]
} -result {ring 1 1 1 1 4 1}

test study-driver-deck {a Method C step raises IOVSS on a falling edge and lowers IOVDD on a rising one} -body {
    studytest::setup
    set fall [dict get [wobbl::study::driver_job [wobbl::corner typ] fall 0.4] deck]
    set rise [dict get [wobbl::study::driver_job [wobbl::corner typ] rise 0.4] deck]
    list [regexp -line {^viovss iovss 0 0.4$} $fall] [regexp -line {^viovdd iovdd 0 3.3$} $fall] \
        [regexp -line {^viovss iovss 0 0$} $rise] [regexp -line {^viovdd iovdd 0 2.9$} $rise] \
        [dict get [wobbl::study::driver_job [wobbl::corner typ] rise 0.4] record rail]
} -result {1 1 1 1 2.9}

test study-flow-cells {the default flow refuses a cell in WOBBL_CELLS that it does not build, before any run} -body {
    set saved [expr {[info exists ::env(WOBBL_CELLS)] ? $::env(WOBBL_CELLS) : ""}]
    set ::env(WOBBL_CELLS) "sg13g2_IOPadOut30mA nokit_pad"
    set failed [catch {exec tclsh [file join $::wobbl::root bin wobbl] [file join $::wobbl::root flows sg13g2_io.tcl]} message]
    set ::env(WOBBL_CELLS) $saved
    list $failed [string match "*WOBBL_CELLS names nokit_pad, which the flow does not build*" $message]
} -result {1 1}

# a single driver's run as a result: its far end rises to a rail it does not reach
proc ::studytest::driver_result {} {
    set rows {}
    for {set step 0} {$step <= 200} {incr step} {
        set time [expr {$step * 1e-10}]
        # current: a triangle of 20 mA from 1 ns, up in 400 ps and down in 600 ps
        set current [expr {$time < 1e-9 ? 0.0 : $time < 1.4e-9 ? 0.02 * ($time - 1e-9) / 4e-10
            : $time < 2e-9 ? 0.02 * (2e-9 - $time) / 6e-10 : 0.0}]
        set far [expr {$time < 1e-9 ? 0.0 : 3.3 * (1 - exp(-($time - 1e-9) / 5e-9))}]
        lappend rows [list $time 0.0 [expr {-$current}] $far]
    }
    return [dict create dir hand dumps [dict create driver.dat [dict create \
        names {time i(viovss) i(viovdd) v(far)} rows $rows]]]
}

test study-driver-point {a rising driver's di/dt comes from its IOVDD current and its delay from the half-rail level} -body {
    set point [wobbl::study::driver_point [studytest::driver_result] rise 3.3]
    # 50% of 3.3 V is reached 5 ns ln 2 after 1 ns; the c2p middle is at 1.025 ns
    set want [expr {1e-9 + 5e-9 * log(2) - 1.025e-9}]
    list [format %.4g [dict get $point slope]] [expr {abs([dict get $point delay] - $want) < 5e-12}] \
        [testing::error_of {wobbl::study::driver_point [studytest::driver_result] fall 0.0}]
} -result {5e+07 1 {wobbl: the waveform never crosses 0.0000 V going down}}
