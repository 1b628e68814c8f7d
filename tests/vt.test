# V-t and C_comp tests

namespace eval ::vttest {
    variable step 10e-12
    variable window 4e-9
    variable start 0.2e-9
    variable cell sg13g2_IOPadTriOut16mA
}

# an edge sampled at 10 ps from 0.2 ns: V1 (1 - exp(-t/tau)) rising, V1 exp(-t/tau) falling
proc ::vttest::edge {sense v1 tau} {
    variable step
    variable window
    variable start
    set times {}
    set values {}
    for {set i 0} {$i <= round($window / $step)} {incr i} {
        set t [expr {$i * $step}]
        set decay [expr {$t <= $start ? 1.0 : exp(-($t - $start) / $tau)}]
        lappend times $t
        lappend values [expr {$sense eq "rise" ? $v1 * (1.0 - $decay) : $v1 * $decay}]
    }
    return [list $times $values]
}

# move the samples between two times by an offset
proc ::vttest::offset {edge from to volts} {
    lassign $edge times values
    set moved [lmap t $times v $values {expr {$t >= $from && $t < $to ? $v + $volts : $v}}]
    return [list $times $moved]
}

# a message when a number is not within the tolerance of its expected value
proc ::vttest::check {label got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        return [list "$label: $got, expected $want"]
    }
    return {}
}

# the ramp of an edge against its hand values
proc ::vttest::compare {ramp initial final tau} {
    variable start
    set problems {}
    lappend problems {*}[check initial [dict get $ramp initial] $initial 1e-5]
    lappend problems {*}[check final [dict get $ramp final] $final 1e-5]
    lappend problems {*}[check dv [dict get $ramp dv] [expr {0.6 * abs($final - $initial)}] 1e-5]
    lappend problems {*}[check dt [dict get $ramp dt] [expr {$tau * log(4.0)}] 0.2e-12]
    lappend problems {*}[check t20 [dict get $ramp t20] [expr {$start + $tau * log(1.25)}] 0.2e-12]
    lappend problems {*}[check t80 [dict get $ramp t80] [expr {$start + $tau * log(5.0)}] 0.2e-12]
    return $problems
}

test vt-ramp-rise {a rising exponential gives dv = 0.6 V1 and dt = tau ln 4} -body {
    vttest::compare [wobbl::vt::ramp {*}[vttest::edge rise 1.5 200e-12]] 0.0 1.5 200e-12
} -result {}

test vt-ramp-fall {a falling exponential gives dv = 0.6 V1 and dt = tau ln 4 with t20 before t80} -body {
    vttest::compare [wobbl::vt::ramp {*}[vttest::edge fall 1.2 300e-12]] 1.2 0.0 300e-12
} -result {}

test vt-ramp-settled {0.9 mV off in the last tenth passes} -body {
    set edge [vttest::offset [vttest::edge rise 1.5 200e-12] 3.4e-9 3.8e-9 0.9e-3]
    vttest::compare [wobbl::vt::ramp {*}$edge] 0.0 1.5 200e-12
} -result {}

test vt-ramp-unsettled {1.1 mV off in the last tenth fails, above and below the final value} -body {
    list [testing::error_of {wobbl::vt::ramp {*}[vttest::offset [vttest::edge rise 1.5 200e-12] 3.4e-9 3.8e-9 1.1e-3]}] \
        [testing::error_of {wobbl::vt::ramp {*}[vttest::offset [vttest::edge fall 1.2 300e-12] 3.4e-9 3.8e-9 -1.1e-3]}]
} -match glob -result {{wobbl: the edge has not settled within 1 mV*} {wobbl: the edge has not settled within 1 mV*}}

test vt-ramp-early {a move of 1.1 mV before the edge starts fails, 0.9 mV passes} -body {
    set edge [vttest::edge rise 1.5 200e-12]
    list [testing::error_of {wobbl::vt::ramp {*}[vttest::offset $edge 0.05e-9 0.1e-9 1.1e-3]}] \
        [vttest::compare [wobbl::vt::ramp {*}[vttest::offset $edge 0.05e-9 0.1e-9 0.9e-3]] 0.0 1.5 200e-12]
} -result {{wobbl: the waveform moves before the edge starts} {}}

test vt-ramp-swing {a swing of 0.099 V fails and 0.101 V passes} -body {
    list [testing::error_of {wobbl::vt::ramp {*}[vttest::edge rise 0.099 200e-12]}] \
        [vttest::compare [wobbl::vt::ramp {*}[vttest::edge rise 0.101 200e-12]] 0.0 0.101 200e-12] \
        [testing::error_of {wobbl::vt::ramp {*}[vttest::edge fall 0.099 200e-12]}]
} -match glob -result {{wobbl: the edge swings only 0.0990 V} {} {wobbl: the edge swings only -0.0990 V}}

test vt-ramp-refuses {an edge of too few samples or none fails} -body {
    lassign [vttest::edge rise 1.5 200e-12] times values
    list [testing::error_of {wobbl::vt::ramp [lrange $times 0 8] [lrange $values 0 8]}] \
        [testing::error_of {wobbl::vt::ramp {} {}}]
} -match glob -result {{wobbl: an edge of 9 samples is too short*} {wobbl: an edge of 0 samples is too short*}}

test vt-crossing {crossing between samples on rising and falling edges, first and last interval} -body {
    set times {0 10 20 30}
    list [wobbl::vt::crossing $times {0 1.0 1.5 2.0} 0.25] \
        [wobbl::vt::crossing $times {0 0.5 1.5 2.0} 1.0] \
        [wobbl::vt::crossing $times {0 0.1 0.2 1.0} 0.6] \
        [wobbl::vt::crossing $times {2.0 1.0 0.5 0} 1.75] \
        [wobbl::vt::crossing $times {2.0 1.5 0.5 0} 1.0] \
        [wobbl::vt::crossing $times {1.0 0.9 0.8 0} 0.4]
} -result {2.5 15.0 25.0 2.5 15.0 25.0}

test vt-crossing-refuses {a level that is never crossed fails} -body {
    list [testing::error_of {wobbl::vt::crossing {0 10 20} {0 0.5 0.9} 1.0}] \
        [testing::error_of {wobbl::vt::crossing {0 10 20} {2.0 1.5 1.1} 1.0}]
} -result {{wobbl: the waveform never crosses 1.0000 V} {wobbl: the waveform never crosses 1.0000 V}}

test vt-ccomp-capacitor {the AC deck reads 0.2 pF split 0.08 pF to IOVSS and 0.12 pF to IOVDD} -body {
    set values [dict create TITLE "vt test ccomp capacitor" MODELS "" TEMP "" NETLIST "" HAZARDS "" \
        SUPPLIES "viovss iovss 0 0\nviovdd iovdd 0 3.3" INPUTS "" \
        DUT "cpadss pad iovss 0.08p\ncpaddd pad iovdd 0.12p" \
        BIAS 1.65 FREQUENCY 100e6 OPTIONS "" CONTROL "set num_threads=1"]
    set deck [wobbl::deck::fill ccomp_ac {} $values]
    set job [dict create label "vt test ccomp capacitor" kind ac prints {ccomp ciovss ciovdd} deck $deck]
    set measured [dict get [lindex [wobbl::runner::run [list $job] [testing::temp_dir vt_ccomp]] 0] measures]
    set problems {}
    foreach name {ccomp ciovss ciovdd} want {0.2e-12 0.08e-12 0.12e-12} {
        lappend problems {*}[vttest::check $name [dict get $measured $name] $want [expr {0.005 * $want}]]
    }
    set problems
} -result {}

test vt-ccomp-agree {C_comp from AC and from the slow ramp agree within 5% at every corner} -body {
    testing::standard_setup
    set path [wobbl::measure_ccomp $vttest::cell]
    set data [wobbl::json_read $path]
    set problems {}
    if {$path ne [wobbl::build tables $vttest::cell.ccomp.json]} {
        lappend problems "measure_ccomp wrote $path"
    }
    foreach column {typ min max} {
        set ac [dict get $data columns $column ac]
        set ramp [dict get $data columns $column ramp]
        set share [expr {100.0 * abs($ramp - $ac) / $ac}]
        puts [format "  %s: AC %.4f pF, ramp %.4f pF, %.2f%% apart" $column [expr {$ac * 1e12}] \
            [expr {$ramp * 1e12}] $share]
        if {$ac <= 0 || $share > 5.0} {
            lappend problems "$column: AC $ac F, ramp $ramp F"
        }
    }
    set problems
} -result {}

test vt-ccomp-output {C_comp of an output-only cell comes from its forced-off copy, and the ramp charge agrees within 5%} -body {
    testing::standard_setup
    wobbl::kit::use
    wobbl::define_pad sg13g2_IOPadOut30mA -kind output -model out30ma
    set path [wobbl::measure_ccomp sg13g2_IOPadOut30mA]
    set found {}
    dict for {column values} [dict get [wobbl::json_read $path] columns] {
        lappend found $column [expr {abs([dict get $values ramp] / [dict get $values ac] - 1) < 0.05}]
    }
    set decks {}
    foreach deck [glob [wobbl::build runs * deck.sp]] {
        set text [wobbl::read_text $deck]
        if {[string match "* sg13g2_IOPadOut30mA typ ccomp-*" [lindex [split $text \n] 0]]} {
            lappend decks [regexp -line {^\.include ../../kit/sg13g2_io_forced_off.spi$} $text]
        }
    }
    testing::standard_setup
    list $found [lsort -unique $decks]
} -result {{typ 1 min 1 max 1} 1}

# the pad voltage where a state's table current meets a resistor to a rail
proc ::vttest_load_line {model column state resistance rail} {
    set vcc [dict get $model voltage_range $column]
    set tables [dict create]
    foreach name {pulldown pullup gnd_clamp power_clamp} {
        set table [dict get $model tables $name]
        dict set tables $name [dict create axis [lmap volts [dict get $table axis] {expr {round($volts * 1000)}}] \
            $column [dict get $table $column]]
    }
    set low 0.0
    set high [expr {$vcc * 1000.0}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set into [wobbl::iv::state_current $tables $column $state [expr {round($vcc * 1000)}] $middle]
        set load [expr {($rail * 1000.0 - $middle) / 1000.0 / $resistance}]
        # current into the buffer equals the current the resistor brings to the pad
        if {$into - $load > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2000.0}]
}

test vt-ramp-load-line {the settled swing of each [Ramp] edge meets the load line of the file's own tables within 1% of Vcc} -body {
    testing::flow_outputs
    set problems {}
    foreach cell {sg13g2_IOPadInOut30mA sg13g2_IOPadTriOut16mA} {
        set path [wobbl::build ibis [string tolower $cell].ibs]
        dict for {name model} [wobbl::ibis::parse $path] {
            set resistance [dict get $model r_load]
            foreach column {typ min max} {
                set vcc [dict get $model voltage_range $column]
                set rise [vttest_load_line $model $column high $resistance 0]
                set fall [vttest_load_line $model $column low $resistance $vcc]
                set from_rise [expr {[dict get $model ramp $column rise dv] / 0.6}]
                set from_fall [expr {$vcc - [dict get $model ramp $column fall dv] / 0.6}]
                puts [format "  %s %s: rise settles at %.4f V, load line %.4f V; fall at %.4f V, load line %.4f V" \
                    $name $column $from_rise $rise $from_fall $fall]
                # the tables hold 0.5% of the peak current, a few mV on the load line;
                # a factor of 2 or a swapped edge moves it by hundreds
                if {abs($from_rise - $rise) > 0.01 * $vcc || abs($from_fall - $fall) > 0.01 * $vcc} {
                    lappend problems "$name $column"
                }
            }
        }
    }
    set problems
} -result {}

# a waveform of three samples whose middle lies off the straight line by a share of the swing
proc ::vttest::bent {share} {
    set times {0 1e-9 2e-9}
    set columns [dict create]
    foreach column {typ min max} swing {1.0 0.6 1.5} {
        dict set columns $column [list 0.0 [expr {$swing * (0.5 + $share)}] $swing]
    }
    return [list $times $columns]
}

test vt-reduce-bound {a middle sample 0.11% of the swing off the line is kept, 0.09% is dropped} -body {
    list [wobbl::vt::reduce {*}[vttest::bent 0.0011]] [wobbl::vt::reduce {*}[vttest::bent 0.0009]]
} -result {{0 1 2} {0 2}}

test vt-reduce-column {one column just past the bound keeps the row for all three} -body {
    lassign [vttest::bent 0.0009] times columns
    dict set columns min [list 0.0 [expr {0.6 * 0.5 + 0.6 * 0.0011}] 0.6]
    set kept_min [wobbl::vt::reduce $times $columns]
    dict set columns min [list 0.0 0.3 0.6]
    dict set columns max [list 1.5 [expr {1.5 * 0.5 - 1.5 * 0.0011}] 0.0]
    list $kept_min [wobbl::vt::reduce $times $columns]
} -result {{0 1 2} {0 1 2}}

# a zigzag whose every sample is a row: each lies 0.5% of the swing off its neighbours' line
proc ::vttest::zigzag {count} {
    set times {}
    set columns [dict create typ {} min {} max {}]
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$i * 10e-12}]
        set ramp [expr {double($i) / ($count - 1)}]
        set wiggle [expr {($i % 2 ? 0.005 : -0.005) * ($i > 0 && $i < $count - 1)}]
        foreach column {typ min max} swing {1.0 0.7 1.3} {
            dict lappend columns $column [expr {$swing * ($ramp + $wiggle)}]
        }
    }
    return [list $times $columns]
}

test vt-reduce-rows {100 rows pass and 101 rows fail} -body {
    list [llength [wobbl::vt::reduce {*}[vttest::zigzag 100]]] \
        [testing::error_of {wobbl::vt::reduce {*}[vttest::zigzag 101]}]
} -result {100 {wobbl: a waveform needs 101 rows, more than 100, to stay within 0.1% of its swing}}

test vt-reduce-refuses {a short column, a non-number, a flat column or one sample fails} -body {
    lassign [vttest::bent 0.0] times columns
    list [testing::error_of {wobbl::vt::reduce $times [dict replace $columns min {0.0 0.3}]}] \
        [testing::error_of {wobbl::vt::reduce $times [dict replace $columns max {0.0 nan 1.5}]}] \
        [testing::error_of {wobbl::vt::reduce $times [dict replace $columns typ {0.5 0.6 0.5}]}] \
        [testing::error_of {wobbl::vt::reduce {0} {typ 0 min 0 max 0}}]
} -result {{wobbl: the min column of a waveform has 2 samples, the time column 3} {wobbl: the max column of a waveform holds 'nan'} {wobbl: the typ column of a waveform does not swing} {wobbl: a waveform needs two or more samples}}

test vt-far-edge {an exponential far end gives its delay from the c2p 50% point and tau ln 4} -body {
    set problems {}
    foreach sense {rise fall} v1 {3.3 3.0} tau {800e-12 1.2e-9} {
        set times {}
        set values {}
        for {set i 0} {$i <= 4000} {incr i} {
            set t [expr {$i * 10e-12}]
            set decay [expr {$t <= 1e-9 ? 1.0 : exp(-($t - 1e-9) / $tau)}]
            lappend times $t
            lappend values [expr {$sense eq "rise" ? $v1 * (1.0 - $decay) : $v1 * $decay}]
        }
        set edge [wobbl::vt::far_edge $times $values]
        # the c2p ramp is 50% through at 0.225 ns; the far end reaches 50% at 1 ns + tau ln 2
        lappend problems {*}[vttest::check "$sense delay" [dict get $edge delay] \
            [expr {1e-9 + $tau * log(2.0) - 0.225e-9}] 0.2e-12]
        lappend problems {*}[vttest::check "$sense transition" [dict get $edge transition] \
            [expr {$tau * log(4.0)}] 0.2e-12]
    }
    set problems
} -result {}

test vt-far-edge-unsettled {a far end still 1.1 mV off in the last tenth of its window fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 100e-12}]
        lappend values [expr {$i < 20 ? 0.0 : ($i < 95 ? 3.3 : 3.3 - 0.0011)}]
    }
    testing::error_of {wobbl::vt::far_edge $times $values}
} -match glob -result {wobbl: the netlist far end: the edge has not settled within 1 mV*}

test vt-flow-waveforms {the flow's waveforms share one time column from 0 to 9.8 ns in at most 100 rows} -body {
    testing::flow_outputs
    set problems {}
    foreach cell {sg13g2_IOPadInOut30mA sg13g2_IOPadTriOut16mA} {
        set data [wobbl::json_read [wobbl::build tables $cell.vt.json]]
        set senses {}
        foreach waveform [dict get $data waveforms] {
            set axis [dict get $waveform axis_s]
            lappend senses [dict get $waveform sense]/[dict get $waveform fixture]
            if {[lindex $axis 0] != 0 || abs([lindex $axis end] - 9.8e-9) > 1e-15 || [llength $axis] > 100} {
                lappend problems "$cell [dict get $waveform sense] [dict get $waveform fixture]:\
                    [llength $axis] rows from [lindex $axis 0] to [lindex $axis end]"
            }
            foreach column {typ min max} {
                if {[llength [dict get $waveform $column]] != [llength $axis]} {
                    lappend problems "$cell $column column length"
                }
            }
        }
        if {$senses ne {rise/gnd rise/vcc rise/half fall/gnd fall/vcc fall/half}} {
            lappend problems "$cell waveforms $senses"
        }
        foreach column {typ min max} {
            foreach sense {rise fall} {
                if {![dict exists $data sstl $column $sense delay]} {
                    lappend problems "$cell has no SSTL $sense edge at $column"
                }
            }
        }
    }
    set problems
} -result {}

test vt-crossing-direction {a crossing against the asked sense is passed over, both senses, and a bad sense fails} -body {
    # dips through 0.5 V going down at 5 ns before rising through it at 25 ns;
    # the falling case rises through it at 5 ns and falls through it at 25 ns
    set times {0 10 20 30 40}
    set values {0.6 0.4 0.2 0.8 1.0}
    list [wobbl::vt::crossing $times $values 0.5] [wobbl::vt::crossing $times $values 0.5 up] \
        [wobbl::vt::crossing $times {0.4 0.6 0.8 0.2 0.0} 0.5 down] \
        [testing::error_of {wobbl::vt::crossing $times {0.6 0.4 0.2 0.1 0.0} 0.5 up}] \
        [testing::error_of {wobbl::vt::crossing $times $values 0.5 sideways}]
} -result {5.0 25.0 25.0 {wobbl: the waveform never crosses 0.5000 V going up} {wobbl: a crossing direction is any, up or down, not sideways}}


test vt-reduce-cap-none {a candidate waveform keeps 101 rows where a written one stops} -body {
    list [llength [wobbl::vt::reduce {*}[vttest::zigzag 101] none]] \
        [testing::error_of {wobbl::vt::reduce {*}[vttest::zigzag 101] 100}]
} -result {101 {wobbl: a waveform needs 101 rows, more than 100, to stay within 0.1% of its swing}}
