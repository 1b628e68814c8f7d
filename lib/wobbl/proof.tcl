# Edge proof

namespace eval ::wobbl::proof {
    variable fixture 50.0
    variable floor 40e-12
    variable minimum_swing 0.1
    variable methods {least_squares two_fixture}
    variable percents {t20 20 t50 50 t80 80}
    variable windows {
        1 {termination_1v2 10e-9 series_line_5pf 40e-9 shunt_20pf 40e-9
           series_line_10pf 40e-9 shunt_10pf 40e-9 line_end_half 40e-9
           line75_end_1v2 15e-9 series_2pf 10e-9}
        10 {termination_1v2 10e-9 series_line_5pf 120e-9 shunt_20pf 60e-9
            series_line_10pf 200e-9 shunt_10pf 60e-9 line_end_half 40e-9
            line75_end_1v2 60e-9 series_2pf 15e-9}
    }
    variable long_window 60e-9
    variable long_reltol 1e-4
    variable gates {ngate pgate}
    variable gate_senses {rise down fall up}
    variable fixture_window 10e-9
    # the two-stage driver's pair of edges and its hold after an edge
    variable pair_load termination_1v2
    variable pair_spacing 3e-9
    variable hold 1e-6
    variable hold_step 1e-9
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
# lines are no resistors and keep their impedance at every scale
proc ::wobbl::proof::loads {scale} {
    variable windows
    variable long_reltol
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

    # The 75 ohm line runs at the tighter reltol in its short window too: at the
    # default, ngspice-45 stops with "Timestep too small" after its edge has
    # settled on sg13g2_IOPadTriOut16mA at max.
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
            "vend end_half 0 {vddio / 2}"] \n]] \
        [dict create name line75_end_1v2 far end75_far line_delay 1e-9 window [dict get $window line75_end_1v2] \
            reltol $long_reltol lines [join [list \
            "tline pad 0 end75_far 0 z0=75 td=1n" \
            "rend end75_far end75_1v2 [ohms 150 $scale]" \
            "vend end75_1v2 0 1.2"] \n]] \
        [dict create name series_2pf far series2_far line_delay 0 window [dict get $window series_2pf] lines [join [list \
            "rseries pad series2_far [ohms 22 $scale]" \
            "cseries series2_far 0 2p"] \n]]]
}

# the 50 ohm fixture to Vcc/2 of the V-t tables as a load, its resistance scaled
proc ::wobbl::proof::fixture_load {scale vcc} {
    variable fixture_window
    lassign [dict get [::wobbl::vt::fixtures [dict create iovdd $vcc] [ohms 50 $scale]] half] lines
    return [dict create name fixture_half far pad line_delay 0 window $fixture_window lines $lines]
}

# the options of a load's decks: ngspice-45 stops with "Timestep too small"
# at the end of windows of 60 ns and more at its default reltol of 1e-3, and
# a load that stops so in a shorter window carries its own reltol
proc ::wobbl::proof::options {load} {
    variable long_window
    variable long_reltol
    set lines [list [::wobbl::deck::options]]
    if {[dict exists $load reltol]} {
        lappend lines ".options reltol=[dict get $load reltol]"
    } elseif {[dict get $load window] >= $long_window * (1 - 1e-9)} {
        lappend lines ".options reltol=$long_reltol"
    }
    return [join $lines \n]
}

# the vectors of a netlist deck: the far end and the final gates of the output stage
proc ::wobbl::proof::netlist_vectors {load dut} {
    variable gates
    set instance [lindex $dut 0]
    return [join [concat [list "v([dict get $load far])"] [lmap gate $gates {string cat "v($instance.$gate)"}]]]
}

# the netlist deck of one load and edge, on signoff's header and netlist, by
# default over the load's window in the edge's step
proc ::wobbl::proof::netlist_job {label load inputs header netlist dut {stop ""} {step ""}} {
    if {$stop eq ""} {
        set stop [dict get $load window]
    }
    if {$step eq ""} {
        set step $::wobbl::vt::step
    }
    set deck [::wobbl::deck::fill bench_edge {} [dict create TITLE $label HEADER $header \
        NETLIST_FILE $netlist INPUTS $inputs LOAD [dict get $load lines] DUT $dut OPTIONS [options $load] \
        STEP $step STOP $stop VECTORS [netlist_vectors $load $dut]]]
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

# the times and values of one vector of a run's dump
proc ::wobbl::proof::dump_vector {result vector} {
    set place [expr {[dict exists $result dir] ? [dict get $result dir] : "a run"}]
    if {![dict exists $result dumps edge.dat]} {
        ::wobbl::fail "$place has no edge.dat dump"
    }
    set dump [dict get $result dumps edge.dat]
    if {![dict exists $dump names] || ![dict exists $dump rows]} {
        ::wobbl::fail "the edge.dat dump of $place is garbled: it has no names or no rows"
    }
    set names [dict get $dump names]
    set column [lsearch -exact $names $vector]
    if {[lindex $names 0] ne "time" || $column < 1} {
        ::wobbl::fail "the edge.dat dump of $place has no time and $vector columns (it has $names)"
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

# the times and far-end voltages of a run's dump
proc ::wobbl::proof::far_end {result node} {
    return [dump_vector $result v($node)]
}

# the mid-swing crossing of a final gate from the c2p 50% point
proc ::wobbl::proof::gate_crossing {result node sense vcc} {
    variable gate_senses
    if {![dict exists $gate_senses $sense]} {
        ::wobbl::fail "an edge is rise or fall, not $sense"
    }
    if {![::wobbl::is_number $vcc] || $vcc <= 0} {
        ::wobbl::fail "the gate level needs a positive Vcc, not $vcc"
    }
    lassign [dump_vector $result v($node)] times values

    # The decks hold IOVSS at 0 V, so mid-swing is Vcc/2. Both final gates of
    # every output cell of the kit invert c2p, so on a rising edge only a
    # falling crossing counts.
    set level [expr {$vcc / 2.0}]
    set direction [dict get $gate_senses $sense]
    if {[catch {::wobbl::vt::crossing $times $values $level $direction} time options]} {
        if {![string match "wobbl: the waveform never crosses *" $time]} {
            return -options $options $time
        }
        ::wobbl::fail "$node never crosses its mid-swing level of [format %.4f $level] V going $direction\
            on the $sense edge"
    }
    return [expr {$time - $::wobbl::vt::edge_start - $::wobbl::vt::edge_time / 2.0}]
}

# a final gate's crossing on a load and its shift against the fixture edge's
proc ::wobbl::proof::gate_shift {result reference node sense vcc} {
    set crossing [gate_crossing $result $node $sense $vcc]
    set fixture [gate_crossing $reference $node $sense $vcc]
    return [dict create crossing $crossing fixture $fixture shift [expr {$crossing - $fixture}]]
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

# the two-stage driver of a cell and corner, as the flow wrote it
proc ::wobbl::proof::stage_instance {path} {
    if {![file exists $path]} {
        ::wobbl::fail "$path has not been built"
    }
    set name ""
    foreach line [split [::wobbl::read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+c2p pad iovdd iovss vdd vss\s*$} $line -> found]} {
            if {$name ne ""} {
                ::wobbl::fail "$path holds two subcircuits"
            }
            set name $found
        }
    }
    if {$name eq ""} {
        ::wobbl::fail "$path holds no subcircuit with the ports c2p pad iovdd iovss vdd vss"
    }
    return [dict create name $name text [::wobbl::read_text $path] instance "xstage c2p pad iovdd iovss vdd vss $name"]
}

# the deck of the two-stage driver on one load; the gates are recorded beside the far end
proc ::wobbl::proof::stage_job {label load inputs stage vdd vddio {stop ""} {step ""}} {
    variable gates
    if {$stop eq ""} {
        set stop [dict get $load window]
    }
    if {$step eq ""} {
        set step $::wobbl::vt::step
    }
    set vectors [concat [list "v([dict get $load far])"] [lmap gate $gates {string cat "v(xstage.$gate)"}]]
    set deck [::wobbl::deck::fill playback_stage {} [dict create TITLE $label SUBCKT [dict get $stage text] \
        VDD $vdd IOVDD $vddio INPUTS $inputs LOAD [dict get $load lines] INSTANCE [dict get $stage instance] \
        OPTIONS [options $load] STEP $step STOP $stop VECTORS [join $vectors]]]
    return [dict create label $label kind tran dumps edge.dat deck $deck]
}

# a rising c2p edge and a falling one a spacing later, both of the edge's ramp
proc ::wobbl::proof::pair_inputs {pad supply spacing} {
    set vdd [dict get $supply vdd]
    set start $::wobbl::vt::edge_start
    set ramp $::wobbl::vt::edge_time
    set times [list 0 $start [expr {$start + $ramp}] [expr {$start + $spacing}] [expr {$start + $spacing + $ramp}]]
    set points {}
    foreach time $times level [list 0 0 $vdd $vdd 0] {
        lappend points [format %.6g $time] $level
    }
    set lines [list "vc2p c2p 0 pwl([join $points { }])"]
    if {[dict get $pad three_state]} {
        lappend lines "ven c2p_en 0 $vdd"
    }
    return [join $lines \n]
}

# the delay from a c2p edge's 50% point and the 20% to 80% time of one far
# end, counting only crossings after the edge starts
proc ::wobbl::proof::edge_timing {side times values levels start} {
    variable percents
    set direction [expr {[dict get $levels final] > [dict get $levels initial] ? "up" : "down"}]
    set kept {}
    set after {}
    foreach time $times value $values {
        if {$time >= $start} {
            lappend kept $time
            lappend after $value
        }
    }
    if {[llength $kept] < 2} {
        ::wobbl::fail "the $side far end has no samples after [format %.4g $start] s"
    }
    set crossings [dict create]
    dict for {key percent} $percents {
        if {[catch {::wobbl::vt::crossing $kept $after [dict get $levels $key] $direction} time options]} {
            if {![string match "wobbl: the waveform never crosses *" $time]} {
                return -options $options $time
            }
            ::wobbl::fail "the $side far end never crosses its $percent% level of\
                [format %.4f [dict get $levels $key]] V after [format %.4g $start] s"
        }
        dict set crossings $key $time
    }
    set middle [expr {$start + $::wobbl::vt::edge_time / 2.0}]
    return [dict merge $crossings [dict create \
        delay [expr {[dict get $crossings t50] - $middle}] \
        transition [expr {abs([dict get $crossings t80] - [dict get $crossings t20])}]]]
}

# both edges of a pair against the netlist's pair, each at the levels of the
# netlist's own single edge of that sense on the same load
proc ::wobbl::proof::pair_compare {netlist stage single_rise single_fall spacing line_delay} {
    set records {}
    foreach sense {rise fall} single [list $single_rise $single_fall] start [list 0.0 $spacing] {
        lassign $single single_times single_values
        set levels [levels $single_times $single_values]
        set begin [expr {$::wobbl::vt::edge_start + $start}]
        set netlist_timing [edge_timing netlist {*}$netlist $levels $begin]
        set stage_timing [edge_timing playback {*}$stage $levels $begin]
        lappend records [dict merge [errors $netlist_timing $stage_timing $line_delay] \
            [dict create sense $sense netlist $netlist_timing playback $stage_timing]]
    }
    return $records
}

# how far each gate of the driver lies from the netlist's gate at the end of
# the same long hold, from both runs' last samples; the far end is kept beside
proc ::wobbl::proof::hold_error {stage netlist instance far} {
    variable gates
    set worst [dict create error -1.0]
    foreach gate $gates {
        lassign [dump_vector $stage v(xstage.$gate)] times values
        lassign [dump_vector $netlist v($instance.$gate)] other settled
        if {abs([lindex $times end] - [lindex $other end]) > 1e-15} {
            ::wobbl::fail "the hold of the driver ends at [lindex $times end] s and the netlist's at [lindex $other end] s"
        }
        set error [expr {abs([lindex $values end] - [lindex $settled end])}]
        if {$error > [dict get $worst error]} {
            set worst [dict create error $error gate $gate held [lindex $values end] settled [lindex $settled end] \
                at [lindex $times end]]
        }
    }
    lassign [dump_vector $stage v($far)] -> values
    lassign [dump_vector $netlist v($far)] -> settled
    dict set worst far [lindex $values end]
    dict set worst far_settled [lindex $settled end]
    return $worst
}

proc ::wobbl::proof::load_named {loads name} {
    foreach load $loads {
        if {[dict get $load name] eq $name} {
            return $load
        }
    }
    ::wobbl::fail "the unseen loads hold no load named $name"
}
