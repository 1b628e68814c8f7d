# Output-only and input cell tests

namespace eval ::outtest {
    variable vccs {typ 3300 min 3000 max 3600}
}

# a sweep on the grid from a script of v in mV
proc ::outtest::sweep {script} {
    set lambda [list v $script]
    return [lmap v [wobbl::iv::grid $wobbl::iv::sweep] {apply $lambda $v}]
}

# the forced-off copy of a case netlist, with the other kit files as they are
proc ::outtest::forced_off {name} {
    wobbl::kit::use spice [testing::cases $name]
    set result [catch {wobbl::kit::forced_off_copy} found]
    wobbl::kit::use
    return [list $result $found]
}

test output-forced-off-case {the level shifter of an output-only cell gives way to two sources; other cells stay} -body {
    lassign [outtest::forced_off kit_shifter.spi] failed found
    set text [wobbl::read_text [dict get $found path]]
    list $failed [dict get $found cells] \
        [regexp -line {^vforce_ngate gate_n iovss 0$} $text] \
        [regexp -line {^vforce_pgate gate_p iovdd 0$} $text] \
        [regexp -line {^Xgatelu } $text] \
        [regexp -line {^Xgatedec vdd vss iovdd c2p c2p_en ngate pgate sg13g2_GateDecode$} $text] \
        [file tail [dict get $found path]]
} -result {0 sg13g2_IOPadOut4mA 1 1 0 1 sg13g2_io_forced_off.spi}

test output-forced-off-refuses {a netlist without the level shifter, or with a garbled instance of it, fails} -body {
    list [outtest::forced_off kit_no_shifter.spi] [outtest::forced_off kit_bad_shifter.spi]
} -match glob -result {{1 {wobbl: */build/kit/sg13g2_io.spi has no sg13g2_GateLevelUpInv, so no driver can be held off}} {1 {wobbl: sg13g2_IOPadOut4mA: cannot read the sg13g2_GateLevelUpInv instance 'Xgatelu vdd vss iovdd c2p ngate sg13g2_GateLevelUpInv'}}}

test output-forced-off-kit {the kit's three output-only cells, and no other, are held off; nothing else changes} -body {
    wobbl::kit::use
    set copy [wobbl::kit::netlist_copy]
    set found [wobbl::kit::forced_off_copy]
    set original [split [wobbl::read_text $copy] \n]
    set forced [split [wobbl::read_text [dict get $found path]] \n]
    set removed [lmap line $original {expr {$line in $forced ? [continue] : $line}}]
    set added [lmap line $forced {expr {$line in $original ? [continue] : $line}}]
    list [dict get $found cells] [llength $removed] [lsort -unique [lmap line $removed {lindex $line end}]] \
        [lsort -unique [lmap line $added {lindex $line 0}]]
} -result {{sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA} 3 sg13g2_GateLevelUpInv {* vforce_ngate vforce_pgate}}

test output-rail-off {the three-stated curve is the high state's IOVSS current plus the low state's IOVDD current} -body {
    list [wobbl::iv::rail_off {1.0 2.0 -3.5} {0.25 -4.0 0.5}] \
        [testing::error_of {wobbl::iv::rail_off {1.0 2.0} {0.25}}] \
        [testing::error_of {wobbl::iv::rail_off {} {}}]
} -match glob -result {{1.25 -2.0 -3.0} {wobbl: the rail currents of the low and high sweeps have 2 and*1 points} {wobbl: the rail currents of the low and high sweeps have 0 and*0 points}}

test output-extrapolated-off {the extrapolation takes the chord over the last volt inside each rail and keeps the excess} -body {
    set vcc 3300
    # a driver with a straight saturation line and a clamp that opens 700 mV past each rail
    set low [outtest::sweep {expr {0.020 + 2e-6 * $v + ($v > 4000 ? 5e-5 * ($v - 4000) : 0.0)}}]
    set high [outtest::sweep {expr {-0.030 + 3e-6 * $v + ($v < -700 ? 4e-5 * ($v + 700) : 0.0)}}]
    set curve [wobbl::iv::extrapolated_off $low $high $vcc]
    set values {}
    foreach mv {-3000 -700 0 1650 3300 4000 7200} {
        lappend values [format %.6f [wobbl::iv::raw_at $curve $mv]]
    }
    set short [lrange $low 0 700]
    list $values [testing::error_of {wobbl::iv::extrapolated_off $short $high $vcc}]
} -result {{-0.092000 0.000000 0.000000 0.000000 0.000000 0.000000 0.160000} {wobbl: the sweep holds no point at 3300 mV}}

test output-extrapolated-bent {a driver that is not saturated past the rail puts its extra current into the clamp} -body {
    # the saturated line bends upward past Vcc by 1e-8 A/mV^2, with no clamp at all
    set low [outtest::sweep {expr {0.020 + 2e-6 * $v + ($v > 3300 ? 1e-8 * ($v - 3300) ** 2 : 0.0)}}]
    set high [outtest::sweep {expr {-0.030 + 3e-6 * $v}}]
    format %.6g [wobbl::iv::raw_at [wobbl::iv::extrapolated_off $low $high 3300] 5300]
} -result 0.04

test output-distance {the largest gap inside and outside the rails, in both orders, with 0 V and Vcc inside} -body {
    set zero [outtest::sweep {expr {0.0}}]
    set bumps [outtest::sweep {
        expr {$v == 0 ? 3e-3 : $v == 3300 ? 4e-3 : $v == 1000 ? 2e-3 : $v == -10 ? 5e-3 : $v == 3310 ? 6e-3 : 0.0}
    }]
    set mirrored [lmap value $bumps {expr {-$value}}]
    set first [wobbl::iv::distance $bumps $zero 3300]
    set second [wobbl::iv::distance $zero $mirrored 3300]
    set tie [wobbl::iv::distance [outtest::sweep {expr {$v == 100 || $v == 200 ? 1e-3 : 0.0}}] $zero 3300]
    list [dict get $first inside] [dict get $first inside_at] [dict get $first outside] [dict get $first outside_at] \
        [expr {$first eq $second}] [dict get $tie inside_at]
} -result {0.004 3300 0.006 3310 1 100}

test output-combine {the combined tables are the enabled sweeps with zero clamps, and add back to both} -body {
    set raw [dict create]
    dict for {column vcc} $outtest::vccs {
        set scale [dict get {typ 1.0 min 0.7 max 1.4} $column]
        dict set raw $column low [outtest::sweep [string map [list @S@ $scale] {
            expr {@S@ * (1e-5 * $v + ($v < -600 ? 8e-5 * ($v + 600) : 0.0))}
        }]]
        dict set raw $column high [outtest::sweep [string map [list @S@ $scale @V@ $vcc] {
            expr {@S@ * (-1e-5 * (@V@ - $v) + ($v > @V@ + 600 ? 7e-5 * ($v - @V@ - 600) : 0.0))}
        }]]
    }
    set tables [wobbl::iv::combine $raw $outtest::vccs]
    set problems {}
    set pads [wobbl::iv::grid $wobbl::iv::pad_range]
    dict for {column vcc} $outtest::vccs {
        foreach table {gnd_clamp power_clamp} {
            foreach value [dict get $tables $table $column] {
                if {$value != 0.0} {
                    lappend problems "$column $table holds $value"
                    break
                }
            }
        }
        foreach state {low high} {
            foreach mv $pads value [wobbl::iv::state_curve $tables $column $state $vcc $pads] {
                if {abs($value - [wobbl::iv::raw_at [dict get $raw $column $state] $mv]) > 1e-15} {
                    lappend problems "$column $state at $mv mV: $value"
                    break
                }
            }
        }
    }
    list $problems [llength [dict get $tables pullup axis]] [lindex [dict get $tables pullup axis] 0] \
        [format %.6g [lindex [dict get $tables pullup max] 0]]
} -result {{} 1141 -4200 0.4116}

test output-separate-input {an input cell's one state gives the two clamp tables, which add back to its sweep} -body {
    set raw [dict create]
    dict for {column vcc} $outtest::vccs {
        set scale [dict get {typ 1.0 min 1.2 max 0.9} $column]
        dict set raw $column off [outtest::sweep [string map [list @S@ $scale @V@ $vcc] {
            expr {@S@ * (($v < -600 ? 4e-5 * ($v + 600) : 0.0) + ($v > @V@ + 600 ? 3e-5 * ($v - @V@ - 600) : 0.0))}
        }]]
    }
    set tables [wobbl::iv::separate $raw $outtest::vccs]
    set reduced [wobbl::iv::reduce $raw $tables $outtest::vccs]
    set worst 0.0
    foreach entry [wobbl::iv::sum_error $raw $reduced $outtest::vccs] {
        set worst [expr {max($worst, [dict get $entry worst] / [dict get $entry bound])}]
    }
    list [lsort [dict keys $tables]] [lsort [dict keys $reduced]] [expr {$worst <= 1.0}]
} -result {{gnd_clamp power_clamp} {gnd_clamp power_clamp} 1}

test output-states {each kind of cell sweeps its own states, and an input cell has only the undriven one} -body {
    set input [dict create cell sg13g2_IOPadIn kind input]
    list [wobbl::iv::swept_states three-state] [wobbl::iv::swept_states output] [wobbl::iv::swept_states input] \
        [testing::error_of {wobbl::iv::swept_states nokind}] \
        [wobbl::iv::state_inputs $input {vdd 1.2} off] \
        [testing::error_of {wobbl::iv::state_inputs $input {vdd 1.2} low}]
} -result {{low high off} {low high forced} off {wobbl: no sweep is defined for a nokind cell} {} {wobbl: sg13g2_IOPadIn is an input cell, which has no low state}}

test output-define-pad {an output cell's model name leaves room for _combined, and windows must be positive} -body {
    testing::standard_setup
    list [wobbl::define_pad sg13g2_IOPadOut30mA -kind output -model abcdefghijk] \
        [testing::error_of {wobbl::define_pad sg13g2_IOPadOut30mA -kind output -model abcdefghijkl}] \
        [testing::error_of {wobbl::define_pad sg13g2_IOPadOut4mA -kind output -model out4ma -load_window 0}] \
        [testing::error_of {wobbl::define_pad sg13g2_IOPadOut4mA -kind output -model out4ma -fixture -500}] \
        [testing::error_of {wobbl::define_pad sg13g2_IOPadIn -kind output -model in}]
} -match glob -result {sg13g2_IOPadOut30mA {wobbl: define_pad sg13g2_IOPadOut30mA: -model of an output cell must be 11 characters or fewer*} {wobbl: define_pad sg13g2_IOPadOut4mA: -load_window must be a positive number, not 0} {wobbl: define_pad sg13g2_IOPadOut4mA: -fixture must be a positive number, not -500} {wobbl: define_pad sg13g2_IOPadIn: a output pad has pins*}}

test output-off-values {C_comp holds each kind's driver off: three-stated, the forced-off copy, or nothing} -body {
    testing::standard_setup
    wobbl::kit::use
    wobbl::define_pad sg13g2_IOPadOut16mA -kind output -model out16ma
    wobbl::define_pad sg13g2_IOPadIn -kind input -model in
    set corner [wobbl::corner typ]
    list [wobbl::vt::off_values [wobbl::pad sg13g2_IOPadTriOut16mA] $corner] \
        [wobbl::vt::off_values [wobbl::pad sg13g2_IOPadOut16mA] $corner] \
        [wobbl::vt::off_values [wobbl::pad sg13g2_IOPadIn] $corner] \
        [testing::error_of {wobbl::vt::off_values [dict create cell x kind nokind] $corner}]
} -result {{INPUTS {vc2p c2p 0 0
ven c2p_en 0 0}} {INPUTS {vc2p c2p 0 0} NETLIST {.include ../../kit/sg13g2_io_forced_off.spi}} {INPUTS {}} {wobbl: x: no off state is defined for a nokind cell}}

# the output-only cell through the sweeps, against its forced-off copy
test output-sweep-out30 {Out30mA's rail-current curve meets the forced-off copy within 1 uA; the extrapolation misses by mA} -body {
    testing::standard_setup
    wobbl::kit::use
    wobbl::define_pad sg13g2_IOPadOut30mA -kind output -model out30ma
    wobbl::sweep_iv sg13g2_IOPadOut30mA
    set split [wobbl::json_read [wobbl::build tables sg13g2_IOPadOut30mA.split.json]]
    set tables [wobbl::json_read [wobbl::build tables sg13g2_IOPadOut30mA.iv.json]]
    set found {}
    foreach column {typ min max} {
        set rail [dict get $split columns $column against_forced_off rail]
        set extrapolated [dict get $split columns $column against_forced_off extrapolated]
        lappend found $column [expr {max([dict get $rail inside], [dict get $rail outside]) < 1e-6}] \
            [expr {[dict get $extrapolated outside] > 5e-3}]
    }
    lappend found [lsort [dict keys [dict get $tables tables]]] [lsort [dict keys [dict get $tables combined_tables]]]
} -result {typ 1 1 min 1 1 max 1 1 {gnd_clamp power_clamp pulldown pullup} {gnd_clamp power_clamp pulldown pullup}}
