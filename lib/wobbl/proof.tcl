# Edge proof

namespace eval ::wobbl::proof {
    variable fixture 50.0
    variable floor 40e-12
    variable minimum_swing 0.1
    variable methods {least_squares two_fixture}
    variable percents {t20 20 t50 50 t80 80}
    variable windows {
        1 {termination_1v2 10e-9 series_line_5pf 40e-9 shunt_20pf 40e-9
           series_line_10pf 40e-9 shunt_10pf 40e-9 line_end_half 40e-9}
        10 {termination_1v2 10e-9 series_line_5pf 120e-9 shunt_20pf 60e-9
            series_line_10pf 200e-9 shunt_10pf 60e-9 line_end_half 40e-9}
    }
    variable long_window 60e-9
    variable long_reltol 1e-4
}

# the load scale of a file: its one fixture resistance over 50 ohm
proc ::wobbl::proof::scale {models} {
    variable fixture
    if {[dict size $models] == 0} {
        ::wobbl::fail "the file holds no \[Model\] to scale the unseen loads by"
    }
    set resistance ""
    dict for {name model} $models {
        if {![dict exists $model waveforms] || [llength [dict get $model waveforms]] == 0} {
            ::wobbl::fail "model $name has no waveforms, so the edge proof cannot be run on it"
        }
        foreach waveform [dict get $model waveforms] {
            if {![dict exists $waveform r_fixture] || ![::wobbl::is_number [dict get $waveform r_fixture]]
                    || [dict get $waveform r_fixture] <= 0} {
                ::wobbl::fail "model $name has a waveform without a positive R_fixture"
            }
            set value [dict get $waveform r_fixture]
            if {$resistance eq ""} {
                set resistance $value
                set first $name
            } elseif {$value != $resistance} {
                ::wobbl::fail "the waveforms give two fixture resistances, $resistance ohm (model $first)\
                    and $value ohm (model $name); the unseen loads take one scale"
            }
        }
    }
    return [expr {double($resistance) / $fixture}]
}

# scale one resistance
proc ::wobbl::proof::ohms {value scale} {
    return [format %.6g [expr {$value * $scale}]]
}

# a series resistor into 0.5 ns of 50 ohm line ending in a capacitor of picofarads
proc ::wobbl::proof::series_line {picofarads resistance window} {
    set near line${picofarads}_near
    set far line${picofarads}_far
    return [dict create name series_line_${picofarads}pf far $far line_delay 0.5e-9 window $window lines [join [list \
        "rseries pad $near $resistance" \
        "tline $near 0 $far 0 z0=50 td=0.5n" \
        "cload $far 0 ${picofarads}p"] \n]]
}

# the unseen loads from the pad, resistances multiplied by the scale; the
# line is no resistor and keeps its 50 ohm impedance at every scale
proc ::wobbl::proof::loads {scale} {
    variable windows
    if {![::wobbl::is_number $scale] || $scale <= 0} {
        ::wobbl::fail "the load scale must be a positive number, not $scale"
    }

    # pick the windows of a known scale
    set known ""
    foreach key [dict keys $windows] {
        if {abs($scale - $key) <= 1e-9 * $key} {
            set known $key
        }
    }
    if {$known eq ""} {
        ::wobbl::fail "the unseen loads have windows for a scale of 1 (50 ohm fixtures) or 10 (500 ohm),\
            not $scale"
    }
    set window [dict get $windows $known]

    return [list \
        [dict create name termination_1v2 far pad line_delay 0 window [dict get $window termination_1v2] lines [join [list \
            "rterm pad term_1v2 [ohms 100 $scale]" \
            "vterm term_1v2 0 1.2"] \n]] \
        [series_line 5 [ohms 33 $scale] [dict get $window series_line_5pf]] \
        [dict create name shunt_20pf far pad line_delay 0 window [dict get $window shunt_20pf] lines [join [list \
            "rshunt pad 0 [ohms 25 $scale]" \
            "cshunt pad 0 20p"] \n]] \
        [series_line 10 [ohms 43 $scale] [dict get $window series_line_10pf]] \
        [dict create name shunt_10pf far pad line_delay 0 window [dict get $window shunt_10pf] lines "cshunt pad 0 10p"] \
        [dict create name line_end_half far end_far line_delay 0.5e-9 window [dict get $window line_end_half] lines [join [list \
            "tline pad 0 end_far 0 z0=50 td=0.5n" \
            "rend end_far end_half [ohms 50 $scale]" \
            "vend end_half 0 {vddio / 2}"] \n]]]
}

# the options of a load's decks: ngspice-45 stops with "Timestep too small"
# at the end of windows of 60 ns and more at its default reltol of 1e-3
proc ::wobbl::proof::options {load} {
    variable long_window
    variable long_reltol
    set lines [list [::wobbl::deck::options]]
    if {[dict get $load window] >= $long_window * (1 - 1e-9)} {
        lappend lines ".options reltol=$long_reltol"
    }
    return [join $lines \n]
}

# the netlist deck of one load and edge, on signoff's header and netlist
proc ::wobbl::proof::netlist_job {label load inputs header netlist dut} {
    set deck [::wobbl::deck::fill bench_edge {} [dict create TITLE $label HEADER $header \
        NETLIST_FILE $netlist INPUTS $inputs LOAD [dict get $load lines] DUT $dut OPTIONS [options $load] \
        STEP $::wobbl::vt::step STOP [dict get $load window] VECTORS "v([dict get $load far])"]]
    return [dict create label $label kind tran dumps edge.dat deck $deck]
}

# the playback deck of one load and edge, the coefficients placed at the c2p edge
proc ::wobbl::proof::playback_job {label load sense model column method} {
    set name "wobbl_[dict get $model name]"
    set edges [list [list $::wobbl::vt::edge_start $sense]]
    set subckt [::wobbl::playback::edge_subckt $model $column $name $edges $method]
    set deck [::wobbl::deck::fill playback_edge {} [dict create TITLE $label SUBCKT $subckt \
        IOVDD [dict get $model voltage_range $column] LOAD [dict get $load lines] \
        INSTANCE "xpb pad iovdd iovss iovss iovdd $name" OPTIONS [options $load] \
        STEP $::wobbl::vt::step STOP [dict get $load window] VECTORS "v([dict get $load far])"]]
    return [dict create label $label kind tran dumps edge.dat deck $deck]
}

# the times and far-end voltages of a run's dump
proc ::wobbl::proof::far_end {result node} {
    set place [expr {[dict exists $result dir] ? [dict get $result dir] : "a run"}]
    if {![dict exists $result dumps edge.dat]} {
        ::wobbl::fail "$place has no edge.dat dump"
    }
    set dump [dict get $result dumps edge.dat]
    if {![dict exists $dump names] || ![dict exists $dump rows]} {
        ::wobbl::fail "the edge.dat dump of $place is garbled: it has no names or no rows"
    }
    set names [dict get $dump names]
    set column [lsearch -exact $names v($node)]
    if {[lindex $names 0] ne "time" || $column < 1} {
        ::wobbl::fail "the edge.dat dump of $place has no time and v($node) columns (it has $names)"
    }
    set times {}
    set values {}
    set number 0
    foreach row [dict get $dump rows] {
        incr number
        if {[llength $row] != [llength $names]} {
            ::wobbl::fail "the edge.dat dump of $place is garbled: row $number has [llength $row] fields, not [llength $names]"
        }
        set time [lindex $row 0]
        set value [lindex $row $column]
        foreach field [list $time $value] {
            if {![::wobbl::is_number $field]} {
                ::wobbl::fail "the edge.dat dump of $place is garbled: row $number has the field '$field'"
            }
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            ::wobbl::fail "the edge.dat dump of $place is garbled: its time does not increase at row $number"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        ::wobbl::fail "the edge.dat dump of $place holds [llength $times] rows"
    }
    return [list $times $values]
}

# the 20%, 50% and 80% levels of the netlist's far end, which must settle
proc ::wobbl::proof::levels {times values} {
    variable minimum_swing
    variable percents
    if {[catch {::wobbl::vt::settled $times $values} message]} {
        ::wobbl::fail "the netlist far end: [string map {{wobbl: } {}} $message]"
    }
    set initial [lindex $values 0]
    set final [lindex $values end]
    set swing [expr {$final - $initial}]
    if {abs($swing) < $minimum_swing} {
        ::wobbl::fail "the netlist far end swings only [format %.4f $swing] V"
    }
    set levels [dict create initial $initial final $final]
    dict for {key percent} $percents {
        dict set levels $key [expr {$initial + $percent / 100.0 * $swing}]
    }
    return $levels
}

# the delay from the c2p 50% point and the 20% to 80% time of one far end
proc ::wobbl::proof::timing {side times values levels} {
    variable percents
    set crossings [dict create]
    set direction [expr {[dict get $levels final] > [dict get $levels initial] ? "up" : "down"}]
    dict for {key percent} $percents {
        if {[catch {::wobbl::vt::crossing $times $values [dict get $levels $key] $direction} time options]} {
            if {![string match "wobbl: the waveform never crosses *" $time]} {
                return -options $options $time
            }
            ::wobbl::fail "the $side far end never crosses its $percent% level of\
                [format %.4f [dict get $levels $key]] V"
        }
        dict set crossings $key $time
    }
    set middle [expr {$::wobbl::vt::edge_start + $::wobbl::vt::edge_time / 2.0}]
    return [dict merge $crossings [dict create \
        delay [expr {[dict get $crossings t50] - $middle}] \
        transition [expr {abs([dict get $crossings t80] - [dict get $crossings t20])}]]]
}

# the delay and slew errors in percent; the ideal line's delay leaves the divisor
proc ::wobbl::proof::errors {netlist playback line_delay} {
    variable floor
    set delay_divisor [expr {max([dict get $netlist delay] - $line_delay, $floor)}]
    set slew_divisor [expr {max([dict get $netlist transition], $floor)}]
    return [dict create \
        delay_error [expr {100.0 * abs([dict get $playback delay] - [dict get $netlist delay]) / $delay_divisor}] \
        slew_error [expr {100.0 * abs([dict get $playback transition] - [dict get $netlist transition]) / $slew_divisor}] \
        delay_divisor $delay_divisor slew_divisor $slew_divisor]
}

# how far the netlist's 50% crossing moves when its level moves by 1% of the swing
proc ::wobbl::proof::level_shift {times values levels} {
    set swing [expr {[dict get $levels final] - [dict get $levels initial]}]
    set middle [::wobbl::vt::crossing $times $values [dict get $levels t50]]
    set shift 0.0
    foreach percent {49 51} {
        set level [expr {[dict get $levels initial] + $percent / 100.0 * $swing}]
        set shift [expr {max($shift, abs([::wobbl::vt::crossing $times $values $level] - $middle))}]
    }
    return $shift
}

# compare the playback's far end with the netlist's at the netlist's levels
proc ::wobbl::proof::compare {netlist playback line_delay} {
    lassign $netlist netlist_times netlist_values
    lassign $playback playback_times playback_values
    set levels [levels $netlist_times $netlist_values]
    set netlist_timing [timing netlist $netlist_times $netlist_values $levels]
    set playback_timing [timing playback $playback_times $playback_values $levels]

    # A 50% level on a reflection plateau turns a small level error into a large
    # time error; the shift is printed so that such a jump is read as a plateau.
    set shift [level_shift $netlist_times $netlist_values $levels]
    return [dict merge [errors $netlist_timing $playback_timing $line_delay] \
        [dict create levels $levels netlist $netlist_timing playback $playback_timing level_shift $shift]]
}

# the record with the greatest figure; the first is kept on a tie
proc ::wobbl::proof::worst {records figure} {
    if {[llength $records] == 0} {
        ::wobbl::fail "no edge to pick the worst $figure from"
    }
    set found ""
    foreach record $records {
        if {![dict exists $record $figure] || ![::wobbl::is_number [dict get $record $figure]]} {
            ::wobbl::fail "an edge record has no $figure"
        }
        if {$found eq "" || [dict get $record $figure] > [dict get $found $figure]} {
            set found $record
        }
    }
    return $found
}

# the playback differences of two models on each load and edge: the other
# model's delay and 20% to 80% time less the first model's
proc ::wobbl::proof::model_gaps {records first other} {
    set sides [dict create]
    foreach record $records {
        foreach key {model load sense playback} {
            if {![dict exists $record $key]} {
                ::wobbl::fail "an edge record has no $key"
            }
        }
        set model [dict get $record model]
        if {$model ni [list $first $other]} {
            continue
        }
        set edge [list [dict get $record load] [dict get $record sense]]
        if {[dict exists $sides $edge $model]} {
            ::wobbl::fail "model $model has two records of [join $edge { }]"
        }
        dict set sides $edge $model [dict get $record playback]
    }
    if {[dict size $sides] == 0} {
        ::wobbl::fail "no edge of model $first or $other to compare"
    }
    set gaps {}
    dict for {edge pair} $sides {
        foreach model [list $first $other] {
            if {![dict exists $pair $model]} {
                ::wobbl::fail "model $model has no record of [join $edge { }] to compare"
            }
        }
        lassign $edge load sense
        set delay [expr {[dict get $pair $other delay] - [dict get $pair $first delay]}]
        set transition [expr {[dict get $pair $other transition] - [dict get $pair $first transition]}]
        lappend gaps [dict create load $load sense $sense delay $delay transition $transition \
            delay_gap [expr {abs($delay)}] transition_gap [expr {abs($transition)}]]
    }
    return $gaps
}
