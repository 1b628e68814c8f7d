# Two-stage subcircuit tests

namespace eval ::subckttest {
    variable vcc 3.3
    variable vdd 1.2
    variable name synthetic_stage
    variable modes {{flat flat} {flat linear} {linear flat} {linear linear}}
    variable ports {c2p pad iovdd iovss vdd vss}
    # instance, the gate voltages it holds, and whether its c2p starts low or high
    variable probes {
        a {ngate 0 pgate vcc} low
        b {ngate vcc pgate 0} low
        c {ngate 0 pgate vcc} high
        d {ngate vcc pgate 0} high
    }
    variable cpu 0.0
}

# a message when a number is not within the tolerance of its expected value
proc ::subckttest::check {label got want tolerance} {
    if {![wobbl::is_number $got] || abs($got - $want) > $tolerance} {
        return [list "$label: $got, expected $want"]
    }
    return {}
}

proc ::subckttest::line {axis values} {
    return [dict create axis $axis value $values]
}

# the first letters of a mode, for node names
proc ::subckttest::key {mode} {
    return [join [lmap word $mode {string index $word 0}] ""]
}

# five gate rows on their own pad axes, corners 0.8, 3, -2 and 5 times the scale
proc ::subckttest::grid_table {gate_extend pad_extend {scale 1}} {
    set rows {
        {{-1 0.5 2 4} {0.8 0.0 2.0 3.0}}
        {{-1 0 1 2.5 4} {1.5 1.0 4.0 5.5 9.0}}
        {{-1 1.5 3.2 4} {-0.5 2.5 6.0 7.5}}
        {{-1 0.8 2.2 3 4} {-1.0 0.5 3.5 6.5 4.0}}
        {{-1 3 4} {-2.0 7.0 5.0}}
    }
    if {$scale != 1} {
        set rows [lmap row $rows {list [lindex $row 0] [lmap value [lindex $row 1] {expr {$value * $scale}}]}]
    }
    return [dict create gate {0.0 0.5 1.2 2.0 3.0} rows $rows gate_extend $gate_extend pad_extend $pad_extend]
}

# label, gate and pad voltage of each point read from the tables
proc ::subckttest::grid_points {} {
    return {
        {off both axes near the first row} 0.25 0.2
        {off both axes in the middle} 1.6 1.9
        {in the last interval of both axes} 2.6 3.6
        {on a row between its pads} 1.2 2.0
        {on a row and one of its pads} 2.0 2.2
        {below the gate axis} -0.4 1.3
        {above the gate axis} 3.5 2.7
        {below the pad axis} 0.9 -1.6
        {above the pad axis} 1.6 4.5
        {past the first gate and the last pad} -0.4 4.5
        {past the last gate and the first pad} 3.5 -1.6
    }
}

# a square-law transistor in A, for the output stage's current tables
proc ::subckttest::square {drive pad} {
    set overdrive [expr {max(0.0, $drive - 0.6)}]
    set pad [expr {max($pad, 0.0)}]
    set current [expr {$pad < $overdrive ? 2 * $overdrive * $pad - $pad * $pad : $overdrive * $overdrive}]
    return [expr {0.02 * $current}]
}

# A whole driver of made-up tables in the shape of stage::read_corner's
# result. Every coefficient table holds a different time axis and no two
# neighbouring values alike, so that a table read at the wrong time, of the
# wrong edge or of the wrong part gives another current.
proc ::subckttest::driver {} {
    variable vcc
    variable vdd
    set tables [dict create vcc $vcc vdd $vdd]

    # add the predriver tables
    set axis {-0.5 0 1.0 2.0 3.3 3.8}
    foreach gate {ngate pgate} \
        pullup {{-0.5e-3 0 2.0e-3 3.2e-3 4.0e-3 4.2e-3} {-0.4e-3 0 1.5e-3 2.6e-3 3.1e-3 3.3e-3}} \
        pulldown {{-0.6e-3 0 2.5e-3 3.6e-3 4.4e-3 4.6e-3} {-0.5e-3 0 2.2e-3 3.0e-3 3.5e-3 3.7e-3}} \
        iovdd {20e-15 25e-15} vss {30e-15 45e-15} {
        dict set tables gates $gate pullup [line $axis $pullup]
        dict set tables gates $gate pulldown [line $axis $pulldown]
        dict set tables gates $gate capacitance [dict create iovdd $iovdd vss $vss]
    }
    dict set tables gates ngate coefficients up [dict create time {0 0.1e-9 0.3e-9 0.6e-9 1.0e-9} \
        pullup {0.02 0.35 0.85 1.05 1.0} pulldown {0.95 0.6 0.15 0.03 0.01}]
    dict set tables gates ngate coefficients down [dict create time {0 0.08e-9 0.25e-9 0.7e-9 1.2e-9} \
        pullup {0.97 0.5 0.12 0.04 0.02} pulldown {0.03 0.4 0.9 1.08 1.0}]
    dict set tables gates pgate coefficients up [dict create time {0 0.12e-9 0.4e-9 0.9e-9} \
        pullup {0.01 0.25 0.8 0.98} pulldown {0.9 0.7 0.2 0.015}]
    dict set tables gates pgate coefficients down [dict create time {0 0.05e-9 0.2e-9 0.5e-9 0.8e-9 1.5e-9} \
        pullup {0.99 0.55 0.18 0.05 0.045 0.03} pulldown {0.04 0.3 0.75 1.02 0.99 0.97}]

    # add the output stage's currents, the PMOS's into the pad below zero
    set drives {0.0 0.9 1.6 2.5 3.6}
    set pad_axes {{-1.0 0.0 4.3} {-1.0 0.0 0.15 0.3 1.0 4.3} {-1.0 0.0 0.5 1.0 2.0 4.3}
        {-1.0 0.0 0.8 1.9 3.0 4.3} {-1.0 0.0 1.5 3.0 4.3}}
    foreach gate {ngate pgate} sign {1.0 -0.8} {
        set rows {}
        foreach drive $drives pads $pad_axes {
            lappend rows [list $pads [lmap pad $pads {
                format %.6g [expr {$drive == 0.0 ? 0.0 : $sign * ([square $drive $pad] + min(0.0, 0.005 * $pad * $drive))}]
            }]]
        }
        dict set tables gates $gate current [dict create gate $drives rows $rows gate_extend flat pad_extend linear]
    }

    # add the charges: gate cg g + cgd (g - p), pad cgd (p - g) + cdb p, read from each rail
    set gates {0.0 1.2 2.4 3.6}
    set pad_axes {{-1.0 1.0 4.3} {-1.0 0.5 2.0 4.3} {-1.0 2.5 4.3} {-1.0 0.0 3.3 4.3}}
    foreach gate {ngate pgate} sign {1 -1} cg {80e-15 120e-15} cgd {20e-15 30e-15} cdb {150e-15 200e-15} {
        set gate_rows {}
        set pad_rows {}
        foreach g $gates pads $pad_axes {
            lappend gate_rows [list $pads [lmap p $pads {format %.6g [expr {$sign * ($cg * $g + $cgd * ($g - $p))}]}]]
            lappend pad_rows [list $pads [lmap p $pads {format %.6g [expr {$sign * ($cgd * ($p - $g) + $cdb * $p)}]}]]
        }
        dict set tables gates $gate gate_charge [dict create gate $gates rows $gate_rows gate_extend linear pad_extend linear]
        dict set tables gates $gate pad_charge [dict create gate $gates rows $pad_rows gate_extend linear pad_extend linear]
    }

    # add the pad with both gates off
    dict set tables off current iovss [line {-1.0 -0.5 0.0 3.3 4.3} {-20e-3 -1e-6 0.0 3.3e-9 4.3e-9}]
    dict set tables off current iovdd [line {-1.0 -0.5 0.0 3.3 4.3} {15e-3 1e-6 0.0 -2.0e-9 -3.0e-9}]
    dict set tables off charge iovss [line {-1.0 0.0 3.3 4.3} {-0.5e-12 0.0 1.0e-12 1.25e-12}]
    dict set tables off charge iovdd [line {-1.0 0.0 3.3 4.3} {0.4e-12 0.0 -0.9e-12 -1.15e-12}]
    return $tables
}

# a whole deck: title, netlist, the analysis in the control block, and one dump
proc ::subckttest::deck {title lines commands vectors} {
    return [join [list "* $title" {*}$lines [wobbl::deck::options] ".control" "set num_threads=1" {*}$commands \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=15" "wrdata out.dat [join $vectors]" ".endc" ".end"] \n]
}

proc ::subckttest::job {label kind deck} {
    return [dict create label $label kind $kind dumps out.dat deck $deck]
}

proc ::subckttest::run {folder jobs} {
    variable cpu
    set results [wobbl::runner::run $jobs [testing::temp_dir subckt_$folder]]
    foreach result $results {
        if {![dict exists $result cpu] || ![wobbl::is_number [dict get $result cpu]]} {
            wobbl::fail "a run in $folder has no CPU time"
        }
        set cpu [expr {$cpu + [dict get $result cpu]}]
    }
    puts [format "  ngspice CPU so far %.2f s" $cpu]
    return $results
}

# one vector of a run's dump
proc ::subckttest::vector {result name} {
    set dump [dict get $result dumps out.dat]
    set column [lsearch -exact [dict get $dump names] $name]
    if {$column < 0} {
        wobbl::fail "the dump of [dict get $result dir] has no $name"
    }
    return [lmap row [dict get $dump rows] {lindex $row $column}]
}

# one B-source per table and point, each reading its own gate and pad source
proc ::subckttest::table_job {label tables} {
    set lines {}
    set vectors {}
    set count 0
    foreach {point gate pad} [grid_points] {
        lappend lines "vg$count g$count 0 $gate" "vp$count p$count 0 $pad"
        incr count
    }
    dict for {key table} $tables {
        for {set index 0} {$index < $count} {incr index} {
            lappend lines [wobbl::subckt::wrap "b${key}_$index n${key}_$index 0 v =" \
                [wobbl::subckt::table $table v(g$index) v(p$index)]]
            lappend vectors v(n${key}_$index)
        }
    }
    lappend lines "vsweep sweep 0 0"
    return [job $label dc [deck $label $lines {"dc vsweep 0 0 1"} $vectors]]
}

# the relative misses of every table and point against grid::evaluate
proc ::subckttest::table_misses {result tables limit} {
    set problems {}
    dict for {key table} $tables {
        set worst 0.0
        set worst_at ""
        set index 0
        foreach {point gate pad} [grid_points] {
            # expect grid::evaluate at the point
            set want [wobbl::grid::evaluate $table $gate $pad]
            set got [lindex [vector $result v(n${key}_$index)] 0]
            lappend problems {*}[check "[dict get $table gate_extend] [dict get $table pad_extend] $point\
                (gate $gate V, pad $pad V)" $got $want [expr {$limit * abs($want)}]]
            if {[wobbl::is_number $got] && abs($got - $want) / abs($want) >= $worst} {
                set worst [expr {abs($got - $want) / abs($want)}]
                set worst_at $point
            }
            incr index
        }
        puts [format "  %s %s: worst relative miss %.3g %s" [dict get $table gate_extend] [dict get $table pad_extend] \
            $worst $worst_at]
    }
    return $problems
}

# the points past an end must tell flat from linear on that axis
proc ::subckttest::table_modes {scale} {
    set problems {}
    foreach {point gate pad} [grid_points] {
        foreach axis {gate pad} past [list [expr {$gate < 0 || $gate > 3}] [expr {$pad < -1 || $pad > 4}]] {
            if {!$past} {
                continue
            }
            set values [lmap mode {flat linear} {
                set extends [dict create gate_extend flat pad_extend flat]
                dict set extends ${axis}_extend $mode
                wobbl::grid::evaluate [grid_table [dict get $extends gate_extend] [dict get $extends pad_extend] $scale] \
                    $gate $pad
            }]
            if {abs([lindex $values 0] - [lindex $values 1]) < 1e-3 * abs([lindex $values 0])} {
                lappend problems "$point: the $axis extends give [join $values { and }], too close to tell apart"
            }
        }
    }
    return $problems
}

# the c2p levels at the edge times: a rise and a fall 3 ns later, or the reverse
proc ::subckttest::edge_times {} {
    set start $::wobbl::vt::edge_start
    set ramp $::wobbl::vt::edge_time
    set second [expr {$start + 3e-9}]
    return [list 0 $start [expr {$start + $ramp}] $second [expr {$second + $ramp}]]
}

proc ::subckttest::crossings {} {
    set half [expr {$::wobbl::vt::edge_time / 2}]
    lassign [edge_times] -> first -> second
    return [list [expr {$first + $half}] [expr {$second + $half}]]
}

proc ::subckttest::pwl {times levels} {
    set words {}
    foreach time $times level $levels {
        lappend words [format %.6g $time] [format %.6g $level]
    }
    return "pwl([join $words])"
}

# the predriver four times over, each gate held by a source, two instances on
# a c2p that starts low and two on one that starts high
proc ::subckttest::coefficient_job {label stop step maximum} {
    variable vcc
    variable vdd
    variable name
    variable probes
    set lines [list [wobbl::subckt::text $name [driver] predriver] \
        [wobbl::deck::supplies [dict create vdd $vdd iovdd $vcc]] \
        "vc2p_low c2p_low 0 [pwl [edge_times] [list 0 0 $vdd $vdd 0]]" \
        "vc2p_high c2p_high 0 [pwl [edge_times] [list $vdd $vdd 0 0 $vdd]]"]
    set vectors {}
    foreach {instance held start} $probes {
        lappend lines "x$instance c2p_$start ngate_$instance pgate_$instance iovdd iovss vdd vss $name"
        dict for {gate volts} $held {
            lappend lines "v${gate}_$instance ${gate}_$instance 0 [expr {$volts eq "vcc" ? $vcc : $volts}]"
            lappend vectors "i(v${gate}_$instance)"
        }
    }
    return [job $label tran [deck $label $lines [list "tran $step $stop 0 $maximum"] $vectors]]
}

# the two decks of the coefficient tests, run once: the project's own edge
# step to 8 ns, and 1 ns steps to 1 us after the second edge
proc ::subckttest::coefficient_runs {} {
    variable coefficient_results
    if {![info exists coefficient_results]} {
        set step $::wobbl::vt::step
        set hold [expr {[lindex [crossings] 1] + 1e-6 + 1e-9}]
        set coefficient_results [run coefficients [list \
            [coefficient_job "subckt coefficients" 8e-9 $step $step] \
            [coefficient_job "subckt coefficients held" [format %.6g $hold] $step 1e-9]]]
    }
    return $coefficient_results
}

# the predriver current into a gate held at a voltage, from the coefficient
# tables of an edge at a time after its crossing, by iv::interp
proc ::subckttest::probe_current {tables gate volts edge time} {
    variable vcc
    set found [dict get $tables gates $gate coefficients $edge]
    set up [dict get $tables gates $gate pullup]
    set down [dict get $tables gates $gate pulldown]
    set ku [wobbl::iv::interp [dict get $found time] [dict get $found pullup] $time]
    set kd [wobbl::iv::interp [dict get $found time] [dict get $found pulldown] $time]
    # the gate's leak to VSS, at 0 V here, takes its share before the source
    return [expr {$ku * [wobbl::iv::interp [dict get $up axis] [dict get $up value] [expr {$vcc - $volts}]] \
        - $kd * [wobbl::iv::interp [dict get $down axis] [dict get $down value] $volts] \
        - $volts / $::wobbl::subckt::leak}]
}

# the settled current: the last row of an edge's table
proc ::subckttest::settled_current {tables gate volts edge} {
    set time [lindex [dict get $tables gates $gate coefficients $edge time] end]
    return [probe_current $tables $gate $volts $edge $time]
}

# Each probe read in the middle of every interval of the table of each edge:
# a dict of instance, gate and edge to a list of {time after the crossing,
# read current, table current, time error}. The time error is the miss over
# the slope of the table current in that interval.
proc ::subckttest::readings {result} {
    variable vcc
    variable probes
    set tables [driver]
    set times [vector $result time]
    set found [dict create]
    foreach {instance held start} $probes {
        set edges [expr {$start eq "low" ? {down up} : {up down}}]
        dict for {gate volts} $held {
            set volts [expr {$volts eq "vcc" ? $vcc : $volts}]
            set currents [vector $result "i(v${gate}_$instance)"]
            foreach edge $edges crossing [crossings] {
                set rows [dict get $tables gates $gate coefficients $edge time]
                set list {}
                foreach early [lrange $rows 0 end-1] late [lrange $rows 1 end] {
                    set time [expr {($early + $late) / 2}]
                    # expect iv::interp of the tables at the time after the crossing
                    set want [probe_current $tables $gate $volts $edge $time]
                    set slope [expr {([probe_current $tables $gate $volts $edge $late] \
                        - [probe_current $tables $gate $volts $edge $early]) / ($late - $early)}]
                    set got [wobbl::iv::interp $times $currents [expr {$crossing + $time}]]
                    lappend list [list $time $got $want [expr {($got - $want) / $slope}]]
                }
                dict set found $instance $gate $edge $list
            }
        }
    }
    return $found
}

# the nodes of an element line, and the nodes each v() of its expression reads
proc ::subckttest::element_nodes {line} {
    set words [regexp -all -inline {\S+} $line]
    set nodes [lrange $words 1 2]
    set reads [regexp -all -inline {v\(([^()]*)\)} $line]
    return [list $nodes [lmap {whole inside} $reads {set inside}]]
}

# the text checks of one subcircuit: a message for each fault
proc ::subckttest::text_faults {text ports} {
    set lines [split [string map [list "\n+" ""] $text] \n]
    if {![regexp {^\.subckt\s+\S+\s+(.*)$} [lindex $lines 0] -> written] || [join $written] ne [join $ports]} {
        return [list "the subcircuit does not start with .subckt and the ports $ports"]
    }
    set problems {}
    set used {}
    set count 0
    foreach line [lrange $lines 1 end-1] {
        if {[string match {\**} $line]} {
            continue
        }
        set element [lindex [regexp -all -inline {\S+} $line] 0]
        if {[string tolower [string index $element 0]] ni {b c f r v}} {
            lappend problems "an element of unknown kind: $line"
            continue
        }
        incr count
        lassign [element_nodes $line] nodes reads
        foreach node $nodes {
            if {[string tolower $node] in {0 gnd}} {
                lappend problems "$element connects to node 0"
            }
            lappend used $node
        }
        foreach read $reads {
            set pair [lmap node [split $read ,] {string trim $node}]
            if {[llength $pair] != 2} {
                lappend problems "$element reads v($read) against node 0"
            }
            foreach node $pair {
                if {[string tolower $node] in {0 gnd}} {
                    lappend problems "$element reads v($read) against node 0"
                }
                lappend used $node
            }
        }
    }
    if {![string match ".ends *" [lindex $lines end]]} {
        lappend problems "the subcircuit does not end with .ends"
    }
    foreach port $ports {
        if {$port ni $used} {
            lappend problems "no element connects to or reads the port $port"
        }
    }
    puts "  $count elements, [llength [lsort -unique $used]] nodes"
    return $problems
}

# the whole driver into 50 ohm to Vcc/2, a rise and a fall, each port through
# its own meter; every source sits on a reference node raised by the shift
proc ::subckttest::ports_job {label shift {changes {}}} {
    variable vcc
    variable vdd
    variable name
    variable ports
    set lines [list [string map $changes [wobbl::subckt::text $name [driver]]] \
        "vref ref 0 $shift" "vvss vss ref 0" "vvdd vdd ref $vdd" "viovss iovss ref 0" "viovdd iovdd ref $vcc" \
        "vc2p c2p ref [pwl [edge_times] [list 0 0 $vdd $vdd 0]]" \
        "rfixture pad fixture 50" "vfixture fixture ref [expr {$vcc / 2}]" \
        "xdriver [join [lmap port $ports {string cat $port _in}]] $name"]
    foreach port $ports {
        lappend lines "vm$port $port ${port}_in 0"
    }
    set step $::wobbl::vt::step
    return [job $label tran [deck $label $lines [list "tran $step 6e-9 0 $step"] \
        [concat [lmap port $ports {string cat "i(vm$port)"}] v(pad,ref)]]]
}

test subckt-table-ngspice {a five-row table in ngspice matches grid::evaluate within 1e-9 off the grid, in the last interval, on a row and past every end, all four modes} -body {
    set tables [dict create]
    foreach mode $subckttest::modes {
        dict set tables [subckttest::key $mode] [subckttest::grid_table {*}$mode]
    }
    set problems [subckttest::table_modes 1]
    lassign [subckttest::run table [list [subckttest::table_job "subckt table" $tables]]] result
    concat $problems [subckttest::table_misses $result $tables 1e-9]
} -result {}

# The flow's tables carry the nine significant digits of ngspice's dumps;
# these values carry nine or ten, on the axes of the test above.
test subckt-table-digits {a table of nine-digit values in ngspice matches grid::evaluate within 1e-9, all four modes} -body {
    set tables [dict create]
    foreach mode $subckttest::modes {
        dict set tables [subckttest::key $mode] [subckttest::grid_table {*}$mode 1.23456789e-3]
    }
    set problems [subckttest::table_modes 1.23456789e-3]
    lassign [subckttest::run digits [list [subckttest::table_job "subckt table digits" $tables]]] result
    concat $problems [subckttest::table_misses $result $tables 1e-9]
} -result {}

# The charge table is read while the gate ramps 0.2 V to 0.8 V in 1 ns with
# the pad at 1.2 V, and while the pad ramps 0.8 V to 1.4 V in 1 ns with the
# gate at 1.5 V, each against a rail at 0.5 V.
test subckt-charge-ngspice {a charge element draws the slope of its table times the ramp rate, returned through its rail} -body {
    set table [dict create gate {0.0 1.0 2.0} gate_extend linear pad_extend linear rows {
        {{0 1 2 3} {0.0 0.2e-13 0.5e-13 0.6e-13}}
        {{0 1.5 3} {1.0e-13 1.6e-13 2.4e-13}}
        {{0 0.5 2.5 3} {2.5e-13 2.7e-13 3.9e-13 4.4e-13}}}]
    set lines {}
    foreach case {gate pad} gate_ramp {{0.7 0.7 1.3 1.3} {2.0 2.0 2.0 2.0}} pad_ramp {{1.7 1.7 1.7 1.7} {1.3 1.3 1.9 1.9}} {
        set times {0 0.1e-9 1.1e-9 1.2e-9}
        lappend lines "vrail_$case rail_$case 0 0.5" \
            "vgate_$case gate_$case 0 [subckttest::pwl $times $gate_ramp]" \
            "vpad_$case pad_$case 0 [subckttest::pwl $times $pad_ramp]" \
            [wobbl::subckt::charge $case gate_$case rail_$case \
                [wobbl::subckt::table $table "v(gate_$case, rail_$case)" "v(pad_$case, rail_$case)"]]
    }
    set vectors [concat {*}[lmap case {gate pad} {list i(vgate_$case) i(vpad_$case) i(vrail_$case)}]]
    lassign [subckttest::run charge [list [subckttest::job "subckt charge" tran \
        [subckttest::deck "subckt charge" $lines {"tran 10e-12 1.2e-9 0 10e-12"} $vectors]]]] result
    set times [subckttest::vector $result time]

    # expect by hand: at pad 1.2 V the rows at gate 0 and 1 V hold 0.26e-13 and
    # 1.48e-13 C, a slope of 1.22e-13 C/V; at gate 1.5 V the rows at 1 and 2 V
    # rise 0.4e-13 and 0.6e-13 C/V, a slope of 0.5e-13 C/V; each ramp is 0.6e9 V/s
    set wants [dict create gate [expr {1.22e-13 * 0.6e9}] pad [expr {0.5e-13 * 0.6e9}]]
    set problems {}
    foreach case {gate pad} {
        set want [dict get $wants $case]
        foreach time {0.3e-9 0.6e-9 0.9e-9} {
            set node [expr {-[wobbl::iv::interp $times [subckttest::vector $result i(vgate_$case)] $time]}]
            set rail [wobbl::iv::interp $times [subckttest::vector $result i(vrail_$case)] $time]
            set pad [wobbl::iv::interp $times [subckttest::vector $result i(vpad_$case)] $time]
            set at "$case ramp at [expr {round($time * 1e12)}] ps"
            lappend problems {*}[subckttest::check "$at: node current" $node $want [expr {0.01 * $want}]] \
                {*}[subckttest::check "$at: rail current" $rail $want [expr {0.01 * $want}]] \
                {*}[subckttest::check "$at: node and rail currents apart by" [expr {$node - $rail}] 0.0 [expr {1e-6 * $want}]] \
                {*}[subckttest::check "$at: pad source current" $pad 0.0 [expr {1e-6 * $want}]]
            puts [format "  %s: node %.5g A, rail %.5g A, hand %.5g A" $at $node $rail $want]
        }
    }
    set problems
} -result {}

# The readings fall in the middle of each interval of each table, where the
# 10 ps steps of the project's playback decks meet no bend of the table.
test subckt-coefficient-time {after each crossing the coefficients follow their tables within 1 ps, both edges and gates} -body {
    set readings [subckttest::readings [lindex [subckttest::coefficient_runs] 0]]
    set problems {}
    foreach instance {a b c d} {
        foreach gate {ngate pgate} {
            foreach edge {up down} {
                set worst 0.0
                foreach reading [dict get $readings $instance $gate $edge] {
                    lassign $reading time got want error
                    set worst [expr {abs($error) > abs($worst) ? $error : $worst}]
                    if {abs($error) > 1e-12} {
                        lappend problems [format "%s %s %s at %.1f ps: %.6g A against %.6g A, %.5f ps late" \
                            $instance $gate $edge [expr {$time * 1e12}] $got $want [expr {-$error * 1e12}]]
                    }
                }
                puts [format "  %s %s %s: worst time error %+.5f ps" $instance $gate $edge [expr {$worst * 1e12}]]
            }
        }
    }
    set problems
} -result {}

# Instances a and c hold the same gates, as do b and d, and their c2p edges
# come in reverse order; an edge after a reset timer must read its table as
# the same edge read first does, at the same steps after the crossing.
test subckt-coefficient-reset {a second edge 3 ns after the first reads its own table from its start} -body {
    set readings [subckttest::readings [lindex [subckttest::coefficient_runs] 0]]
    set problems {}
    foreach {second first} {a c b d c a d b} {
        foreach gate {ngate pgate} {
            set edge [expr {$second in {a b} ? "up" : "down"}]
            set worst 0.0
            foreach late [dict get $readings $second $gate $edge] early [dict get $readings $first $gate $edge] {
                set apart [expr {[lindex $late 3] - [lindex $early 3]}]
                set worst [expr {max($worst, abs($apart))}]
                if {abs($apart) > 0.01e-12} {
                    lappend problems [format "%s %s %s at %.1f ps: %.6g A after the second edge, %.6g A after the first" \
                        $second $gate $edge [expr {[lindex $late 0] * 1e12}] [lindex $late 1] [lindex $early 1]]
                }
            }
            puts [format "  %s %s %s second against %s first: apart by %.2g ps at most" \
                $second $gate $edge $first [expr {$worst * 1e12}]]
        }
    }
    set problems
} -result {}

test subckt-coefficient-hold {the coefficients hold their last rows from 1 ns after the table to 1 us after the edge} -body {
    set result [lindex [subckttest::coefficient_runs] 1]
    set tables [subckttest::driver]
    set times [subckttest::vector $result time]
    set crossing [lindex [subckttest::crossings] 1]
    set problems {}
    foreach {instance held start} $subckttest::probes {
        set edge [expr {$start eq "low" ? "up" : "down"}]
        dict for {gate volts} $held {
            set volts [expr {$volts eq "vcc" ? $subckttest::vcc : $volts}]
            # expect the last row of the table by iv::interp
            set want [subckttest::settled_current $tables $gate $volts $edge]
            set from [expr {$crossing + [lindex [dict get $tables gates $gate coefficients $edge time] end] + 1e-9}]
            set worst 0.0
            set count 0
            foreach time $times current [subckttest::vector $result "i(v${gate}_$instance)"] {
                if {$time >= $from} {
                    set worst [expr {max($worst, abs($current - $want))}]
                    incr count
                }
            }
            set last [wobbl::iv::interp $times [subckttest::vector $result "i(v${gate}_$instance)"] [expr {$crossing + 1e-6}]]
            lappend problems {*}[subckttest::check "$instance $gate $edge 1 us after the edge" $last $want \
                [expr {1e-6 * abs($want)}]] \
                {*}[subckttest::check "$instance $gate $edge largest drift over $count samples" $worst 0.0 \
                [expr {1e-6 * abs($want)}]]
            puts [format "  %s %s %s: %.6g A held, largest drift %.2g A over %d samples to %.4f us" \
                $instance $gate $edge $want $worst $count [expr {[lindex $times end] * 1e6}]]
        }
    }
    set problems
} -result {}

test subckt-coefficient-settled {before the first edge each gate takes the last row of the edge its c2p level last took} -body {
    set result [lindex [subckttest::coefficient_runs] 0]
    set tables [subckttest::driver]
    set times [subckttest::vector $result time]
    set problems {}
    foreach {instance held start} $subckttest::probes {
        # c2p low drives both gates high, so they last took their up edge
        set edge [expr {$start eq "low" ? "up" : "down"}]
        set other [expr {$start eq "low" ? "down" : "up"}]
        dict for {gate volts} $held {
            set volts [expr {$volts eq "vcc" ? $subckttest::vcc : $volts}]
            # expect the last row of the table by iv::interp
            set want [subckttest::settled_current $tables $gate $volts $edge]
            set wrong [subckttest::settled_current $tables $gate $volts $other]
            set currents [subckttest::vector $result "i(v${gate}_$instance)"]
            foreach time [list 0.0 $::wobbl::vt::edge_start] {
                set got [wobbl::iv::interp $times $currents $time]
                lappend problems {*}[subckttest::check "$instance $gate at [expr {$time * 1e9}] ns" $got $want \
                    [expr {1e-6 * abs($want)}]]
            }
            if {abs($want - $wrong) < 1e-3 * abs($want)} {
                lappend problems "$instance $gate: the two edges settle too close to tell apart"
            }
            puts [format "  %s %s: %.6g A at the operating point, the %s edge's last row (the %s edge's gives %.6g A)" \
                $instance $gate [lindex $currents 0] $edge $other $wrong]
        }
    }
    set problems
} -result {}

test subckt-ports-text {every element of both subcircuits lies between its own nodes and the ports, never node 0} -body {
    set tables [subckttest::driver]
    set whole [wobbl::subckt::text whole_stage $tables]
    set problems [concat [subckttest::text_faults $whole $subckttest::ports] \
        [subckttest::text_faults [wobbl::subckt::text predriver_stage $tables predriver] {c2p ngate pgate iovdd iovss vdd vss}]]

    # check that a capacitor moved to node 0 and a read against node 0 are found
    set moved [string map {"cprengatess ngate vss" "cprengatess ngate 0" "v(c2p, vss)" "v(c2p)"} $whole]
    list $problems [lsort -unique [subckttest::text_faults $moved $subckttest::ports]]
} -result {{} {{bsngate reads v(c2p) against node 0} {bspgate reads v(c2p) against node 0} {cprengatess connects to node 0}}}

test subckt-ports-currents {the six port currents sum below 1 nA and do not move when every source is raised by 1 V} -body {
    set results [subckttest::run ports [list [subckttest::ports_job "subckt ports" 0] \
        [subckttest::ports_job "subckt ports raised 1 V" 1] \
        [subckttest::ports_job "subckt ports with a capacitor on node 0" 0 {"cprengatess ngate vss" "cprengatess ngate 0"}]]]
    lassign $results base raised grounded
    set times [subckttest::vector $base time]
    set problems {}

    # check the pad swings, so that the edge is there
    set pads [subckttest::vector $base v(pad,ref)]
    set swing [expr {[tcl::mathfunc::max {*}$pads] - [tcl::mathfunc::min {*}$pads]}]
    if {$swing < 0.5 * $subckttest::vcc} {
        lappend problems "the pad swings only $swing V"
    }

    # sum the port currents
    set sums [lrepeat [llength $times] 0.0]
    foreach port $subckttest::ports {
        set sums [lmap sum $sums current [subckttest::vector $base "i(vm$port)"] {expr {$sum + $current}}]
    }
    set worst 0.0
    foreach time $times sum $sums {
        set worst [expr {max($worst, abs($sum))}]
        if {abs($sum) >= 1e-9} {
            lappend problems [format "the port currents sum to %.3g A at %.4f ns" $sum [expr {$time * 1e9}]]
        }
    }
    puts [format "  pad swing %.3f V; port currents sum to %.2g A at most over %d samples" $swing $worst [llength $times]]

    # check that the sum catches a capacitor moved to node 0
    set sums [lrepeat [llength [subckttest::vector $grounded time]] 0.0]
    foreach port $subckttest::ports {
        set sums [lmap sum $sums current [subckttest::vector $grounded "i(vm$port)"] {expr {$sum + $current}}]
    }
    set leak [tcl::mathfunc::max {*}[lmap sum $sums {expr {abs($sum)}}]]
    if {$leak < 1e-9} {
        lappend problems "with a capacitor on node 0 the port currents still sum to $leak A at most"
    }
    puts [format "  with the VSS capacitor of ngate on node 0 they sum to %.3g A at most" $leak]

    # compare each port with every source raised
    foreach port $subckttest::ports {
        set currents [subckttest::vector $base "i(vm$port)"]
        set moved [wobbl::iv::resample [subckttest::vector $raised time] [subckttest::vector $raised "i(vm$port)"] $times]
        set peak 0.0
        set apart 0.0
        foreach current $currents other $moved {
            set peak [expr {max($peak, abs($current))}]
            set apart [expr {max($apart, abs($other - $current))}]
        }
        if {$apart > 1e-6 * $peak} {
            lappend problems [format "%s: raised by 1 V the current moves by %.3g A, past 1e-6 of its peak %.3g A" \
                $port $apart $peak]
        }
        puts [format "  %s: peak %.4g A, moved %.2g A when raised by 1 V" $port $peak $apart]
    }
    set problems
} -result {}

test subckt-refuses {a missing key, a table of one row, nan, a late coefficient start, an unknown part and an unknown extend fail} -body {
    set tables [subckttest::driver]
    set faults {}

    # remove a key
    lappend faults [dict remove $tables off]
    set fault $tables
    dict unset fault gates pgate coefficients
    lappend faults $fault
    set fault $tables
    dict unset fault gates ngate coefficients up pulldown
    lappend faults $fault
    set fault $tables
    dict unset fault gates ngate capacitance vss
    lappend faults $fault
    set fault $tables
    dict unset fault gates pgate current pad_extend
    lappend faults $fault

    # leave one row
    set fault $tables
    dict set fault gates ngate pullup [subckttest::line {0.0} {0.0}]
    lappend faults $fault
    set fault $tables
    dict set fault off current iovdd [subckttest::line {0.0} {0.0}]
    lappend faults $fault
    set fault $tables
    dict set fault gates pgate gate_charge gate {0.0}
    dict set fault gates pgate gate_charge rows [lrange [dict get $tables gates pgate gate_charge rows] 0 0]
    lappend faults $fault
    set fault $tables
    dict set fault gates ngate coefficients up [dict create time {0} pullup {1.0} pulldown {0.0}]
    lappend faults $fault

    # put in nan
    set fault $tables
    dict set fault gates ngate pulldown value {-0.6e-3 0 nan 3.6e-3 4.4e-3 4.6e-3}
    lappend faults $fault
    set fault $tables
    dict set fault gates pgate coefficients down pullup {0.99 0.55 nan 0.05 0.045 0.03}
    lappend faults $fault
    set fault $tables
    dict set fault gates ngate coefficients down time {0 nan 0.25e-9 0.7e-9 1.2e-9}
    lappend faults $fault
    set fault $tables
    dict set fault gates ngate capacitance iovdd nan
    lappend faults $fault
    set fault $tables
    dict set fault gates ngate current rows [lreplace [dict get $tables gates ngate current rows] 1 1 \
        {{-1.0 0.0 0.15 0.3 1.0 4.3} {0.0 0.0 nan 0.0 0.0 0.0}}]
    lappend faults $fault
    set fault $tables
    dict set fault off charge iovss value {nan 0.0 1.0e-12 1.25e-12}
    lappend faults $fault

    # start the coefficients after and before the crossing
    set fault $tables
    dict set fault gates pgate coefficients down time {1e-12 0.05e-9 0.2e-9 0.5e-9 0.8e-9 1.5e-9}
    lappend faults $fault
    set fault $tables
    dict set fault gates pgate coefficients up time {-1e-12 0.12e-9 0.4e-9 0.9e-9}
    lappend faults $fault

    # name an unknown extend
    set fault $tables
    dict set fault gates ngate pad_charge pad_extend clamp
    lappend faults $fault
    set fault $tables
    dict set fault gates pgate current gate_extend {}
    lappend faults $fault

    set messages [lmap fault $faults {testing::error_of {wobbl::subckt::text refused $fault}}]
    lappend messages [testing::error_of {wobbl::subckt::text refused $tables stage}]
    lappend messages [testing::error_of {wobbl::subckt::text refused $tables {}}]
    lappend messages [testing::error_of {wobbl::subckt::pwl v(pad) {0 1} {0 1} clamp}]
    lappend messages [string range [wobbl::subckt::text accepted $tables] 0 23]
    join $messages \n
} -result {wobbl: the tables of the two-stage driver have no off current iovss
wobbl: the tables of the two-stage driver have no gates pgate coefficients up time
wobbl: the tables of the two-stage driver have no gates ngate coefficients up pulldown
wobbl: the tables of the two-stage driver have no gates ngate capacitance vss
wobbl: a row table has no pad_extend
wobbl: the ngate pullup table needs two or more rows and one value per row
wobbl: the off current iovdd table needs two or more rows and one value per row
wobbl: the gate axis of a row table has 1 values, fewer than two
wobbl: the ngate up pullup coefficient table needs two or more rows and one value per row
wobbl: the ngate pulldown table holds '1.0' and 'nan' where numbers are needed
wobbl: the pgate down pullup coefficient table holds '0.2e-9' and 'nan' where numbers are needed
wobbl: the ngate down pullup coefficient table holds 'nan' and '0.5' where numbers are needed
wobbl: the ngate predriver's capacitance to iovdd is 'nan', not a number of 0 or more
wobbl: the row at gate 0.9 V holds 'nan' at pad 0.15 V
wobbl: the off charge iovss table holds '-1.0' and 'nan' where numbers are needed
wobbl: the pgate down coefficients start at 1e-12 s, not at the crossing of the input
wobbl: the pgate up coefficients start at -1e-12 s, not at the crossing of the input
wobbl: the pad_extend of a row table is flat or linear, not 'clamp'
wobbl: the gate_extend of a row table is flat or linear, not ''
wobbl: a two-stage subcircuit is whole or predriver, not 'stage'
wobbl: a two-stage subcircuit is whole or predriver, not ''
wobbl: a table extends flat or linear, not 'clamp'
.subckt accepted c2p pad}

test subckt-refuses-order {coefficient times and a predriver axis out of order fail} -body {
    set tables [subckttest::driver]
    set fault $tables
    dict set fault gates ngate coefficients down time {0 0.08e-9 0.7e-9 0.25e-9 1.2e-9}
    set messages [list [testing::error_of {wobbl::subckt::text refused $fault}]]
    set fault $tables
    dict set fault gates ngate pullup axis {-0.5 0 2.0 1.0 3.3 3.8}
    lappend messages [testing::error_of {wobbl::subckt::text refused $fault}]
    lmap message $messages {string match "wobbl: *" $message}
} -result {1 1}

namespace eval ::subckttest {
    puts [format "  ngspice CPU of the subcircuit tests %.2f s" $cpu]
}
