# Edge playback tests

namespace eval ::edgetest {
    variable vccs {typ 3.3 min 3.0 max 3.6}
    variable ccomps {typ 0.154e-12 min 0.147e-12 max 0.162e-12}
    variable resistance 50.0
    # straight-line tables, {offset slope} in A and S of each column
    variable lines {
        pulldown    {typ {0.0 0.040} min {0.0 0.031} max {0.0 0.050}}
        pullup      {typ {0.0 -0.033} min {0.0 -0.026} max {0.0 -0.042}}
        gnd_clamp   {typ {1e-5 2e-4} min {2e-5 1.5e-4} max {5e-6 2.5e-4}}
        power_clamp {typ {1e-5 -1e-4} min {2e-5 -0.8e-4} max {5e-6 -1.2e-4}}
    }
    # row times in ps; the last interval is the longest
    variable rows {}
    for {set ps 0} {$ps <= 600} {incr ps 20} {
        lappend rows $ps
    }
    lappend rows 800 1000 1400
    # the rounding of the solve is near 2e-15
    variable tolerance 1e-9
}

# 0 before from, 1 after to, a raised cosine between (times in ps)
proc ::edgetest::smooth {ps from to} {
    if {$ps <= $from} {
        return 0.0
    }
    if {$ps >= $to} {
        return 1.0
    }
    return [expr {0.5 - 0.5 * cos(acos(-1) * ($ps - $from) / ($to - $from))}]
}

# the chosen Ku and Kd of an edge at a row
proc ::edgetest::chosen {sense ps} {
    if {$sense eq "rise"} {
        return [list [expr {0.93 * [smooth $ps 60 600] + 0.07 * [smooth $ps 1000 1400]}] \
            [expr {1.0 - [smooth $ps 40 440]}]]
    }
    return [list [expr {1.0 - [smooth $ps 40 500]}] \
        [expr {0.9 * [smooth $ps 80 640] + 0.1 * [smooth $ps 1000 1400]}]]
}

# a table's current at x
proc ::edgetest::line {table column x} {
    variable lines
    lassign [dict get $lines $table $column] offset slope
    return [expr {$offset + $slope * $x}]
}

# the fixture voltages of a column: to 0 V, to Vcc and to Vcc/2
proc ::edgetest::targets {column} {
    variable vccs
    set vcc [dict get $vccs $column]
    return [list 0.0 $vcc [expr {$vcc / 2}]]
}

# The pad voltage at every row from the fixture equation with the chosen Ku and
# Kd. Each row reads C_comp times the slope that the solve takes there (the
# first or last segment at the ends, the mean of the two segments elsewhere),
# so the rows form one tridiagonal system, solved here by elimination.
proc ::edgetest::waveform {column sense target} {
    variable vccs
    variable ccomps
    variable resistance
    variable rows
    set vcc [dict get $vccs $column]
    set c [dict get $ccomps $column]
    lassign [dict get $edgetest::lines pullup $column] u0 u1
    lassign [dict get $edgetest::lines pulldown $column] d0 d1
    lassign [dict get $edgetest::lines gnd_clamp $column] g0 g1
    lassign [dict get $edgetest::lines power_clamp $column] p0 p1
    set times [lmap ps $rows {expr {$ps * 1e-12}}]
    set count [llength $times]

    # write C D + G V = A at each row as lower, diagonal, upper and right side
    set system {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [chosen $sense [lindex $rows $i]] ku kd
        set right [expr {$target / $resistance - $ku * ($u0 + $u1 * $vcc) - $kd * $d0 - $g0 - $p0 - $p1 * $vcc}]
        set conductance [expr {1.0 / $resistance - $ku * $u1 + $kd * $d1 + $g1 - $p1}]
        if {$i == 0} {
            set h [expr {[lindex $times 1] - [lindex $times 0]}]
            lappend system [list 0.0 [expr {$conductance - $c / $h}] [expr {$c / $h}] $right]
        } elseif {$i == $count - 1} {
            set h [expr {[lindex $times $i] - [lindex $times $i-1]}]
            lappend system [list [expr {-$c / $h}] [expr {$conductance + $c / $h}] 0.0 $right]
        } else {
            set before [expr {[lindex $times $i] - [lindex $times $i-1]}]
            set after [expr {[lindex $times $i+1] - [lindex $times $i]}]
            lappend system [list [expr {-$c / (2 * $before)}] \
                [expr {$conductance + $c / (2 * $before) - $c / (2 * $after)}] [expr {$c / (2 * $after)}] $right]
        }
    }

    # eliminate forward, then substitute back
    set uppers {}
    set rights {}
    set upper_previous 0.0
    set right_previous 0.0
    foreach row $system {
        lassign $row lower diagonal upper right
        set pivot [expr {$diagonal - $lower * $upper_previous}]
        set upper_previous [expr {$upper / $pivot}]
        set right_previous [expr {($right - $lower * $right_previous) / $pivot}]
        lappend uppers $upper_previous
        lappend rights $right_previous
    }
    set values [list [lindex $rights end]]
    for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
        set values [linsert $values 0 [expr {[lindex $rights $i] - [lindex $uppers $i] * [lindex $values 0]}]]
    }
    return [list $times $values]
}

# the synthetic model: every column differs in tables, C_comp, Vcc and fixtures
proc ::edgetest::model {} {
    variable vccs
    variable ccomps
    variable lines
    variable resistance
    set model [dict create name synthetic type I/O ccomp $ccomps voltage_range $vccs]
    dict for {table columns} $lines {
        dict set model tables $table axis {-4.0 8.0}
        foreach column {typ min max} {
            dict set model tables $table $column [list [line $table $column -4.0] [line $table $column 8.0]]
        }
    }
    set waveforms {}
    foreach sense {rise fall} {
        foreach fixture {0 1 2} {
            set waveform [dict create sense $sense r_fixture $resistance]
            foreach column {typ min max} {
                set target [lindex [targets $column] $fixture]
                dict set waveform v_fixture $column $target
                lassign [waveform $column $sense $target] times values
                dict set waveform axis $times
                dict set waveform $column $values
            }
            lappend waveforms $waveform
        }
    }
    dict set model waveforms $waveforms
    return $model
}

# the largest distance of the solved coefficients from the chosen ones, over both edges
proc ::edgetest::distance {solved} {
    variable rows
    set worst 0.0
    foreach sense {rise fall} {
        set times [dict get $solved $sense time]
        if {[llength $times] != [llength $rows]} {
            return "the $sense table has [llength $times] rows, not [llength $rows]"
        }
        foreach time $times ps $rows ku [dict get $solved $sense ku] kd [dict get $solved $sense kd] {
            if {abs($time - $ps * 1e-12) > 1e-18} {
                return "the $sense table has a row at $time s, not $ps ps"
            }
            lassign [chosen $sense $ps] want_ku want_kd
            set worst [expr {max($worst, abs($ku - $want_ku), abs($kd - $want_kd))}]
        }
    }
    return $worst
}

# a message when a number is not within the tolerance of its expected value
proc ::edgetest::check {label got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        return [list "$label: $got, expected $want"]
    }
    return {}
}

# the Ku and Kd points of one source line of a subcircuit
proc ::edgetest::source_points {text element} {
    set joined [string map {"\n+" ""} $text]
    foreach line [split $joined \n] {
        if {[regexp "^$element \\S+ \\S+ pwl\\((.*)\\)\$" $line -> body]} {
            return [regexp -all -inline {[^\s,]+} $body]
        }
    }
    return {}
}

test edges-coefficients-exact {both methods recover the chosen Ku and Kd within 1e-9 in every column} -body {
    set model [edgetest::model]
    set reversed [dict replace $model waveforms [lreverse [dict get $model waveforms]]]
    set problems {}
    foreach column {typ min max} {
        foreach method {least_squares two_fixture} {
            foreach {order data} [list file $model reversed $reversed] {
                set worst [edgetest::distance [wobbl::playback::coefficients $data $column $method]]
                puts [format "  %s %s, waveforms in %s order: largest error %s" $column $method $order $worst]
                if {![string is double -strict $worst] || $worst > $edgetest::tolerance} {
                    lappend problems "$column $method $order: $worst"
                }
            }
        }
    }
    set problems
} -result {}

test edges-coefficients-inconsistent {a Vcc/2 fixture declared 0.1 V high moves least squares by the predicted amount and leaves two_fixture exact} -body {
    set model [edgetest::model]
    set shift 0.1
    set waveforms [dict get $model waveforms]

    # declare both Vcc/2 fixtures 0.1 V high
    foreach index {2 5} {
        set waveform [lindex $waveforms $index]
        foreach column {typ min max} {
            dict set waveform v_fixture $column [expr {[dict get $waveform v_fixture $column] + $shift}]
        }
        lset waveforms $index $waveform
    }
    dict set model waveforms $waveforms
    set problems {}
    foreach column {typ min max} {
        set vcc [dict get $edgetest::vccs $column]
        set pair [wobbl::playback::coefficients $model $column two_fixture]
        set fitted [wobbl::playback::coefficients $model $column least_squares]
        set exact [edgetest::distance $pair]
        if {![string is double -strict $exact] || $exact > $edgetest::tolerance} {
            lappend problems "$column two_fixture: $exact"
        }

        # The least-squares step is (A'A)^-1 A' e, with e = 0.1 V / 50 ohm on the
        # Vcc/2 row only; its share of e taken up by that row lies in 0 to 1.
        set shares {}
        set largest 0.0
        foreach sense {rise fall} {
            set pads [lmap target [edgetest::targets $column] {lindex [edgetest::waveform $column $sense $target] 1}]
            foreach i [lsearch -all $edgetest::rows *] {
                set a [lmap values $pads {edgetest::line pullup $column [expr {$vcc - [lindex $values $i]}]}]
                set c [lmap values $pads {edgetest::line pulldown $column [lindex $values $i]}]
                set saa [expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2 + [lindex $a 2] ** 2}]
                set scc [expr {[lindex $c 0] ** 2 + [lindex $c 1] ** 2 + [lindex $c 2] ** 2}]
                set sac [expr {[lindex $a 0] * [lindex $c 0] + [lindex $a 1] * [lindex $c 1] + [lindex $a 2] * [lindex $c 2]}]
                set error [expr {$shift / $edgetest::resistance}]
                set determinant [expr {$saa * $scc - $sac * $sac}]
                set step_ku [expr {($scc * [lindex $a 2] - $sac * [lindex $c 2]) * $error / $determinant}]
                set step_kd [expr {($saa * [lindex $c 2] - $sac * [lindex $a 2]) * $error / $determinant}]
                set got_ku [expr {[lindex [dict get $fitted $sense ku] $i] - [lindex [dict get $pair $sense ku] $i]}]
                set got_kd [expr {[lindex [dict get $fitted $sense kd] $i] - [lindex [dict get $pair $sense kd] $i]}]
                set ps [lindex $edgetest::rows $i]
                lappend problems {*}[edgetest::check "$column $sense Ku step at $ps ps" $got_ku $step_ku $edgetest::tolerance]
                lappend problems {*}[edgetest::check "$column $sense Kd step at $ps ps" $got_kd $step_kd $edgetest::tolerance]
                set share [expr {([lindex $a 2] * $got_ku + [lindex $c 2] * $got_kd) / $error}]
                if {$share <= 0 || $share >= 1} {
                    lappend problems "$column $sense at $ps ps: the Vcc/2 row takes up [format %.4f $share] of its error"
                }
                lappend shares $share
                set largest [expr {max($largest, abs($got_ku), abs($got_kd))}]
            }
        }
        puts [format "  %s: least squares moves Ku or Kd by up to %.4f; the Vcc/2 row takes up %.3f to %.3f of its error" \
            $column $largest [tcl::mathfunc::min {*}$shares] [tcl::mathfunc::max {*}$shares]]
    }
    set problems
} -result {}

test edges-coefficients-offgrid {waveforms on different rows are read between rows and in their last interval} -body {
    set problems {}
    foreach column {typ min max} {
        set vcc [dict get $edgetest::vccs $column]
        set ccomp [dict get $edgetest::ccomps $column]
        set k [expr {$vcc / 3.3}]
        set model [edgetest::model]
        set low [dict create r_fixture 50.0 v_fixture {typ 0.0 min 0.0 max 0.0} axis {0 100e-12 300e-12 500e-12}]
        set high [dict create r_fixture 50.0 v_fixture $edgetest::vccs axis {0 200e-12 400e-12 500e-12}]
        foreach name {typ min max} {
            set scale [expr {[dict get $edgetest::vccs $name] / 3.3}]
            dict set low $name [lmap volts {0.05 0.6 1.7 2.0} {expr {$volts * $scale}}]
            dict set high $name [lmap volts {0.4 1.6 2.9 3.1} {expr {$volts * $scale}}]
        }
        set waveforms {}
        foreach sense {rise fall} {
            lappend waveforms [dict replace $low sense $sense] [dict replace $high sense $sense]
        }
        dict set model waveforms $waveforms
        set solved [wobbl::playback::coefficients $model $column]
        if {[dict get $solved rise time] ne [dict get $solved fall time]
                || [lmap time [dict get $solved rise time] {expr {round($time * 1e12)}}] ne {0 100 200 300 400 500}} {
            lappend problems "$column: rows at [dict get $solved rise time]"
            continue
        }

        # {pad voltage, slope} of each fixture, read off the rows above
        set ps 1e-12
        set reads [dict create \
            300 [list [list 1.7 [expr {(1.1 / 200 + 0.3 / 200) / 2 / $ps}]] [list 2.25 [expr {1.3 / 200 / $ps}]]] \
            400 [list [list 1.85 [expr {0.3 / 200 / $ps}]] [list 2.9 [expr {(1.3 / 200 + 0.2 / 100) / 2 / $ps}]]] \
            500 [list [list 2.0 [expr {0.3 / 200 / $ps}]] [list 3.1 [expr {0.2 / 100 / $ps}]]]]
        dict for {time pair} $reads {
            set rows {}
            foreach read $pair target [list 0.0 $vcc] {
                lassign $read pad slope
                set pad [expr {$pad * $k}]
                set slope [expr {$slope * $k}]
                set a [edgetest::line pullup $column [expr {$vcc - $pad}]]
                set c [edgetest::line pulldown $column $pad]
                set b [expr {($target - $pad) / 50.0 - [edgetest::line gnd_clamp $column $pad] \
                    - [edgetest::line power_clamp $column [expr {$vcc - $pad}]] - $ccomp * $slope}]
                lappend rows [list $a $c $b]
            }
            lassign $rows first second
            lassign $first a1 c1 b1
            lassign $second a2 c2 b2
            set determinant [expr {$a1 * $c2 - $a2 * $c1}]
            set want_ku [expr {($b1 * $c2 - $b2 * $c1) / $determinant}]
            set want_kd [expr {($a1 * $b2 - $a2 * $b1) / $determinant}]
            set index [expr {$time / 100}]
            foreach sense {rise fall} {
                lappend problems {*}[edgetest::check "$column $sense Ku at $time ps" \
                    [lindex [dict get $solved $sense ku] $index] $want_ku $edgetest::tolerance]
                lappend problems {*}[edgetest::check "$column $sense Kd at $time ps" \
                    [lindex [dict get $solved $sense kd] $index] $want_kd $edgetest::tolerance]
            }
            puts [format "  %s at %d ps: Ku %.6f, Kd %.6f" $column $time $want_ku $want_kd]
        }
    }
    set problems
} -result {}

test edges-coefficients-refuses {a short or missing fixture, NA, a non-number, a singular time, a bad method or column fails} -body {
    set model [edgetest::model]
    set waveforms [dict get $model waveforms]
    set one_rise [dict replace $model waveforms [lrange $waveforms 2 end]]
    set no_high_fall [dict replace $model waveforms [lreplace $waveforms 4 4]]
    set gap $model
    dict set gap waveforms [lreplace $waveforms 2 2 [dict replace [lindex $waveforms 2] min \
        [lreplace [dict get [lindex $waveforms 2] min] 7 7 NA]]]
    set garbled $model
    dict set garbled waveforms [lreplace $waveforms 3 3 [dict replace [lindex $waveforms 3] max \
        [lreplace [dict get [lindex $waveforms 3] max] 12 12 0.4x]]]

    # a second fixture to 0 V that meets the first only at 100 ps
    set first [lindex $waveforms 0]
    set moved [dict get $first typ]
    set moved [lmap volts $moved i [lsearch -all $moved *] {expr {$i == 5 ? $volts : $volts + 0.1}}]
    set singular [dict replace $model waveforms [list $first [dict replace $first typ $moved] {*}[lrange $waveforms 3 end]]]

    list [testing::error_of {wobbl::playback::coefficients $model weak}] \
        [testing::error_of {wobbl::playback::coefficients $model typ newton}] \
        [testing::error_of {wobbl::playback::coefficients $one_rise typ}] \
        [testing::error_of {wobbl::playback::coefficients [dict remove $model waveforms] typ}] \
        [testing::error_of {wobbl::playback::coefficients $no_high_fall min two_fixture}] \
        [testing::error_of {wobbl::playback::coefficients $gap min}] \
        [testing::error_of {wobbl::playback::coefficients $garbled max}] \
        [testing::error_of {wobbl::playback::coefficients $singular typ}] \
        [testing::error_of {wobbl::playback::coefficients [dict remove $model ccomp] typ}]
} -result {{wobbl: the playback column is typ, min or max, not weak} {wobbl: the coefficient method is least_squares or two_fixture, not newton} {wobbl: the least-squares solve needs two or more rise waveforms; model synthetic has 1} {wobbl: the least-squares solve needs two or more rise waveforms; model synthetic has 0} {wobbl: the two-fixture solve needs one fall waveform to Vcc (3.000 V) in the min column; model synthetic has 0} {wobbl: the rise waveform of model synthetic into 50 ohm to 1.500 V holds NA in its min column} {wobbl: the fall waveform of model synthetic into 50 ohm to 0.000 V holds 0.4x in its max column} {wobbl: the rise coefficients of model synthetic at typ are singular at 0.1000 ns: the pullup and pulldown currents of the fixtures are proportional} {wobbl: model synthetic has no ccomp in its typ column}}

# the rise and fall edges 1 ps inside and 1 ps outside the 1.4 ns table
test edges-placement {edges must be in order, alternate and start after the previous table; the PWL times increase} -body {
    set model [edgetest::model]
    set length 1.4e-9
    set start 0.2e-9
    set found {}
    lappend found [testing::error_of {wobbl::playback::edge_subckt $model typ close \
        [list [list $start rise] [list [expr {$start + $length - 1e-12}] fall]]}]
    lappend found [testing::error_of {wobbl::playback::edge_subckt $model typ close \
        [list [list $start fall] [list [expr {$start + $length}] rise]]}]
    lappend found [testing::error_of {wobbl::playback::edge_subckt $model typ twice {{0.2e-9 rise} {5e-9 rise}}}]
    lappend found [testing::error_of {wobbl::playback::edge_subckt $model typ unsorted {{5e-9 fall} {0.2e-9 rise}}}]
    lappend found [testing::error_of {wobbl::playback::edge_subckt $model typ none {}}]
    lappend found [testing::error_of {wobbl::playback::edge_subckt $model typ up {{0.2e-9 up}}}]
    lappend found [testing::error_of {wobbl::playback::edge_subckt $model typ early {{-1e-9 rise}}}]

    # just far enough, then a third edge
    set second [expr {$start + $length + 1e-12}]
    set third [expr {$second + $length + 1e-12}]
    set text [wobbl::playback::edge_subckt $model max apart [list [list $start rise] [list $second fall] [list $third rise]]]
    set coefficients [wobbl::playback::coefficients $model max]
    set problems {}
    foreach coefficient {ku kd} {
        set points [edgetest::source_points $text v$coefficient]
        set times [lmap {time value} $points {set time}]
        set values [lmap {time value} $points {set value}]
        foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
            if {$later <= $earlier} {
                lappend problems "$coefficient: $later s follows $earlier s"
            }
        }

        # every row of each table at its edge, with one hold point before each later edge
        set want_times {}
        set want_values {}
        foreach edge [list $start $second $third] sense {rise fall rise} {
            if {[llength $want_times]} {
                lappend want_times [expr {$edge - 0.5e-12}]
                lappend want_values [lindex $want_values end]
            }
            foreach time [dict get $coefficients $sense time] value [dict get $coefficients $sense $coefficient] {
                lappend want_times [expr {$edge + $time}]
                lappend want_values $value
            }
        }
        if {[llength $times] != [llength $want_times]} {
            lappend problems "$coefficient: [llength $times] points, expected [llength $want_times]"
            continue
        }
        foreach time $times value $values want_time $want_times want_value $want_values {
            lappend problems {*}[edgetest::check "$coefficient time" $time $want_time 1e-21]
            lappend problems {*}[edgetest::check "$coefficient at $time s" $value $want_value 1e-8]
        }
    }
    puts "  [llength [edgetest::source_points $text vku]] numbers in the Ku source of three edges"
    lappend found [lrange $problems 0 9]
} -result {{wobbl: the fall edge at 1.599 ns starts before the rise edge at 0.200 ns has ended its 1.400 ns coefficient table} {wobbl: the rise edge at 1.600 ns starts before the fall edge at 0.200 ns has ended its 1.400 ns coefficient table} {wobbl: the edges at 0.200 ns and 5.000 ns are both rise; edges must alternate} {wobbl: the edges are not in time order: 0.200 ns follows 5.000 ns} {wobbl: the edge playback needs one or more edges} {wobbl: an edge is a time in seconds, 0 or later, and rise or fall, not '0.2e-9 up'} {wobbl: an edge is a time in seconds, 0 or later, and rise or fall, not '-1e-9 rise'} {}}

test edges-subckt-nodes {the edge playback keeps every element off node 0, with Ku and Kd on pdref scaling the drivers} -body {
    set model [edgetest::model]
    set problems {}
    foreach column {typ min max} {
        set text [wobbl::playback::edge_subckt $model $column edge_$column {{0.2e-9 rise} {2e-9 fall}}]
        set elements {}
        foreach line [split $text \n] {
            if {[string length $line] >= 80} {
                lappend problems "$column: a line of [string length $line] characters"
            }
            set words [regexp -all -inline {[^\s(),]+} $line]
            if {[string index $line 0] in {. +}} {
                continue
            }
            foreach node [lrange $words 1 2] {
                if {$node in {0 gnd GND}} {
                    lappend problems "$column: [lindex $words 0] is tied to node 0"
                }
            }
            lappend elements [lrange $words 0 2]
        }
        set want {{vku ku pdref} {vkd kd pdref} {bpd pad pdref} {bpu pad puref} {bgc pad gcref} {bpc pad pcref}
            {ccpd pad pdref} {ccpu pad puref}}
        if {$elements ne [lrange $want 0 end]} {
            lappend problems "$column: elements $elements"
        }
        foreach {element gain} {bpd kd bpu ku} {
            if {![regexp "\n$element \[^\n\]* = v\\($gain,pdref\\) \\* pwl\\(" $text]} {
                lappend problems "$column: $element is not scaled by v($gain,pdref)"
            }
        }
        if {[lindex [split $text \n] 0] ne ".subckt edge_$column pad puref pdref gcref pcref"} {
            lappend problems "$column: [lindex [split $text \n] 0]"
        }
    }
    set problems
} -result {}

# the pad voltage of a transient dump at a time
proc ::edgetest::dump_at {result time} {
    set rows [dict get $result dumps edge.dat rows]
    return [wobbl::iv::interp [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] $time]
}

# the playback of one column into a fixture, with one edge or several
proc ::edgetest::job {model column label edges resistance target stop {method least_squares}} {
    set name wobbl_edge_$column
    return [dict create label $label kind tran dumps edge.dat deck [wobbl::deck::fill playback_edge {} \
        [dict create TITLE $label SUBCKT [wobbl::playback::edge_subckt $model $column $name $edges $method] \
            IOVDD [dict get $model voltage_range $column] \
            LOAD "rfixture pad fixture $resistance\nvfixture fixture 0 $target" \
            INSTANCE "xpb pad iovdd iovss iovss iovdd $name" OPTIONS [wobbl::deck::options] \
            STEP 10e-12 STOP $stop VECTORS v(pad)]]]
}

# The written waveform is compared off its rows: 130 ps and 370 ps into the
# edge, and 1230 ps, in the last interval of the table. The tolerance is 2 mV.
# The test also runs each column with Ku doubled, and reads the written
# waveforms at half the time and of the other edge; each of the three must miss
# by more than 100 mV at one of these times, so the tolerance catches them.
test edges-ngspice-offgrid {the edge playback in ngspice follows the synthetic Vcc/2 fixture waveform off its rows, per column} -body {
    set model [edgetest::model]
    set edges {{0.2e-9 rise} {1.9e-9 fall}}
    set times {130e-12 370e-12 1230e-12}
    set jobs {}
    foreach column {typ min max} {
        set target [lindex [edgetest::targets $column] 2]
        set job [edgetest::job $model $column "edge playback synthetic $column" $edges 50.0 $target 3.6e-9]
        lappend jobs $job
        dict set job label "edge playback synthetic $column with Ku doubled"
        dict set job deck [string map {"v(ku,pdref) *" "2 * v(ku,pdref) *"} [dict get $job deck]]
        lappend jobs $job
    }
    set results [wobbl::runner::run $jobs [testing::temp_dir edges_offgrid]]
    set problems {}
    foreach column {typ min max} {result doubled} $results {
        set target [lindex [edgetest::targets $column] 2]
        set written [dict create]
        foreach sense {rise fall} {
            dict set written $sense [edgetest::waveform $column $sense $target]
        }
        set worst 0.0
        set misses {doubled 0.0 halved 0.0 swapped 0.0}
        foreach edge $edges {
            lassign $edge start sense
            lassign [dict get $written $sense] axis values
            lassign [dict get $written [expr {$sense eq "rise" ? "fall" : "rise"}]] other_axis other_values
            foreach time $times {
                set want [wobbl::iv::interp $axis $values $time]
                set got [edgetest::dump_at $result [expr {$start + $time}]]
                lappend problems {*}[edgetest::check "$column $sense at [expr {round($time * 1e12)}] ps" $got $want 2e-3]
                set worst [expr {max($worst, abs($got - $want))}]
                foreach {wrong volts} [list doubled [edgetest::dump_at $doubled [expr {$start + $time}]] \
                        halved [wobbl::iv::interp $axis $values [expr {$time / 2}]] \
                        swapped [wobbl::iv::interp $other_axis $other_values $time]] {
                    dict set misses $wrong [expr {max([dict get $misses $wrong], abs($volts - $want))}]
                }
            }
        }
        puts [format "  %s: worst %.3f mV off the written waveform; Ku doubled misses by %.0f mV, halved time by %.0f mV,\
            a swapped edge by %.0f mV" $column [expr {$worst * 1e3}] {*}[lmap {wrong volts} $misses {expr {$volts * 1e3}}]]
        dict for {wrong volts} $misses {
            if {$volts < 0.1} {
                lappend problems "$column: the test times tell the $wrong edge apart by only $volts V"
            }
        }
    }
    set problems
} -result {}

# the first crossings of the 20%, 50% and 80% levels between a waveform's first and last values
proc ::edgetest::levels {times values first last} {
    set swing [expr {$last - $first}]
    return [lmap share {0.2 0.5 0.8} {wobbl::vt::crossing $times $values [expr {$first + $share * $swing}]}]
}

# the specification's edge limit: 5% of the written figure or 2 ps, whichever is larger
proc ::edgetest::edge_limit {written} {
    return [expr {max(0.05 * abs($written), 2e-12)}]
}

# Ku and Kd at the start and end of a table, and their least and greatest values
proc ::edgetest::ranges {table} {
    set parts {}
    foreach coefficient {ku kd} {
        set values [dict get $table $coefficient]
        lappend parts [format "%s %.3f to %.3f (least %.3f, greatest %.3f)" [string totitle $coefficient] \
            [lindex $values 0] [lindex $values end] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return [join $parts {, }]
}

# Play back every written waveform of the built files, or those of the 0 V and
# Vcc fixtures only, with one edge at 0.2 ns; list each one that misses the limit.
proc ::edgetest::reproduce {method fixtures} {
    set start 0.2e-9
    set problems {}
    set jobs {}
    set cases {}
    foreach cell {sg13g2_IOPadInOut30mA sg13g2_IOPadTriOut16mA} {
        set models [wobbl::ibis::parse [wobbl::build vt [string tolower $cell].ibs]]
        if {[dict size $models] == 0} {
            lappend problems "$cell: no \[Model\]"
        }
        dict for {name model} $models {
            if {![dict exists $model waveforms] || [llength [dict get $model waveforms]] == 0} {
                lappend problems "$cell: model $name has no waveforms"
                continue
            }
            foreach column {typ min max} {
                set vcc [dict get $model voltage_range $column]
                foreach waveform [dict get $model waveforms] {
                    set sense [dict get $waveform sense]
                    set resistance [dict get $waveform r_fixture]
                    set target [dict get $waveform v_fixture $column]
                    if {$fixtures eq "rails" && abs($target) > 1e-3 && abs($target - $vcc) > 1e-3} {
                        continue
                    }
                    set label [format "%s %s %s into %g ohm to %.3f V" $name $column $sense $resistance $target]
                    set stop [expr {$start + [lindex [dict get $waveform axis] end]}]
                    lappend jobs [job $model $column "edge playback $method $label" [list [list $start $sense]] \
                        $resistance $target $stop $method]
                    lappend cases [list $label [dict get $waveform axis] [dict get $waveform $column]]
                }
            }
        }
    }
    if {[llength $jobs] == 0} {
        return $problems
    }

    set results [wobbl::runner::run $jobs [testing::temp_dir edges_$method]]
    foreach case $cases result $results {
        lassign $case label axis values
        set first [lindex $values 0]
        set last [lindex $values end]
        set swing [expr {$last - $first}]
        set times {}
        set played {}
        foreach row [dict get $result dumps edge.dat rows] {
            if {[lindex $row 0] >= $start - 1e-15} {
                lappend times [expr {[lindex $row 0] - $start}]
                lappend played [lindex $row 1]
            }
        }
        lassign [levels $axis $values $first $last] t20 t50 t80
        lassign [levels $times $played $first $last] p20 p50 p80
        set worst 0.0
        foreach time $times volts $played {
            set worst [expr {max($worst, abs($volts - [wobbl::iv::interp $axis $values $time]))}]
        }
        set delay [expr {$p50 - $t50}]
        set transition [expr {($p80 - $p20) - ($t80 - $t20)}]
        puts [format "  %s: t50 %.1f ps off by %+.2f ps (%.2f%%), 20%%-80%% %.1f ps off by %+.2f ps (%.2f%%),\
            worst %.2f%% of the %.3f V swing" $label [expr {$t50 * 1e12}] [expr {$delay * 1e12}] \
            [expr {100 * abs($delay) / $t50}] [expr {($t80 - $t20) * 1e12}] [expr {$transition * 1e12}] \
            [expr {100 * abs($transition) / ($t80 - $t20)}] [expr {100 * $worst / abs($swing)}] $swing]
        if {abs($delay) > [edge_limit $t50]} {
            lappend problems [format "%s: t50 off by %.2f ps" $label [expr {$delay * 1e12}]]
        }
        if {abs($transition) > [edge_limit [expr {$t80 - $t20}]]} {
            lappend problems [format "%s: 20%%-80%% time off by %.2f ps" $label [expr {$transition * 1e12}]]
        }
    }
    return $problems
}

test edges-fixture-reproduce {the edge playback of each built file follows every written waveform within 5% or 2 ps in t50 and 20% to 80% time} -body {
    testing::flow_outputs
    foreach cell {sg13g2_IOPadInOut30mA sg13g2_IOPadTriOut16mA} {
        dict for {name model} [wobbl::ibis::parse [wobbl::build vt [string tolower $cell].ibs]] {
            foreach column {typ min max} {
                foreach method {least_squares two_fixture} {
                    set coefficients [wobbl::playback::coefficients $model $column $method]
                    foreach sense {rise fall} {
                        puts "  $name $column $method $sense: [edgetest::ranges [dict get $coefficients $sense]]"
                    }
                }
            }
        }
    }
    edgetest::reproduce least_squares all
} -result {}

test edges-fixture-rails {the two-fixture playback of each built file follows its own 0 V and Vcc waveforms within 5% or 2 ps} -body {
    testing::flow_outputs
    edgetest::reproduce two_fixture rails
} -result {}
