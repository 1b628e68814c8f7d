# Playback of IBIS models

namespace eval ::wobbl::playback {
    variable tables {
        pulldown    {bpd pad pdref kd}
        pullup      {bpu puref pad ku}
        gnd_clamp   {bgc pad gcref ""}
        power_clamp {bpc pcref pad ""}
    }
}

proc ::wobbl::playback::pwl_points {axis values} {
    set words {}
    foreach x $axis y $values {
        if {![::wobbl::is_number $y]} {
            ::wobbl::fail "a table of the IBIS file holds $y where the playback needs a number"
        }
        lappend words [format %.6g $x] [format %.9g $y]
    }
    return $words
}

# wrap a long argument list over continuation lines
proc ::wobbl::playback::wrap {head words tail} {
    set lines {}
    set line $head
    foreach word $words {
        if {[string length $line] + [string length $word] > 76} {
            lappend lines $line
            set line "+"
        }
        append line " $word,"
    }
    set line [string trimright $line ,]
    append line $tail
    lappend lines $line
    return [join $lines \n]
}

proc ::wobbl::playback::check_column {column} {
    if {$column ni {typ min max}} {
        ::wobbl::fail "the playback column is typ, min or max, not $column"
    }
}

# an Input model, which has no driver
proc ::wobbl::playback::is_input {model} {
    return [expr {[dict exists $model type] && [string equal -nocase [dict get $model type] Input]}]
}

# the table sources and C_comp of one column; gains names the factor of each driver
proc ::wobbl::playback::driver_lines {model column gains} {
    variable tables
    check_column $column
    set input [is_input $model]
    set lines {}
    foreach {table spec} $tables {
        if {$input && $table in {pulldown pullup}} {
            if {[dict exists $model tables $table]} {
                ::wobbl::fail "model [dict get $model name] is an Input model and holds a $table table"
            }
            continue
        }
        if {![dict exists $model tables $table]} {
            ::wobbl::fail "model [dict get $model name] has no $table table"
        }
        lassign $spec element plus minus gain
        set data [dict get $model tables $table]
        set points [pwl_points [dict get $data axis] [dict get $data $column]]
        set factor [expr {$gain eq "" ? "" : "[dict get $gains $gain] * "}]
        if {$table in {pulldown gnd_clamp}} {
            set head "$element pad $minus i = ${factor}pwl(v(pad,$minus),"
        } else {
            set head "$element pad $plus i = ${factor}pwl(v($plus,pad),"
        }
        lappend lines [wrap $head $points ")"]
    }
    if {![dict exists $model ccomp $column]} {
        ::wobbl::fail "model [dict get $model name] has no C_comp in its $column column"
    }
    set half [format %.6g [expr {[dict get $model ccomp $column] / 2}]]

    # C_comp returns to the die rails, half to each reference, never to node 0;
    # an Input model has no driver references and uses its clamp references
    if {$input} {
        lappend lines "ccgc pad gcref $half" "ccpc pad pcref $half"
    } else {
        lappend lines "ccpd pad pdref $half" "ccpu pad puref $half"
    }
    return $lines
}

# the behavioural subcircuit of one [Model] and one column; ku and kd hold the driver
proc ::wobbl::playback::subckt {model column name} {
    set lines [list ".subckt $name pad puref pdref gcref pcref ku=0 kd=0"]
    lappend lines {*}[driver_lines $model $column {ku {{ku}} kd {{kd}}}] ".ends $name"
    return [join $lines \n]
}

# the waveforms of one edge that a method solves from, checked
proc ::wobbl::playback::fixtures {model column sense method} {
    set name [dict get $model name]
    set vcc [dict get $model voltage_range $column]
    set found {}
    set waveforms [expr {[dict exists $model waveforms] ? [dict get $model waveforms] : {}}]
    foreach waveform $waveforms {
        if {![dict exists $waveform sense] || [dict get $waveform sense] ni {rise fall}} {
            ::wobbl::fail "a waveform of model $name is neither rise nor fall"
        }
        if {[dict get $waveform sense] ne $sense} {
            continue
        }
        foreach key {r_fixture v_fixture axis} {
            if {![dict exists $waveform $key]} {
                ::wobbl::fail "a $sense waveform of model $name has no $key"
            }
        }
        if {![dict exists $waveform $column]} {
            ::wobbl::fail "a $sense waveform of model $name has no $column column"
        }
        if {![dict exists $waveform v_fixture $column]} {
            ::wobbl::fail "a $sense waveform of model $name has no V_fixture in its $column column"
        }
        set resistance [dict get $waveform r_fixture]
        set target [dict get $waveform v_fixture $column]
        if {![::wobbl::is_number $resistance] || $resistance <= 0} {
            ::wobbl::fail "a $sense waveform of model $name has R_fixture $resistance"
        }
        if {![::wobbl::is_number $target]} {
            ::wobbl::fail "a $sense waveform of model $name has V_fixture $target in its $column column"
        }
        set label [format "the %s waveform of model %s into %g ohm to %.3f V" $sense $name $resistance $target]
        set axis [dict get $waveform axis]
        set values [dict get $waveform $column]
        if {[llength $axis] < 2 || [llength $values] != [llength $axis]} {
            ::wobbl::fail "$label needs two or more rows and one $column value per row"
        }
        set previous ""
        foreach time $axis value $values {
            if {![::wobbl::is_number $time] || ($previous ne "" && $time <= $previous)} {
                ::wobbl::fail "$label has a time column that does not increase at $time"
            }
            if {![::wobbl::is_number $value]} {
                ::wobbl::fail "$label holds $value in its $column column"
            }
            set previous $time
        }
        lappend found [dict create r $resistance target $target axis $axis values $values]
    }

    # pick the fixtures to 0 V and to Vcc
    if {$method eq "two_fixture"} {
        set picked {}
        foreach {rail volts} [list "0 V" 0.0 [format "Vcc (%.3f V)" $vcc] $vcc] {
            set matches {}
            foreach fixture $found {
                if {abs([dict get $fixture target] - $volts) <= 1e-3} {
                    lappend matches $fixture
                }
            }
            if {[llength $matches] != 1} {
                ::wobbl::fail "the two-fixture solve needs one $sense waveform to $rail in the $column column;\
                    model $name has [llength $matches]"
            }
            lappend picked [lindex $matches 0]
        }
        return $picked
    }
    if {[llength $found] < 2} {
        ::wobbl::fail "the least-squares solve needs two or more $sense waveforms; model $name has [llength $found]"
    }
    return $found
}

# the table current of one column at x
proc ::wobbl::playback::table_at {model table column x} {
    return [::wobbl::iv::interp [dict get $model tables $table axis] [dict get $model tables $table $column] $x]
}

# Ku(t) and Kd(t) of each edge, fitted to the fixture equations of one column
proc ::wobbl::playback::coefficients {model column {method least_squares}} {
    check_column $column
    if {$method ni {least_squares two_fixture}} {
        ::wobbl::fail "the coefficient method is least_squares or two_fixture, not $method"
    }
    set name [dict get $model name]
    foreach key {voltage_range ccomp} {
        if {![dict exists $model $key $column] || ![::wobbl::is_number [dict get $model $key $column]]} {
            ::wobbl::fail "model $name has no $key in its $column column"
        }
    }
    set vcc [dict get $model voltage_range $column]
    set ccomp [dict get $model ccomp $column]
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        if {![dict exists $model tables $table]} {
            ::wobbl::fail "model $name has no $table table"
        }
        pwl_points [dict get $model tables $table axis] [dict get $model tables $table $column]
    }

    set result [dict create]
    foreach sense {rise fall} {
        set used [fixtures $model $column $sense $method]

        # solve on the union of the row times
        set grid {}
        set first [lindex [dict get [lindex $used 0] axis] 0]
        set last [lindex [dict get [lindex $used 0] axis] end]
        foreach fixture $used {
            set axis [dict get $fixture axis]
            if {abs([lindex $axis 0] - $first) > 1e-15 || abs([lindex $axis end] - $last) > 1e-15} {
                ::wobbl::fail [format "the %s waveforms of model %s cover different times (%.4f to %.4f ns and %.4f to %.4f ns)" \
                    $sense $name [expr {$first * 1e9}] [expr {$last * 1e9}] \
                    [expr {[lindex $axis 0] * 1e9}] [expr {[lindex $axis end] * 1e9}]]
            }
            lappend grid {*}$axis
        }
        set grid [lsort -real -unique $grid]

        set ku {}
        set kd {}
        foreach time $grid {
            lassign {0.0 0.0 0.0 0.0 0.0} saa sac scc sab scb
            foreach fixture $used {
                set axis [dict get $fixture axis]
                set values [dict get $fixture values]
                set pad [::wobbl::iv::interp $axis $values $time]

                # take dV/dt over 1 ps each side, one-sided at the table ends
                set before [expr {max($time - 1e-12, $first)}]
                set after [expr {min($time + 1e-12, $last)}]
                set slope [expr {([::wobbl::iv::interp $axis $values $after] - [::wobbl::iv::interp $axis $values $before]) \
                    / ($after - $before)}]

                set a [table_at $model pullup $column [expr {$vcc - $pad}]]
                set c [table_at $model pulldown $column $pad]
                set b [expr {([dict get $fixture target] - $pad) / [dict get $fixture r] \
                    - [table_at $model gnd_clamp $column $pad] \
                    - [table_at $model power_clamp $column [expr {$vcc - $pad}]] - $ccomp * $slope}]
                set saa [expr {$saa + $a * $a}]
                set sac [expr {$sac + $a * $c}]
                set scc [expr {$scc + $c * $c}]
                set sab [expr {$sab + $a * $b}]
                set scb [expr {$scb + $c * $b}]
            }

            # Refuse a system whose two columns are parallel within 1e-5 rad; its
            # solution would keep fewer than six good digits.
            set determinant [expr {$saa * $scc - $sac * $sac}]
            if {$determinant <= 1e-10 * $saa * $scc} {
                ::wobbl::fail [format "the %s coefficients of model %s at %s are singular at %.4f ns:\
                    the pullup and pulldown currents of the fixtures are proportional" \
                    $sense $name $column [expr {$time * 1e9}]]
            }
            lappend ku [expr {($sab * $scc - $sac * $scb) / $determinant}]
            lappend kd [expr {($saa * $scb - $sac * $sab) / $determinant}]
        }
        dict set result $sense [dict create time $grid ku $ku kd $kd]
    }
    return $result
}

# the points of the Ku and Kd sources for edges at the given times
proc ::wobbl::playback::edge_points {coefficients edges} {
    set points [dict create ku {} kd {}]
    set previous ""
    foreach edge $edges {
        lassign $edge start sense
        set table [dict get $coefficients $sense]
        set times [dict get $table time]
        if {$previous ne ""} {
            lassign $previous earlier earlier_sense
            set length [lindex [dict get $coefficients $earlier_sense time] end]
            set ended [expr {$earlier + $length}]
            if {$start <= $ended} {
                ::wobbl::fail [format "the %s edge at %.3f ns starts before the %s edge at %.3f ns has ended\
                    its %.3f ns coefficient table" $sense [expr {$start * 1e9}] $earlier_sense \
                    [expr {$earlier * 1e9}] [expr {$length * 1e9}]]
            }

            # Step to the next table's first value within the last picosecond
            # before it, so that each coefficient holds its value between edges.
            set opening [expr {$start + [lindex $times 0]}]
            set hold [expr {$opening - min(1e-12, ($opening - $ended) / 2)}]
            foreach coefficient {ku kd} {
                dict lappend points $coefficient $hold [lindex [dict get $points $coefficient] end]
            }
        }
        foreach coefficient {ku kd} {
            foreach time $times value [dict get $table $coefficient] {
                dict lappend points $coefficient [expr {$start + $time}] $value
            }
        }
        set previous $edge
    }
    return $points
}

# the playback of one column with Ku(t) and Kd(t) placed at each {time sense} edge
proc ::wobbl::playback::edge_subckt {model column name edges {method least_squares}} {
    if {[llength $edges] == 0} {
        ::wobbl::fail "the edge playback needs one or more edges"
    }
    set previous ""
    foreach edge $edges {
        if {[llength $edge] != 2 || ![::wobbl::is_number [lindex $edge 0]] || [lindex $edge 0] < 0
                || [lindex $edge 1] ni {rise fall}} {
            ::wobbl::fail "an edge is a time in seconds, 0 or later, and rise or fall, not '$edge'"
        }
        lassign $edge start sense
        if {$previous ne ""} {
            lassign $previous earlier earlier_sense
            if {$start <= $earlier} {
                ::wobbl::fail [format "the edges are not in time order: %.3f ns follows %.3f ns" \
                    [expr {$start * 1e9}] [expr {$earlier * 1e9}]]
            }
            if {$sense eq $earlier_sense} {
                ::wobbl::fail [format "the edges at %.3f ns and %.3f ns are both %s; edges must alternate" \
                    [expr {$earlier * 1e9}] [expr {$start * 1e9}] $sense]
            }
        }
        set previous $edge
    }

    set points [edge_points [coefficients $model $column $method] $edges]
    set lines [list ".subckt $name pad puref pdref gcref pcref"]
    foreach coefficient {ku kd} {
        set words {}
        set last ""
        foreach {time value} [dict get $points $coefficient] {
            set time [format %.12g $time]
            if {$last ne "" && $time <= $last} {
                ::wobbl::fail "the $coefficient source of $name does not advance in time at $time s"
            }
            lappend words $time [format %.9g $value]
            set last $time
        }
        lappend lines [wrap "v$coefficient $coefficient pdref pwl([lindex $words 0]," [lrange $words 1 end] ")"]
    }
    lappend lines {*}[driver_lines $model $column {ku v(ku,pdref) kd v(kd,pdref)}] ".ends $name"
    return [join $lines \n]
}

# write the playback subcircuits of every model of a cell's built file, each column
proc ::wobbl::playback {cell} {
    set path [build ibis [string tolower $cell].ibs]
    set target [build playback [string tolower $cell].sp]
    file delete -force $target
    set models [ibis::parse $path]
    if {[dict size $models] == 0} {
        fail "$path holds no \[Model\]"
    }
    set parts [list "* playback of $path, written by wobbl"]
    dict for {name model} $models {
        foreach column {typ min max} {
            lappend parts [playback::subckt $model $column wobbl_${name}_$column]
        }
    }
    write_text $target "[join $parts \n\n]\n"
    say "playback $cell: $target"
    return $target
}

# off-grid pad voltages (mV, on the 5 mV grid between characterisation points)
# where each of the cell's states is compared with the netlist
proc ::wobbl::playback::test_points {model vcc states} {
    set first -3600
    set last 7200
    set use {
        pulldown {pad {low}}
        pullup {rail {high}}
        gnd_clamp {pad {low high off}}
        power_clamp {rail {low high off}}
    }
    if {[llength $states] == 0 || [llength [lsort -unique $states]] != [llength $states]} {
        ::wobbl::fail "the states to test are low, high or off, each once, not '$states'"
    }
    foreach state $states {
        if {$state ni {low high off}} {
            ::wobbl::fail "the states to test are low, high or off, each once, not '$states'"
        }
    }

    # the tables that the states use, and no table that they leave untested
    set name [dict get $model name]
    set used {}
    dict for {table spec} $use {
        set wanted 0
        foreach state [lindex $spec 1] {
            if {$state in $states} {
                set wanted 1
            }
        }
        set held [dict exists $model tables $table]
        if {$wanted && !$held} {
            ::wobbl::fail "model $name has no $table table, which the [join $states {, }] states need"
        }
        if {$held && !$wanted} {
            ::wobbl::fail "model $name has a $table table, which none of the [join $states {, }] states uses"
        }
        if {$wanted} {
            lappend used $table
        }
    }

    set points [dict create]
    foreach state $states {
        dict set points $state {}
    }
    foreach table $used {
        lassign [dict get $use $table] axis table_states
        set rows [lmap volts [dict get $model tables $table axis] {expr {round($volts * 1000)}}]
        foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
            # the whole interval, or the part of it that this corner's pad range reaches
            if {$axis eq "pad"} {
                set reach [list $first $last]
            } else {
                set reach [list [expr {$vcc - $last}] [expr {$vcc - $first}]]
            }
            set low $left
            set high $right
            set centre [expr {($left + $right) / 2.0}]
            if {$centre < [lindex $reach 0] || $centre > [lindex $reach 1]} {
                set low [expr {max($left, [lindex $reach 0])}]
                set high [expr {min($right, [lindex $reach 1])}]
            }
            if {$high - $low < 10} {
                continue
            }
            # midway, moved off the characterisation grid where it lands on it
            set middle [expr {($low + $high) / 2}]
            set middle [expr {$middle - $middle % 5}]
            if {$middle % 10 == 0} {
                incr middle 5
            }
            if {$middle <= $low || $middle >= $high} {
                continue
            }
            set mv [expr {$axis eq "pad" ? $middle : $vcc - $middle}]
            foreach state $table_states {
                if {$state in $states} {
                    dict lappend points $state $mv
                }
            }
        }
    }

    # both sides of the joins, 5 mV inside each end of the pad range,
    # and the undriven pad at 0 V and Vcc/2
    foreach state $states {
        foreach mv [list -5 5 [expr {$vcc - 5}] [expr {$vcc + 5}] [expr {$first + 5}] [expr {$last - 5}]] {
            dict lappend points $state $mv
        }
    }
    if {"off" in $states} {
        dict lappend points off 0 [expr {$vcc / 2}]
    }
    dict for {state list} $points {
        dict set points $state [lsort -integer -unique $list]
    }
    return $points
}

# the worst error of a state: 100 |I_playback - I_netlist| / max(peak inside the rails, 2 mA);
# the peak is that of the reference (the netlist's pad current), or of the netlist curves
proc ::wobbl::playback::iv_error {points netlist played vcc {reference ""}} {
    if {$reference eq ""} {
        set reference $netlist
    }
    set worst [dict create error -1.0]
    dict for {state list} $points {
        if {![dict exists $netlist $state] || ![dict exists $played $state] || ![dict exists $reference $state]} {
            ::wobbl::fail "no sweep of the $state state to compare"
        }
        set peak 0.0
        dict for {mv amps} [dict get $reference $state] {
            if {$mv >= 0 && $mv <= $vcc} {
                set peak [expr {max($peak, abs($amps))}]
            }
        }
        set divisor [expr {max($peak, 2e-3)}]
        foreach mv $list {
            foreach side {netlist played} {
                if {![dict exists [set $side] $state $mv]} {
                    ::wobbl::fail "the $side sweep of the $state state has no point at $mv mV"
                }
            }
            set truth [dict get $netlist $state $mv]
            set value [dict get $played $state $mv]
            set error [expr {100.0 * abs($value - $truth) / $divisor}]
            if {$error > [dict get $worst error]} {
                set worst [dict create error $error state $state mv $mv netlist $truth playback $value divisor $divisor]
            }
        }
    }
    if {[dict get $worst error] < 0} {
        ::wobbl::fail "no test point to compare"
    }
    return $worst
}

# refuse sweeps whose pad current does not return through IOVDD and IOVSS within 1 uA
proc ::wobbl::playback::check_returns {curves {tolerance 1e-6}} {
    dict for {state sweeps} $curves {
        foreach quantity {pad iovdd iovss} {
            if {![dict exists $sweeps $quantity]} {
                ::wobbl::fail "the $state sweep has no $quantity current"
            }
        }
        dict for {mv amps} [dict get $sweeps pad] {
            if {![dict exists $sweeps iovdd $mv] || ![dict exists $sweeps iovss $mv]} {
                ::wobbl::fail "the $state sweep has no rail current at $mv mV"
            }
            set residual [expr {$amps - [dict get $sweeps iovdd $mv] - [dict get $sweeps iovss $mv]}]
            if {abs($residual) > $tolerance} {
                ::wobbl::fail [format "the %s state at %.3f V returns %.3f uA of pad current through the core rails" \
                    $state [expr {$mv / 1000.0}] [expr {$residual * 1e6}]]
            }
        }
    }
}

# read a bench's DC dump by millivolt: the current into the pad, through each
# I/O rail source, and the receiver output p2c where asked
proc ::wobbl::playback::read_curves {result {receiver 0}} {
    set place [expr {[dict exists $result dir] ? [dict get $result dir] : "a run"}]
    if {![dict exists $result dumps iv.dat names] || ![dict exists $result dumps iv.dat rows]} {
        ::wobbl::fail "no iv.dat dump with names and rows in $place"
    }
    set dump [dict get $result dumps iv.dat]
    set vectors {pad i(vpad) iovdd i(viovdd) iovss i(viovss)}
    if {$receiver} {
        lappend vectors p2c v(p2c)
    }
    set columns [dict create]
    foreach {quantity vector} $vectors {
        set column [lsearch -exact [dict get $dump names] $vector]
        if {$column < 1} {
            ::wobbl::fail "no $vector column in $place"
        }
        dict set columns $quantity $column
    }
    set points [dict create]
    foreach row [dict get $dump rows] {
        if {[llength $row] != [llength [dict get $dump names]]} {
            ::wobbl::fail "the iv.dat dump of $place is garbled: a row has [llength $row] fields"
        }
        foreach field $row {
            if {![::wobbl::is_number $field]} {
                ::wobbl::fail "the iv.dat dump of $place is garbled: it holds the field '$field'"
            }
        }
        set mv [expr {round([lindex $row 0] * 1000)}]
        if {abs([lindex $row 0] * 1000 - $mv) > 0.01 || $mv % 5} {
            ::wobbl::fail "sweep point [lindex $row 0] V is off the 5 mV grid in $place"
        }
        dict set points pad $mv [expr {-[lindex $row [dict get $columns pad]]}]
        foreach quantity [lrange [dict keys $columns] 1 end] {
            dict set points $quantity $mv [lindex $row [dict get $columns $quantity]]
        }
    }
    if {[dict size $points] == 0} {
        ::wobbl::fail "the iv.dat dump of $place holds no rows"
    }
    return $points
}

# the suffix of each model's figures: none for a file with one model, else
# the part of the model's name after its last _
proc ::wobbl::playback::suffixes {models} {
    set found [dict create]
    if {[dict size $models] == 1} {
        dict set found [lindex [dict keys $models] 0] ""
        return $found
    }
    dict for {name model} $models {
        set last [string last _ $name]
        if {$last < 0 || $last == [string length $name] - 1} {
            ::wobbl::fail "model $name of a file with [dict size $models] models has no part after a _\
                to name its figures by"
        }
        set suffix _[string range $name [expr {$last + 1}] end]
        dict for {other taken} $found {
            if {$taken eq $suffix} {
                ::wobbl::fail "models $other and $name would both print their figures as *$suffix"
            }
        }
        dict set found $name $suffix
    }
    return $found
}

# a combined model, which keeps the clamp current in its pull tables
proc ::wobbl::playback::is_combined {name} {
    return [string match *_combined $name]
}

# the I-V judgement of one model: the worst error of each current, the figure
# over the judged currents, and for a combined model the rail gap
proc ::wobbl::playback::judge {name points netlist played vcc} {
    set reference [dict map {state sweeps} $netlist {dict get $sweeps pad}]
    set quantities [dict create]
    foreach quantity {pad iovdd iovss} {
        foreach side {netlist played} {
            dict for {state sweeps} [set $side] {
                if {![dict exists $sweeps $quantity]} {
                    ::wobbl::fail "the $side sweep of the $state state has no $quantity current"
                }
            }
        }
        set netlist_side [dict map {state sweeps} $netlist {dict get $sweeps $quantity}]
        set played_side [dict map {state sweeps} $played {dict get $sweeps $quantity}]
        dict set quantities $quantity [dict merge [iv_error $points $netlist_side $played_side $vcc $reference] \
            [dict create quantity $quantity]]
    }
    set candidates [list [dict get $quantities pad]]
    set gaps {}
    if {[is_combined $name]} {
        # The combined model returns its clamp current through its pull tables,
        # so its rails can match only where the opposite clamp carries nothing:
        # the low state up to Vcc and the high state from 0 V.
        lassign [combined_points $points $vcc] matched rest
        foreach quantity {iovdd iovss} {
            set netlist_side [dict map {state sweeps} $netlist {dict get $sweeps $quantity}]
            set played_side [dict map {state sweeps} $played {dict get $sweeps $quantity}]
            lappend candidates [dict merge [iv_error $matched $netlist_side $played_side $vcc $reference] \
                [dict create quantity $quantity]]
            if {[dict size $rest]} {
                lappend gaps [dict merge [iv_error $rest $netlist_side $played_side $vcc $reference] \
                    [dict create quantity $quantity]]
            }
        }
    } else {
        lappend candidates [dict get $quantities iovdd] [dict get $quantities iovss]
    }
    set result [dict create quantities $quantities]
    foreach key {error rail_gap} records [list $candidates $gaps] {
        set worst ""
        foreach found $records {
            if {$worst eq "" || [dict get $found error] > [dict get $worst error]} {
                set worst $found
            }
        }
        if {$worst ne ""} {
            dict set result $key $worst
        }
    }
    return $result
}

# the test points of a combined model whose rail currents are judged, and the rest
proc ::wobbl::playback::combined_points {points vcc} {
    set matched [dict create]
    set rest [dict create]
    dict for {state list} $points {
        foreach mv $list {
            set inside [expr {$state eq "low" ? $mv <= $vcc : $state eq "high" ? $mv >= 0 : 0}]
            dict lappend [expr {$inside ? "matched" : "rest"}] $state $mv
        }
    }
    return [list $matched $rest]
}

# the notes of one model's judgement: each current's worst, and the rail gap
proc ::wobbl::playback::judge_lines {name column judged} {
    set lines {}
    dict for {quantity found} [dict get $judged quantities] {
        lappend lines [format "note: model %s, %s, %s current: worst %.3f%% in the %s state at %.3f V\
            (playback %.4f mA, netlist %.4f mA, of %.3f mA)" \
            $name $column $quantity [dict get $found error] [dict get $found state] [expr {[dict get $found mv] / 1000.0}] \
            [expr {[dict get $found playback] * 1e3}] [expr {[dict get $found netlist] * 1e3}] \
            [expr {[dict get $found divisor] * 1e3}]]
    }
    if {[dict exists $judged rail_gap]} {
        set gap [dict get $judged rail_gap]
        lappend lines [format "note: model %s, %s, rail gap: where the opposite clamp conducts, the rails are not\
            judged; the worst rail error there is %.3f%% in the %s current, %s state at %.3f V" $name $column [dict get $gap error] \
            [dict get $gap quantity] [dict get $gap state] [expr {[dict get $gap mv] / 1000.0}]]
    }
    return $lines
}

# the pad voltage in mV at which p2c first rises through a level, by linear
# interpolation between the sweep's points
proc ::wobbl::playback::receiver_crossing {levels level} {
    set points [lsort -integer [dict keys $levels]]
    if {[llength $points] < 2} {
        ::wobbl::fail "the netlist sweep has [llength $points] p2c points"
    }
    set first [lindex $points 0]
    if {[dict get $levels $first] >= $level} {
        ::wobbl::fail [format "p2c is already at %.4f V, above %.4f V, at the first pad voltage %.3f V" \
            [dict get $levels $first] $level [expr {$first / 1000.0}]]
    }
    set previous $first
    foreach mv [lrange $points 1 end] {
        set value [dict get $levels $mv]
        if {$value >= $level} {
            set before [dict get $levels $previous]
            return [expr {$previous + ($mv - $previous) * ($level - $before) / double($value - $before)}]
        }
        set previous $mv
    }
    ::wobbl::fail [format "p2c never rises to %.4f V on the netlist sweep" $level]
}

# p2c at the model's Vinl and Vinh on the netlist's sweep, in % of VDD, and
# the gap of each threshold to the netlist's own 10% or 90% crossing
proc ::wobbl::playback::vin_figures {model levels vdd} {
    set name [dict get $model name]
    if {![::wobbl::is_number $vdd] || $vdd <= 0} {
        ::wobbl::fail "VDD must be a positive number of volts, not '$vdd'"
    }
    set found [dict create]
    foreach key {vinl vinh} label {Vinl Vinh} share {0.1 0.9} {
        if {![dict exists $model $key] || ![::wobbl::is_number [dict get $model $key]]} {
            ::wobbl::fail "model $name has no $label"
        }
        set volts [dict get $model $key]
        set mv [expr {round($volts * 1000)}]
        if {abs($volts * 1000 - $mv) > 0.01 || $mv % 5} {
            ::wobbl::fail "the $label of model $name, [format %g $volts] V, is off the 5 mV grid of the bench's sweep"
        }
        if {![dict exists $levels $mv]} {
            ::wobbl::fail "the netlist sweep has no p2c at the $label of model $name, [format %g $volts] V"
        }
        set level [dict get $levels $mv]
        set crossing [receiver_crossing $levels [expr {$share * $vdd}]]

        # a positive gap puts the threshold on the safe side of the receiver
        set gap [expr {$key eq "vinl" ? $crossing - $volts * 1000 : $volts * 1000 - $crossing}]
        dict set found $key [dict create mv $mv p2c $level pct [expr {100.0 * $level / $vdd}] \
            crossing $crossing gap $gap]
    }
    return $found
}
