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

# by hand: 2e-7 H/m x 80 um x (ln(160 / 48) + 0.5 + 0.2235 x 48 / 80) = 29.41 pH on
# IOVDD (45 um wide, 3 um thick), and with 53 um in place of 48 um 28.05 pH on IOVSS
test study-pitch-inductance {the inductance per pitch that the ring leaves out is that of a TopMetal2 bar of the pitch and the rail width} -body {
    list [format %.2f [expr {[wobbl::study::pitch_inductance iovdd] * 1e12}]] \
        [format %.2f [expr {[wobbl::study::pitch_inductance iovss] * 1e12}]]
} -result {29.41 28.05}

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
        [lsearch -inline -glob $lines {rdd1 *}] [llength [lsearch -all -regexp $lines {^l(dd|ss)}]] \
        [lsearch -inline -glob $lines {vc2p_quiet *}] [llength [lsearch -all -glob $lines {vc2p_[0-9]*}]]
} -result {{sg13g2_IOPadIOVdd sg13g2_IOPadIOVss sg13g2_IOPadOut30mA sg13g2_IOPadOut30mA sg13g2_IOPadOut30mA sg13g2_IOPadOut30mA sg13g2_IOPadOut30mA sg13g2_IOPadIOVss sg13g2_IOPadIOVdd} 4 {ground {vpin1 vpin7} supply {vpin0 vpin8}} {{lpin0 iovdd0 pin0 5.3e-9} {lpin1 iovss1 pin1 5.3e-9} {lpin7 iovss7 pin7 5.3e-9} {lpin8 iovdd8 pin8 5.3e-9}} 8 8 {rdd1 iovdd0 iovdd1 0.0195556} 0 {vc2p_quiet c2p_quiet 0 0} 4}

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

# the merge of parallel transistors on a case netlist
proc ::studytest::merge {name} {
    set target [file join [testing::temp_dir merge] $name]
    set result [catch {wobbl::kit::merged_copy [testing::cases $name] $target} found]
    if {$result} {
        return [list $result $found]
    }
    return [list $result [dict get $found before] [dict get $found after] \
        [lsearch -all -inline -regexp [split [wobbl::read_text $target] \n] {^[X.]}]]
}

test study-merge-case {transistors that share nodes, model and parameters merge in their subcircuit; m adds up; diodes and cells stay} -body {
    studytest::merge kit_merge.spi
} -result {0 8 5 {{.subckt nokit_clamp iovss iovdd pad gate} {Xa0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=4} {Xb0 pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um m=2} {Xc0 iovss gate pad iovss sg13_hv_nmos l=0.5um w=4.4um m=1} {Xd0 iovss pad dantenna l=1.26um w=27.78um} {Xd1 iovss pad dantenna l=1.26um w=27.78um} {Xp0 pad gate iovdd iovdd sg13_hv_pmos l=0.6um w=6.66um m=1} {.ends nokit_clamp} {.subckt nokit_pad iovss iovdd pad gate} {Xclamp0 iovss iovdd pad gate nokit_clamp} {Xclamp1 iovss iovdd pad gate nokit_clamp} {Xa0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=1} {.ends nokit_pad}}}

test study-merge-refuses {a continuation line, a garbled multiplier or node order, a missing file or no transistor at all fails} -body {
    list [studytest::merge kit_merge_continued.spi] [studytest::merge kit_merge_bad_m.spi] \
        [studytest::merge kit_merge_none.spi] [lindex [studytest::merge kit_merge_missing.spi] 0] \
        [studytest::merge kit_merge_node_after.spi]
} -match glob -result {{1 {wobbl: */kit_merge_continued.spi: continuation lines are not read by the merge: '+ l=0.6um w=4.4um'}} {1 {wobbl: */kit_merge_bad_m.spi: nokit_clamp: cannot read the multiplier of 'Xa0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=two'}} {1 {wobbl: */kit_merge_none.spi: no transistor of {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos} to merge}} 1 {1 {wobbl: */kit_merge_node_after.spi: nokit_clamp: a node follows a parameter in 'Xa0 iovss gate pad l=0.6um iovss sg13_hv_nmos w=4.4um'}}}

test study-merge-kit {the kit's IOVdd pad clamp and RC inverter shrink to a few instances and the rings read the copy} -body {
    studytest::setup
    set found [wobbl::kit::merged_copy]
    set text [split [wobbl::read_text [dict get $found path]] \n]
    set deck [dict get [wobbl::study::ring_job [wobbl::corner typ] 1 fall 1] deck]
    set driver [dict get [wobbl::study::driver_job [wobbl::corner typ] fall 0.0] deck]
    list [dict get $found before] [dict get $found after] \
        [lsearch -inline -regexp $text {^Xclamp_g0_r0 iovss gate pad iovss }] \
        [regexp -line {^\.include ../../kit/sg13g2_io_merged.spi$} $deck] \
        [regexp -line {^\.include ../../kit/sg13g2_io_merged.spi$} $driver]
} -result {413 53 {Xclamp_g0_r0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=88} 1 1}

# A second simulation: the falling ring of one driver at min, cut to 4 ns (its
# bounce peaks at 3.03 ns), on the merged copy and on the kit netlist. The kit
# netlist's run takes about 80 s of CPU time.
test study-merge-second-simulation {a ring on the merged copy gives the bounce, quiet line and pin di/dt of the kit netlist} -body {
    studytest::setup -corners min
    wobbl::kit::merged_copy
    set job [wobbl::study::ring_job [wobbl::corner min] 1 fall 1]
    set merged [string map {".tran 10e-12 10e-9" ".tran 10e-12 4e-9"} [dict get $job deck]]
    set kit [string map [list $::wobbl::study::netlist ".include ../../kit/sg13g2_io.spi"] $merged]
    set jobs [lmap deck [list $merged $kit] name {merged kit} {
        dict merge $job [dict create deck $deck label "merge check $name"]
    }]
    set figures [lmap result [wobbl::runner::run $jobs] {wobbl::study::ring_figures $result [dict get $job record]}]
    lassign $figures one two
    set worst 0.0
    foreach key {bounce quiet_far quiet_pad calculated} {
        set difference [expr {100.0 * abs([dict get $one $key] - [dict get $two $key]) / abs([dict get $two $key])}]
        set worst [expr {max($worst, $difference)}]
    }
    list [expr {$merged ne $kit}] [expr {$worst < 0.1}] [expr {[dict get $two bounce] > 0.01}]
} -result {1 1 1}

# a study of two counts with two trials each, as run_study writes it
proc ::studytest::study {} {
    set trial [list trial 1 b 0.1 a 0.08 quiet_far -0.04 quiet_pad -0.05 calculated 0.1 calculation_error_pct 0.5 cpu 4.0]
    set one [dict create a_worst 0.09 c [dict create status root v 0.085] b_median 0.105 b_worst 0.11 \
        ratio_median 0.78 ratio_worst 0.8 quiet_median 0.04 quiet_worst 0.045 \
        trials [list $trial [dict merge $trial {trial 2 b 0.11 calculation_error_pct 0.7 cpu 6.0}]]]
    set four [dict merge $one [dict create a_worst 0.36 c [dict create status miss last_v 0.3 last_shift 1.65] \
        trials [list [dict merge $trial {b 0.3 cpu 10.0}] [dict merge $trial {trial 2 b 0.32 cpu 14.0}]]]]
    set rings {}
    foreach count {1 1 4 4} cpu {4.0 6.0 10.0 14.0} {
        lappend rings [dict create corner typ sense fall count $count cpu $cpu]
    }
    return [dict create methods [dict create typ [dict create fall [dict create counts [dict create 1 $one 4 $four]]]] \
        wall 25.0 cpu 40.0 workers 2 rings $rings]
}

test study-report {the report states the ring, the cost per N, the efficiency, the second calculation and a miss} -body {
    studytest::setup
    set folder [testing::temp_dir report]
    set path [file join $folder study.tcl]
    wobbl::write_text $path "[studytest::study]\n"
    set text [split [wobbl::read_text [wobbl::write_study_report $path $folder]] \n]
    list [llength [lsearch -all -glob $text "*29.4 pH per pitch on IOVDD and 28.0 pH on IOVSS*"]] \
        [lsearch -inline -glob $text "parallel efficiency*"] \
        [lsearch -inline -glob $text "typ    fall    1*"] [lsearch -inline -glob $text "typ    fall    4*"] \
        [lsearch -inline -glob $text "second calculation*"] \
        [llength [lsearch -all -glob $text "*miss (last 300.0 mV)*"]] \
        [file exists [file join $folder study_histogram_quiet_far_fall.png]]
} -result {1 {parallel efficiency (CPU time over wall time times workers): 80%} {typ    fall    1      2       5.0       6.0} {typ    fall    4      2      12.0      14.0} {second calculation at N = 1, (L/2) di/dt of the pins against B: worst 0.70% over 2 trials} 1 1}

test study-report-refuses {a study file that is garbled or holds no results fails} -body {
    studytest::setup
    set folder [testing::temp_dir report_bad]
    set path [file join $folder study.tcl]
    wobbl::write_text $path "methods \{unclosed\n"
    set garbled [testing::error_of [list wobbl::write_study_report $path $folder]]
    wobbl::write_text $path "wall 1.0 cpu 2.0\n"
    list $garbled [testing::error_of [list wobbl::write_study_report $path $folder]] \
        [lindex [testing::error_of [list wobbl::write_study_report [file join $folder missing.tcl] $folder]] 0]
} -match glob -result {{wobbl: write_study_report: * holds no study results} {wobbl: write_study_report: * holds no study results} wobbl:}
