# Ring study

namespace eval ::wobbl::study {
    variable ring {}
    # TopMetal2 sheet resistance (RSTM2, target) and the rail widths of the
    # output cells on TopMetal2, from the kit's LEF, over an 80 um pitch
    variable sheet 0.011
    variable pitch 80.0
    variable widths {iovdd 45.0 iovss 50.0}
    variable thickness 3.0
    variable edge_start 1e-9
    variable edge_time 50e-12
    variable step 10e-12
    variable window 10e-9
    variable driver_window 20e-9
    variable slope_window 20e-12
    variable spread 100e-12
    variable supply_step 0.1
    # the rings and single drivers read the kit netlist with its parallel
    # transistors merged (kit::merged_copy)
    variable netlist ".include ../../kit/sg13g2_io_merged.spi"
}

# the ring of a study: its cell, counts, trials, seed and pin inductance
proc ::wobbl::define_ring {args} {
    set ring [options define_ring $args {cell sg13g2_IOPadOut30mA counts "1 2 4 6 8 12 16" trials 20 seed 1
        lvdd 5.3e-9 corners typ supply_pad sg13g2_IOPadIOVdd ground_pad sg13g2_IOPadIOVss}]
    foreach count [dict get $ring counts] {
        if {![string is integer -strict $count] || $count < 1} {
            fail "define_ring: -counts holds $count, not a whole number of 1 or more"
        }
    }
    foreach key {trials seed} {
        if {![string is integer -strict [dict get $ring $key]] || [dict get $ring $key] < 1} {
            fail "define_ring: -$key must be a whole number of 1 or more"
        }
    }
    if {![is_number [dict get $ring lvdd]] || [dict get $ring lvdd] <= 0} {
        fail "define_ring: -lvdd must be a positive inductance in H"
    }
    foreach name [dict get $ring corners] {
        corner $name
    }
    foreach cell [list [dict get $ring cell] [dict get $ring supply_pad] [dict get $ring ground_pad]] {
        kit::cell $cell
    }
    set ::wobbl::study::ring $ring
    return $ring
}

proc ::wobbl::study::ring {} {
    variable ring
    if {$ring eq ""} {
        ::wobbl::fail "no ring is defined; call define_ring first"
    }
    return $ring
}

# the series resistance of one pad pitch of a rail
proc ::wobbl::study::pitch_resistance {rail} {
    variable sheet
    variable pitch
    variable widths
    return [expr {$sheet * $pitch / [dict get $widths $rail]}]
}

# The series inductance of one pad pitch of a rail, which the ring leaves out:
# the partial self-inductance of a straight bar of TopMetal2, pitch long, as
# wide as the rail and TTM2 thick, without the mutual inductance.
proc ::wobbl::study::pitch_inductance {rail} {
    variable pitch
    variable widths
    variable thickness
    set length [expr {$pitch * 1e-6}]
    set girth [expr {([dict get $widths $rail] + $thickness) * 1e-6}]
    return [expr {2e-7 * $length * (log(2.0 * $length / $girth) + 0.5 + 0.2235 * $girth / $length)}]
}

# the c2p source of one driver: an edge at a delay, or a level held
proc ::wobbl::study::stimulus {name node sense vdd delay} {
    variable edge_start
    variable edge_time
    set start [expr {$edge_start + $delay}]
    set end [expr {$start + $edge_time}]
    lassign [expr {$sense eq "fall" ? [list $vdd 0] : [list 0 $vdd]}] before after
    return [format "%s %s 0 pwl(0 %s %.6g %s %.6g %s)" $name $node $before $start $before $end $after]
}

# the load of the SSTL noise reference on one output
proc ::wobbl::study::load_lines {index pad} {
    return [list "rseries$index $pad line$index 43" \
        "tline$index line$index 0 far$index 0 z0=50 td=0.5n" \
        "cload$index far$index 0 10p"]
}

# the netlist of one ring: supply pads at both ends, the drivers between, the
# quiet driver in the middle, a resistive ring and an inductive pin per supply pad
proc ::wobbl::study::ring_lines {count sense vdd delays lvdd} {
    set ring [ring]
    if {[llength $delays] != $count} {
        ::wobbl::fail "a ring of $count drivers needs $count delays, not [llength $delays]"
    }
    set quiet [expr {$count / 2}]
    set cells [list [dict get $ring supply_pad] [dict get $ring ground_pad]]
    for {set index 0} {$index <= $count} {incr index} {
        lappend cells [dict get $ring cell]
    }
    lappend cells [dict get $ring ground_pad] [dict get $ring supply_pad]
    set lines {}
    set switching 0
    set driver 0
    set pins {ground {} supply {}}
    set position -1
    foreach cell $cells {
        incr position
        set nodes [dict create vss 0 vdd vdd iovss iovss$position iovdd iovdd$position]
        if {$cell eq [dict get $ring cell]} {
            if {$driver == $quiet} {
                set name quiet
                lappend lines "vc2p_quiet c2p_quiet 0 0"
                set quiet_position $position
            } else {
                set name $switching
                lappend lines [stimulus vc2p_$name c2p_$name $sense $vdd [lindex $delays $switching]]
                incr switching
            }
            dict set nodes c2p c2p_$name
            dict set nodes pad pad_$name
            lappend lines {*}[load_lines _$name pad_$name]
            incr driver
        } elseif {$cell eq [dict get $ring supply_pad]} {
            lappend lines "lpin$position iovdd$position pin$position $lvdd" \
                "vpin$position board_iovdd pin$position 0"
            dict lappend pins supply vpin$position
        } else {
            lappend lines "lpin$position iovss$position pin$position $lvdd" \
                "vpin$position pin$position 0 0"
            dict lappend pins ground vpin$position
        }
        lappend lines [::wobbl::kit::instance xcell$position $cell $nodes]
        if {$position > 0} {
            set left [expr {$position - 1}]
            lappend lines [format "rdd%d iovdd%d iovdd%d %.6g" $position $left $position [pitch_resistance iovdd]] \
                [format "rss%d iovss%d iovss%d %.6g" $position $left $position [pitch_resistance iovss]]
        }
    }
    return [dict create lines [join $lines \n] quiet $quiet_position pins $pins]
}

# the ring of one count, edge, trial and corner as a run job
proc ::wobbl::study::ring_job {corner count sense trial} {
    variable step
    variable window
    variable spread
    variable netlist
    set ring [ring]
    set delays [::wobbl::bounce::delays [expr {[dict get $ring seed] + 1000 * $count + $trial}] $count 0 $spread]
    set vdd [dict get $corner vdd]
    set built [ring_lines $count $sense $vdd $delays [dict get $ring lvdd]]
    set quiet [dict get $built quiet]
    set vectors [list v(iovss$quiet) v(iovdd$quiet) v(far_quiet) v(pad_quiet)]
    foreach source [concat [dict get $built pins ground] [dict get $built pins supply]] {
        lappend vectors i($source)
    }
    set label "ring [dict get $corner name] n$count $sense trial $trial"
    set deck [::wobbl::deck::fill ring $corner [dict create TITLE $label NETLIST $netlist \
        HAZARDS ".global sub!\nvsub sub! iovss$quiet 0" VDD $vdd IOVDD [dict get $corner iovdd] \
        RING [dict get $built lines] STEP $step STOP $window VECTORS [join $vectors]]]
    return [dict create label $label kind ring deck $deck dumps ring.dat \
        record [dict create corner [dict get $corner name] count $count sense $sense trial $trial \
            delays $delays quiet $quiet pins [dict get $built pins]]]
}

# one driver on ideal rails, its IOVSS raised or its IOVDD lowered by a step
proc ::wobbl::study::driver_job {corner sense shift} {
    variable step
    variable driver_window
    variable netlist
    set ring [ring]
    set vdd [dict get $corner vdd]
    set iovdd [dict get $corner iovdd]
    set pad [dict create cell [dict get $ring cell] pins [dict get [::wobbl::kit::cell [dict get $ring cell]] pins]]
    set iovss_level [expr {$sense eq "fall" ? $shift : 0.0}]
    set iovdd_level [expr {$sense eq "rise" ? $iovdd - $shift : $iovdd}]
    set label [format "driver %s %s step %.2f V" [dict get $corner name] $sense $shift]
    set deck [::wobbl::deck::fill ring_driver $corner [dict create TITLE $label NETLIST $netlist VDD $vdd \
        IOVSS [format %.6g $iovss_level] IOVDD [format %.6g $iovdd_level] \
        INPUTS [stimulus vc2p c2p $sense $vdd 0] LOAD [join [load_lines "" pad] \n] \
        DUT [::wobbl::deck::dut $pad] STEP $step STOP $driver_window \
        VECTORS "i(viovss) i(viovdd) v(far) v(c2p)"]]
    return [dict create label $label kind tran deck $deck dumps driver.dat \
        record [dict create corner [dict get $corner name] sense $sense shift $shift \
            rail [expr {$sense eq "fall" ? $iovss_level : $iovdd_level}]]]
}

# the supply steps of Method C: 0 V to Vcc/2 by 0.1 V, Vcc/2 itself the last
proc ::wobbl::study::steps {vcc} {
    variable supply_step
    set half [expr {$vcc / 2.0}]
    set steps {}
    for {set index 0} {$index * $supply_step < $half - 1e-9} {incr index} {
        lappend steps [format %.2f [expr {$index * $supply_step}]]
    }
    lappend steps [format %.3f $half]
    return $steps
}

# Method A and C from one driver's runs: peak di/dt and delay at each step. The
# far end has no DC load, so it ends on the driving rail; its 50% level lies
# halfway from its start to that rail, whether or not the window lets it settle.
proc ::wobbl::study::driver_point {result sense rail} {
    variable edge_start
    variable edge_time
    variable slope_window
    set columns [::wobbl::bounce::columns $result driver.dat {i(viovss) i(viovdd) v(far)}]
    set times [dict get $columns time]
    set current [expr {$sense eq "fall" ? [dict get $columns i(viovss)] : [lmap value [dict get $columns i(viovdd)] {expr {-$value}}]}]
    set slope [::wobbl::bounce::slope_peak $times $current 0 $slope_window]
    set far [dict get $columns v(far)]
    set level [expr {([lindex $far 0] + $rail) / 2.0}]
    set direction [expr {$sense eq "rise" ? "up" : "down"}]
    set crossing [::wobbl::vt::crossing $times $far $level $direction]
    return [dict create slope [dict get $slope slope] slope_time [dict get $slope time] \
        delay [expr {$crossing - $edge_start - $edge_time / 2.0}] times $times current $current]
}

# the figures of one ring: bounce or droop at the quiet driver, the quiet line's
# far end and pad, and the summed current of the ground or supply pins
proc ::wobbl::study::ring_figures {result record} {
    variable slope_window
    set quiet [dict get $record quiet]
    set sense [dict get $record sense]
    set pins [dict get $record pins [expr {$sense eq "fall" ? "ground" : "supply"}]]
    set names [list v(iovss$quiet) v(iovdd$quiet) v(far_quiet) v(pad_quiet)]
    foreach pin $pins {
        lappend names i($pin)
    }
    set columns [::wobbl::bounce::columns $result ring.dat $names]
    set times [dict get $columns time]
    set rail [dict get $columns [expr {$sense eq "fall" ? "v(iovss$quiet)" : "v(iovdd$quiet)"}]]
    set level [lindex $rail 0]
    set bounce [::wobbl::bounce::peak $times $rail $level]
    set far [::wobbl::bounce::peak $times [dict get $columns v(far_quiet)] [lindex [dict get $columns v(far_quiet)] 0]]
    set pad [::wobbl::bounce::peak $times [dict get $columns v(pad_quiet)] [lindex [dict get $columns v(pad_quiet)] 0]]
    set summed [lrepeat [llength $times] 0.0]
    foreach pin $pins {
        set summed [lmap total $summed value [dict get $columns i($pin)] {expr {$total + $value}}]
    }
    set ring [ring]
    set check [::wobbl::bounce::second_calculation $times [lmap value $rail {expr {abs($value - $level)}}] \
        $summed [dict get $ring lvdd] 0 $slope_window]
    return [dict create bounce [dict get $bounce magnitude] bounce_time [dict get $bounce time] \
        quiet_far [dict get $far value] quiet_pad [dict get $pad value] \
        calculated [dict get $check calculated] calculation_error_pct [dict get $check error_pct]]
}

# run the study: one driver per step for Methods A and C, and every ring for B
proc ::wobbl::run_study {args} {
    set options [options run_study $args {corners - counts - trials - name study senses {fall rise} drivers yes}]
    if {[dict get $options drivers] ni {yes no}} {
        fail "run_study: -drivers is yes or no, not [dict get $options drivers]"
    }
    foreach sense [dict get $options senses] {
        if {$sense ni {fall rise}} {
            fail "run_study: -senses holds $sense, not fall or rise"
        }
    }
    set ring [study::ring]
    foreach key {corners counts trials} {
        if {[dict get $options $key] eq "-"} {
            dict set options $key [dict get $ring $key]
        }
    }
    set merged [kit::merged_copy]
    say [format "run_study: %d transistors of the kit netlist merged into %d instances" \
        [dict get $merged before] [dict get $merged after]]
    set jobs {}
    foreach name [dict get $options corners] {
        set corner [corner $name]
        foreach sense [dict get $options senses] {
            if {[dict get $options drivers] eq "yes"} {
                foreach shift [study::steps [dict get $corner iovdd]] {
                    lappend jobs [study::driver_job $corner $sense $shift]
                }
            }
            foreach count [dict get $options counts] {
                for {set trial 1} {$trial <= [dict get $options trials]} {incr trial} {
                    lappend jobs [study::ring_job $corner $count $sense $trial]
                }
            }
        }
    }
    say "run_study: [llength $jobs] runs"
    set started [clock milliseconds]
    set results [runner::run $jobs]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # gather the single-driver curves and the rings
    set drivers [dict create]
    set rings {}
    set cpu 0.0
    foreach job $jobs result $results {
        set record [dict get $job record]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        if {[dict get $job kind] eq "tran"} {
            if {[catch {study::driver_point $result [dict get $record sense] [dict get $record rail]} point]} {
                fail "run_study [dict get $job label]: [string map {{wobbl: } {}} $point]; see [dict get $result dir]"
            }
            dict set drivers [dict get $record corner] [dict get $record sense] [dict get $record shift] $point
        } else {
            if {[catch {study::ring_figures $result $record} figures]} {
                fail "run_study [dict get $job label]: [string map {{wobbl: } {}} $figures]; see [dict get $result dir]"
            }
            lappend rings [dict merge $record $figures [dict create cpu [dict get $result cpu]]]
        }
    }
    set study [dict create methods [study::methods $drivers $rings [dict get $options counts]]]
    dict set study wall $wall
    dict set study cpu $cpu
    dict set study workers [runner::workers]
    dict set study rings $rings
    file mkdir [build study]
    set path [build study [dict get $options name].tcl]
    write_text $path "$study\n"
    say [format "run_study: %d runs, %.0f s of CPU time in %.0f s" [llength $jobs] $cpu $wall]
    return $path
}

# Methods A, B and C per corner, edge and count
proc ::wobbl::study::methods {drivers rings counts} {
    variable slope_window
    set ring [ring]
    set inductance [expr {[dict get $ring lvdd] / 2.0}]
    set result [dict create]
    dict for {corner senses} $drivers {
        dict for {sense points} $senses {
            set steps [lsort -real [dict keys $points]]
            set curve [lmap shift $steps {list $shift [dict get $points $shift slope]}]
            set first [dict get $points [lindex $steps 0]]
            dict set result $corner $sense curve [lmap shift $steps {
                list $shift [dict get $points $shift slope] [dict get $points $shift delay]
            }]
            foreach count $counts {
                set entry [dict create]
                dict set entry a_worst [::wobbl::bounce::method_a [dict get $first slope] $count $inductance]
                dict set entry c [::wobbl::bounce::solve_c $curve $inductance $count]

                # the rings of this count, one record per trial
                set trials {}
                foreach record $rings {
                    if {[dict get $record corner] ne $corner || [dict get $record sense] ne $sense
                            || [dict get $record count] != $count} {
                        continue
                    }
                    set a [::wobbl::bounce::method_a_trial [dict get $first times] [dict get $first current] \
                        [dict get $record delays] $inductance 0 $slope_window]
                    lappend trials [dict create trial [dict get $record trial] b [dict get $record bounce] \
                        a [dict get $a value] quiet_far [dict get $record quiet_far] \
                        quiet_pad [dict get $record quiet_pad] calculated [dict get $record calculated] \
                        calculation_error_pct [dict get $record calculation_error_pct] \
                        cpu [dict get $record cpu]]
                }
                if {[llength $trials]} {
                    set bounces [lmap trial $trials {dict get $trial b}]
                    set ratios [lmap trial $trials {expr {[dict get $trial a] / [dict get $trial b]}}]
                    set quiet [lmap trial $trials {expr {abs([dict get $trial quiet_far])}}]
                    dict set entry b_median [::wobbl::bounce::median $bounces]
                    dict set entry b_worst [dict get [::wobbl::bounce::greatest $bounces] value]
                    dict set entry ratio_median [::wobbl::bounce::median $ratios]
                    dict set entry ratio_worst [dict get [::wobbl::bounce::greatest $ratios] value]
                    dict set entry quiet_median [::wobbl::bounce::median $quiet]
                    dict set entry quiet_worst [dict get [::wobbl::bounce::greatest $quiet] value]
                    dict set entry trials $trials
                }
                dict set result $corner $sense counts $count $entry
            }
        }
    }
    return $result
}
