# V-t edges and C_comp

namespace eval ::wobbl::vt {
    variable frequency 100e6
    variable ramp_swing 0.1
    variable ramp_time 10e-9
    variable edge_start 0.2e-9
    variable edge_time 50e-12
    variable step 10e-12
    variable settle 1e-3
    variable bound 0.001
    variable rows_max 100
}

# the deck values that hold a cell's driver off: three-stated, held off in the
# forced-off copy for an output-only cell, or nothing to hold for an input cell
proc ::wobbl::vt::off_values {pad corner} {
    switch -- [dict get $pad kind] {
        three-state - bidirectional {
            return [dict create INPUTS [::wobbl::iv::state_inputs $pad $corner off]]
        }
        output {
            set copy [::wobbl::kit::forced_off_copy]
            if {[dict get $pad cell] ni [dict get $copy cells]} {
                ::wobbl::fail "[dict get $pad cell]: the forced-off copy holds no driver of it to hold off"
            }
            return [dict create INPUTS "vc2p c2p 0 0" \
                NETLIST ".include ../../kit/[file tail [dict get $copy path]]"]
        }
        input {
            return [dict create INPUTS [::wobbl::iv::state_inputs $pad $corner off]]
        }
    }
    ::wobbl::fail "[dict get $pad cell]: no off state is defined for a [dict get $pad kind] cell"
}

# C_comp with the driver off: AC admittance, and the charge of a slow ramp
proc ::wobbl::measure_ccomp {cell} {
    set pad [pad $cell]
    file delete -force [build tables $cell.ccomp.json]
    kit::netlist_copy
    set jobs {}
    set columns {}
    foreach name [corner_names] {
        set corner [corner $name]
        set bias [expr {[dict get $corner iovdd] / 2.0}]
        set off [vt::off_values $pad $corner]
        lappend jobs [dict create label "$cell $name ccomp-ac" kind ac prints {ccomp ciovss ciovdd} \
            deck [deck::fill ccomp_ac $corner [dict merge $off [dict create TITLE "$cell $name ccomp-ac" \
                DUT [deck::dut $pad] BIAS $bias FREQUENCY $vt::frequency]]]]
        set start 1e-9
        set end [expr {$start + $vt::ramp_time}]
        set stop [expr {$end + 1e-9}]
        lappend jobs [dict create label "$cell $name ccomp-ramp" kind tran \
            deck [deck::fill ccomp_ramp $corner [dict merge $off [dict create TITLE "$cell $name ccomp-ramp" \
                DUT [deck::dut $pad] \
                LOW [expr {$bias - $vt::ramp_swing / 2}] HIGH [expr {$bias + $vt::ramp_swing / 2}] \
                START $start END $end STOP $stop FROM $start STEP $vt::step]]]]
        lappend columns [dict get $corner column] [expr {$stop - $start}]
    }
    set results [runner::run $jobs]
    set pairs {}
    set summary {}
    foreach {column window} $columns {ac ramp} $results {
        set measured [dict get $ac measures]
        set charge [expr {-([dict get $ramp measures charge] - [dict get $ramp measures leak] * $window)}]
        set from_ramp [expr {$charge / $vt::ramp_swing}]
        set ccomp [dict get $measured ccomp]
        if {$ccomp <= 0} {
            fail "measure_ccomp $cell: C_comp at $column is not positive ($ccomp F); see [dict get $ac dir]"
        }
        lappend pairs $column [jobject ac [dict get $measured ccomp] ramp $from_ramp \
            iovss [dict get $measured ciovss] iovdd [dict get $measured ciovdd]]
        lappend summary "$column [format %.4f [expr {$ccomp * 1e12}]] pF (ramp [format %.4f [expr {$from_ramp * 1e12}]])"
    }
    set path [build tables $cell.ccomp.json]
    json_write $path [jobject cell [jstring $cell] frequency $vt::frequency columns [jobject {*}$pairs]]
    say "measure_ccomp $cell: [join $summary {, }]"
    return $path
}

# crossing time of a level, by linear interpolation between samples; with a
# direction of up or down only a crossing in that sense counts
proc ::wobbl::vt::crossing {times values level {direction any}} {
    if {$direction ni {any up down}} {
        ::wobbl::fail "a crossing direction is any, up or down, not $direction"
    }
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set across [expr {($previous_value - $level) * ($value - $level) <= 0 && $previous_value != $value}]
            set sense [expr {$value > $previous_value ? "up" : "down"}]
            if {$across && ($direction eq "any" || $direction eq $sense)} {
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    set words [expr {$direction eq "any" ? "" : " going $direction"}]
    ::wobbl::fail "the waveform never crosses [format %.4f $level] V$words"
}

# a waveform must stay within 1 mV of its final value in the last tenth of its window
proc ::wobbl::vt::settled {times values} {
    variable settle
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        ::wobbl::fail "a waveform needs two or more samples and one value per sample"
    }
    set final [lindex $values end]
    set window [lindex $times end]
    foreach time $times value $values {
        if {$time >= 0.9 * $window && abs($value - $final) > $settle} {
            ::wobbl::fail "the edge has not settled within 1 mV of [format %.4f $final] V\
                in the last tenth of its [format %.3g $window] s window"
        }
    }
}

# the 20% to 80% ramp of one edge; the waveform must settle before the window ends
proc ::wobbl::vt::ramp {times values} {
    variable settle
    variable edge_start
    if {[llength $times] < 10} {
        ::wobbl::fail "an edge of [llength $times] samples is too short to measure"
    }
    set initial [lindex $values 0]
    set final [lindex $values end]
    settled $times $values
    foreach time $times value $values {
        if {$time < $edge_start && abs($value - $initial) > $settle} {
            ::wobbl::fail "the waveform moves before the edge starts"
        }
    }
    set swing [expr {$final - $initial}]
    if {abs($swing) < 0.1} {
        ::wobbl::fail "the edge swings only [format %.4f $swing] V"
    }
    set t20 [crossing $times $values [expr {$initial + 0.2 * $swing}]]
    set t80 [crossing $times $values [expr {$initial + 0.8 * $swing}]]
    return [dict create dv [expr {0.6 * abs($swing)}] dt [expr {$t80 - $t20}] \
        initial $initial final $final t20 $t20 t80 $t80]
}

proc ::wobbl::vt::edge_inputs {pad corner sense} {
    variable edge_start
    variable edge_time
    set vdd [dict get $corner vdd]
    set end [expr {$edge_start + $edge_time}]
    if {$sense eq "rise"} {
        set data "vc2p c2p 0 pwl(0 0 $edge_start 0 $end $vdd)"
    } else {
        set data "vc2p c2p 0 pwl(0 $vdd $edge_start $vdd $end 0)"
    }
    set lines [list $data]
    if {[dict get $pad three_state]} {
        lappend lines "ven c2p_en 0 $vdd"
    }
    return [join $lines \n]
}

# keep the fewest rows whose linear interpolation holds every column within
# its share of that column's swing at every sample; with a cap of none the
# rows are returned however many, for a candidate that is never written
proc ::wobbl::vt::reduce {times columns {cap ""}} {
    variable bound
    variable rows_max
    if {$cap eq ""} {
        set cap $rows_max
    }
    set count [llength $times]
    if {$count < 2} {
        ::wobbl::fail "a waveform needs two or more samples"
    }
    set limits [dict create]
    dict for {column values} $columns {
        if {[llength $values] != $count} {
            ::wobbl::fail "the $column column of a waveform has [llength $values] samples, the time column $count"
        }
        foreach value $values {
            if {![::wobbl::is_number $value]} {
                ::wobbl::fail "the $column column of a waveform holds '$value'"
            }
        }
        set swing [expr {abs([lindex $values end] - [lindex $values 0])}]
        if {$swing <= 0} {
            ::wobbl::fail "the $column column of a waveform does not swing"
        }
        dict set limits $column [expr {$bound * $swing}]
    }

    # add the worst sample of each run past the bound
    set kept [list 0 [expr {$count - 1}]]
    while 1 {
        set additions {}
        dict for {column values} $columns {
            set limit [dict get $limits $column]
            set curve [::wobbl::iv::resample [lmap index $kept {lindex $times $index}] \
                [lmap index $kept {lindex $values $index}] $times]
            set run_worst 0.0
            set run_index ""
            set index 0
            foreach value $values fitted $curve {
                set ratio [expr {abs($fitted - $value) / $limit}]
                if {$ratio > 1.0} {
                    if {$ratio > $run_worst} {
                        set run_worst $ratio
                        set run_index $index
                    }
                } elseif {$run_index ne ""} {
                    lappend additions $run_index
                    set run_worst 0.0
                    set run_index ""
                }
                incr index
            }
            if {$run_index ne ""} {
                lappend additions $run_index
            }
        }
        if {[llength $additions] == 0} {
            break
        }
        set kept [lsort -integer -unique [concat $kept $additions]]
        if {[llength $kept] > 4 * $rows_max} {
            ::wobbl::fail "a waveform does not converge to [expr {100 * $bound}]% of its swing"
        }
    }

    # drop each row whose neighbours alone keep every column within its bound
    set position 1
    while {$position < [llength $kept] - 1} {
        set left [lindex $kept $position-1]
        set right [lindex $kept $position+1]
        set keep 0
        dict for {column values} $columns {
            set limit [dict get $limits $column]
            set t0 [lindex $times $left]
            set t1 [lindex $times $right]
            set v0 [lindex $values $left]
            set v1 [lindex $values $right]
            for {set index [expr {$left + 1}]} {$index < $right} {incr index} {
                set fitted [expr {$v0 + ($v1 - $v0) * ([lindex $times $index] - $t0) / ($t1 - $t0)}]
                if {abs($fitted - [lindex $values $index]) > $limit} {
                    set keep 1
                    break
                }
            }
            if {$keep} break
        }
        if {$keep} {
            incr position
        } else {
            set kept [lreplace $kept $position $position]
        }
    }
    if {$cap ne "none" && [llength $kept] > $cap} {
        ::wobbl::fail "a waveform needs [llength $kept] rows, more than $cap, to stay within\
            [expr {100 * $bound}]% of its swing"
    }
    return $kept
}

# the fixtures of a corner: name, SPICE lines and voltage
proc ::wobbl::vt::fixtures {corner resistance} {
    set vcc [dict get $corner iovdd]
    set half [expr {$vcc / 2.0}]
    return [list \
        gnd [list "rfixture pad iovss $resistance" 0.0] \
        vcc [list "rfixture pad iovdd $resistance" $vcc] \
        half [list "rfixture pad fixture $resistance\nvfixture fixture 0 $half" $half]]
}

# the load of the SSTL noise reference, the same as the edge proof's: 43 ohm
# series, 0.5 ns of 50 ohm line, 10 pF
proc ::wobbl::vt::sstl_load {} {
    foreach load [::wobbl::proof::loads 1] {
        if {[dict get $load name] eq "series_line_10pf"} {
            return $load
        }
    }
    ::wobbl::fail "the edge proof has no series_line_10pf load"
}

# delay from the c2p 50% point and the 20% to 80% time of a far-end edge,
# measured as the edge proof measures the netlist
proc ::wobbl::vt::far_edge {times values} {
    set levels [::wobbl::proof::levels $times $values]
    set timing [::wobbl::proof::timing netlist $times $values $levels]
    return [dict create delay [dict get $timing delay] transition [dict get $timing transition] \
        initial [dict get $levels initial] final [dict get $levels final]]
}

# the samples of a dump from the start of the c2p ramp, times in whole femtoseconds
proc ::wobbl::vt::from_edge {rows column} {
    variable edge_start
    set times {}
    set values {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $edge_start - 1e-15} {
            continue
        }
        lappend times [expr {round(($time - $edge_start) * 1e15) / 1e15}]
        lappend values [lindex $row $column]
    }
    return [list $times $values]
}

# edges into the three fixtures and the SSTL load, at every corner
proc ::wobbl::measure_vt {cell} {
    set pad [pad $cell]
    file delete -force {*}[lmap part {ramp vt} {build tables $cell.$part.json}] [build report vt $cell.txt]
    kit::netlist_copy
    set resistance [dict get $pad fixture]
    set window [dict get $pad window]
    set jobs {}
    set keys {}
    set fixture_volts [dict create]
    foreach name [corner_names] {
        set corner [corner $name]
        set column [dict get $corner column]
        foreach sense {rise fall} {
            foreach {fixture spec} [vt::fixtures $corner $resistance] {
                lassign $spec load volts
                dict set fixture_volts $fixture $column $volts
                set label "$cell $name vt-$sense-[expr {int($resistance)}]$fixture"
                lappend jobs [dict create label $label kind tran dumps edge.dat \
                    deck [deck::fill edge $corner [dict create TITLE $label \
                        INPUTS [vt::edge_inputs $pad $corner $sense] LOAD $load \
                        DUT [deck::dut $pad] STEP $vt::step STOP $window]]]
                lappend keys [list fixture $column $sense $fixture]
            }
            set label "$cell $name vt-$sense-sstl"
            lappend jobs [dict create label $label kind tran dumps edge.dat \
                deck [deck::fill edge_far $corner [dict create TITLE $label \
                    INPUTS [vt::edge_inputs $pad $corner $sense] \
                    LOAD [dict get [vt::sstl_load] lines] FAR [dict get [vt::sstl_load] far] \
                    DUT [deck::dut $pad] STEP $vt::step STOP [dict get $pad load_window]]]]
            lappend keys [list sstl $column $sense]
        }
    }
    set results [runner::run $jobs]

    # check every edge and keep its samples from the c2p ramp on
    set waves [dict create]
    set ramps [dict create]
    set sstl [dict create]
    foreach key $keys result $results {
        set rows [dict get $result dumps edge.dat rows]
        set where "measure_vt $cell [join [lrange $key 1 end] { }]"
        if {[lindex $key 0] eq "sstl"} {
            if {[catch {vt::far_edge [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 2}]} edge]} {
                fail "$where: [string map {{wobbl: } {}} $edge]; see [dict get $result dir]"
            }
            dict set sstl {*}[lrange $key 1 end] $edge
            continue
        }
        lassign $key -> column sense fixture
        if {[catch {vt::ramp [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]} ramp]} {
            fail "$where: [string map {{wobbl: } {}} $ramp]; see [dict get $result dir]"
        }
        if {($sense eq "rise" && $fixture eq "gnd") || ($sense eq "fall" && $fixture eq "vcc")} {
            dict set ramps $column $sense $ramp
        }
        dict set waves $sense $fixture $column [vt::from_edge $rows 1]
    }

    # one time column for the three corners of a waveform
    set waveforms {}
    set report {}
    foreach sense {rise fall} {
        foreach fixture {gnd vcc half} {
            set times [lindex [dict get $waves $sense $fixture typ] 0]
            set columns [dict create]
            foreach column {typ min max} {
                lassign [dict get $waves $sense $fixture $column] column_times values
                if {$column_times ne $times} {
                    fail "measure_vt $cell: the $column edge $sense into the $fixture fixture is sampled\
                        at other times than typ"
                }
                dict set columns $column $values
            }
            # the cap of a written waveform is checked when it is written
            if {[catch {vt::reduce $times $columns none} kept]} {
                fail "measure_vt $cell $sense $fixture: [string map {{wobbl: } {}} $kept]"
            }
            set pairs [list sense [jstring $sense] fixture [jstring $fixture] \
                v_fixture [jobject {*}[dict get $fixture_volts $fixture]] \
                axis_s [jnumbers [lmap index $kept {lindex $times $index}]]]
            foreach column {typ min max} {
                lappend pairs $column [jnumbers [lmap index $kept {lindex [dict get $columns $column] $index}]]
            }
            lappend waveforms [jobject {*}$pairs]
            set over [expr {[llength $kept] > $vt::rows_max ? " (over the $vt::rows_max of a written waveform)" : ""}]
            lappend report [format "%-5s %-5s %3d rows%s, swing %s" $sense $fixture [llength $kept] $over \
                [join [lmap column {typ min max} {
                    set values [dict get $columns $column]
                    format "%s %.3f V to %.3f V" $column [lindex $values 0] [lindex $values end]
                }] {, }]]
        }
    }

    # write the ramp, the waveforms and the SSTL load's edges
    set pairs {}
    dict for {column senses} $ramps {
        set sense_pairs {}
        dict for {sense ramp} $senses {
            lappend sense_pairs $sense [jobject dv [dict get $ramp dv] dt [dict get $ramp dt] \
                initial [dict get $ramp initial] final [dict get $ramp final]]
        }
        lappend pairs $column [jobject {*}$sense_pairs]
    }
    json_write [build tables $cell.ramp.json] [jobject cell [jstring $cell] r_load $resistance \
        columns [jobject {*}$pairs]]
    set sstl_pairs {}
    dict for {column senses} $sstl {
        set sense_pairs {}
        dict for {sense edge} $senses {
            lappend sense_pairs $sense [jobject {*}$edge]
            lappend report [format "sstl  %-4s %s: delay %.1f ps, 20%% to 80%% %.1f ps, %.3f V to %.3f V" \
                $sense $column [expr {[dict get $edge delay] * 1e12}] [expr {[dict get $edge transition] * 1e12}] \
                [dict get $edge initial] [dict get $edge final]]
        }
        lappend sstl_pairs $column [jobject {*}$sense_pairs]
    }
    set path [build tables $cell.vt.json]
    json_write $path [jobject cell [jstring $cell] r_fixture $resistance window $window \
        waveforms [jarray {*}$waveforms] sstl [jobject {*}$sstl_pairs]]
    write_text [build report vt $cell.txt] "$cell: edges into the 50 ohm fixtures and the SSTL load\n[join $report \n]\n"
    say "measure_vt $cell: ramp at typ rise [format %.3f [dict get $ramps typ rise dv]] V in\
        [format %.1f [expr {[dict get $ramps typ rise dt] * 1e12}]] ps, fall\
        [format %.3f [dict get $ramps typ fall dv]] V in [format %.1f [expr {[dict get $ramps typ fall dt] * 1e12}]] ps"
    say "measure_vt $cell: SSTL load at typ delay rise [format %.1f [expr {[dict get $sstl typ rise delay] * 1e12}]] ps,\
        fall [format %.1f [expr {[dict get $sstl typ fall delay] * 1e12}]] ps; waveform rows\
        [join [lmap line $report {if {[regexp {(\d+) rows} $line -> rows]} {set rows} else continue}] /]"
    return $path
}
