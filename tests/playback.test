# Playback tests

namespace eval ::playtest {
    variable vccs {typ 3300 min 3000 max 3600}
    variable ccomps {typ 0.154e-12 min 0.147e-12 max 0.162e-12}
    # typ rows in mV and A; min and max are scaled and shifted so that every column differs
    variable base {
        pulldown    {{-3600 -2000 -600 0 800 3000 3300 3600 5500 7200}
                     {-0.0172 -0.0185 -0.0091 0 0.0075 0.0176 0.0184 0.0189 0.0195 0.0201}}
        pullup      {{-4200 -2500 -600 0 1200 3000 3300 3600 5000 7200}
                     {0.0165 0.0149 0.0062 0 -0.0088 -0.0161 -0.0168 -0.0172 -0.0181 -0.0190}}
        gnd_clamp   {{-3600 -2000 -600 0 3000 3300 3600 7200}
                     {-0.190 -0.085 -0.0004 0 1e-6 1.1e-6 1.2e-6 1.2e-6}}
        power_clamp {{-4200 -2500 -600 0 3000 7200}
                     {0.205 0.101 0.0005 0 0 0}}
    }
    variable columns {typ {1.0 0.0} min {0.62 3e-6} max {1.41 -5e-6}}
    # extra rows that put the end intervals of the rail tables past the sweep
    variable ends {pullup {-3800 0.0161 7000 -0.0189} power_clamp {-3800 0.180 7000 0.0}}
}

# the tables in mV, as the evaluation routine takes them
proc ::playtest::tables {{extra 0}} {
    variable base
    variable columns
    variable ends
    set tables [dict create]
    dict for {name spec} $base {
        lassign $spec axis values
        if {$extra && [dict exists $ends $name]} {
            set rows [lmap mv $axis value $values {list $mv $value}]
            foreach {mv value} [dict get $ends $name] {
                lappend rows [list $mv $value]
            }
            set rows [lsort -integer -index 0 $rows]
            set axis [lmap row $rows {lindex $row 0}]
            set values [lmap row $rows {lindex $row 1}]
        }
        dict set tables $name axis $axis
        dict for {column factors} $columns {
            lassign $factors scale shift
            dict set tables $name $column [lmap value $values {expr {$value * $scale + $shift}}]
        }
    }
    return $tables
}

# the same as a parsed IBIS model, axis in volts
proc ::playtest::model {{extra 0}} {
    variable vccs
    variable ccomps
    set model [dict create name synthetic type I/O ccomp $ccomps]
    dict for {name table} [tables $extra] {
        dict set table axis [lmap mv [dict get $table axis] {expr {$mv / 1000.0}}]
        dict set model tables $name $table
    }
    dict for {column vcc} $vccs {
        dict set model voltage_range $column [expr {$vcc / 1000.0}]
    }
    return $model
}

# a message when a number is not within the tolerance of its expected value
proc ::playtest::check {label got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        return [list "$label: $got, expected $want"]
    }
    return {}
}

# read a DC dump as current into the pad, by millivolt
proc ::playtest::curve {result} {
    set dump [dict get $result dumps iv.dat]
    set column [lsearch -exact [dict get $dump names] i(vpad)]
    set points [dict create]
    foreach row [dict get $dump rows] {
        dict set points [expr {round([lindex $row 0] * 1000)}] [expr {-[lindex $row $column]}]
    }
    return $points
}

# the union of the intervals that a state's tables hold for one column, as pad voltages
proc ::playtest::intervals {tables vcc state} {
    set uses {
        low  {pulldown pad gnd_clamp pad power_clamp rail}
        high {pullup rail gnd_clamp pad power_clamp rail}
        off  {gnd_clamp pad power_clamp rail}
    }
    set found {}
    foreach {table axis} [dict get $uses $state] {
        set rows [dict get $tables $table axis]
        foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
            lappend found [list $table $axis $left $right]
        }
    }
    return $found
}

test playback-ngspice {the subcircuit in ngspice matches state_current off the grid per column and state} -body {
    set model [playtest::model]
    set tables [playtest::tables]
    set drive {low {0 1} high {1 0} off {0 0}}
    set jobs {}
    set keys {}
    dict for {column vcc} $playtest::vccs {
        set subckt [wobbl::playback::subckt $model $column wobbl_test_$column]
        dict for {state levels} $drive {
            lassign $levels ku kd
            set label "playback test $column $state"
            lappend jobs [dict create label $label kind dc dumps iv.dat deck [wobbl::deck::fill playback_iv {} \
                [dict create TITLE $label SUBCKT $subckt IOVDD [expr {$vcc / 1000.0}] \
                    INSTANCE "xpb pad iovdd iovss iovss iovdd wobbl_test_$column ku=$ku kd=$kd" \
                    START -3.6 STOP 7.2 STEP 0.005]]]
            lappend keys [list $column $state]
        }
    }
    set played [dict create]
    foreach key $keys result [wobbl::runner::run $jobs [testing::temp_dir playback_ngspice]] {
        dict set played {*}$key [playtest::curve $result]
    }
    set problems {}
    set compared 0
    dict for {column vcc} $playtest::vccs {
        # take the first and last interval of every table and both sides of the joins
        set pads [list -3595 -2805 [expr {$vcc - 6195}] -5 5 1005 [expr {$vcc - 5}] [expr {$vcc + 5}] \
            6005 [expr {$vcc + 3005}] 7195]
        foreach state {low high off} {
            foreach pad $pads {
                set want [wobbl::iv::state_current $tables $column $state $vcc $pad]
                if {![dict exists $played $column $state $pad]} {
                    lappend problems "$column $state: no simulated point at $pad mV"
                    continue
                }
                incr compared
                lappend problems {*}[playtest::check "$column $state at $pad mV" \
                    [dict get $played $column $state $pad] $want [expr {1e-9 + 1e-6 * abs($want)}]]
            }
        }
    }
    list $compared [lrange $problems 0 9]
} -result {99 {}}

test playback-ccomp {C_comp is split between pdref and puref, never node 0, per column} -body {
    set model [playtest::model]
    set problems {}
    dict for {column ccomp} $playtest::ccomps {
        set text [wobbl::playback::subckt $model $column wobbl_test_$column]
        set capacitors {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string index $line 0] in {. +} || [llength $words] < 3} {
                continue
            }
            foreach node [lrange $words 1 2] {
                if {$node in {0 gnd GND}} {
                    lappend problems "$column: [lindex $words 0] is tied to node 0"
                }
            }
            if {[string match -nocase c* [lindex $words 0]]} {
                lappend capacitors [lsort [lrange $words 1 2]] [lindex $words 3]
            }
        }
        set nodes [lsort [dict keys $capacitors]]
        if {$nodes ne {{pad pdref} {pad puref}}} {
            lappend problems "$column: capacitors between $nodes"
            continue
        }
        dict for {pair value} $capacitors {
            lappend problems {*}[playtest::check "$column $pair" $value [expr {$ccomp / 2}] 1e-20]
        }
    }
    set problems
} -result {}

test playback-refuses {a column other than typ, min or max, a missing table or a missing C_comp fails} -body {
    set model [playtest::model]
    set no_clamp [dict replace $model tables [dict remove [dict get $model tables] gnd_clamp]]
    set gap $model
    dict set gap tables pulldown min [lreplace [dict get $model tables pulldown min] 3 3 NA]
    list [testing::error_of {wobbl::playback::subckt $model weak wobbl_test}] \
        [testing::error_of {wobbl::playback::subckt [dict remove $model ccomp] typ wobbl_test}] \
        [testing::error_of {wobbl::playback::subckt $no_clamp typ wobbl_test}] \
        [testing::error_of {wobbl::playback::subckt $gap min wobbl_test}]
} -match glob -result {{wobbl: the playback column is typ, min or max, not weak} {wobbl: model synthetic has no C_comp in its typ column} {wobbl: model synthetic has no gnd_clamp table} {wobbl: a table of the IBIS file holds NA where the playback needs a number}}

test playback-points-grid {test points lie on the 5 mV grid, off the 10 mV grid, within -3.6 V to 7.2 V} -body {
    set problems {}
    foreach extra {0 1} {
        dict for {column vcc} $playtest::vccs {
            dict for {state list} [wobbl::playback::test_points [playtest::model $extra] $vcc {low high off}] {
                foreach mv $list {
                    if {$mv < -3600 || $mv > 7200} {
                        lappend problems "$column $state: $mv mV is outside the sweep"
                    }
                    if {$state eq "off" && $mv in [list 0 [expr {$vcc / 2}]]} {
                        continue
                    }
                    if {$mv % 5 || $mv % 10 == 0} {
                        lappend problems "$column $state: $mv mV is not on the 5 mV grid off the 10 mV grid"
                    }
                }
            }
        }
    }
    set problems
} -result {}

test playback-points-joins {every state has both sides of 0 and Vcc, the off state 0 V and Vcc/2} -body {
    set model [playtest::model]
    set missing {}
    dict for {column vcc} $playtest::vccs {
        set points [wobbl::playback::test_points $model $vcc {low high off}]
        foreach state {low high off} {
            set wanted [list -5 5 [expr {$vcc - 5}] [expr {$vcc + 5}]]
            if {$state eq "off"} {
                lappend wanted 0 [expr {$vcc / 2}]
            }
            foreach mv $wanted {
                if {$mv ni [dict get $points $state]} {
                    lappend missing "$column $state $mv"
                }
            }
        }
    }
    set missing
} -result {}

test playback-points-intervals {every interval that the sweep reaches holds a point midway, first and last included} -body {
    set problems {}
    set ends 0
    foreach extra {0 1} {
        set model [playtest::model $extra]
        set tables [playtest::tables $extra]
        dict for {column vcc} $playtest::vccs {
            set points [wobbl::playback::test_points $model $vcc {low high off}]
            foreach state {low high off} {
                foreach interval [playtest::intervals $tables $vcc $state] {
                    lassign $interval table axis left right
                    set middle [expr {($left + $right) / 2.0}]
                    set reach [expr {$axis eq "pad" ? $middle : $vcc - $middle}]
                    if {$reach < -3600 || $reach > 7200} {
                        continue
                    }
                    set rows [dict get $tables $table axis]
                    if {$left == [lindex $rows 0] || $right == [lindex $rows end]} {
                        incr ends
                    }
                    # find a point inside the interval, within 10 mV of its middle
                    set found 0
                    foreach mv [dict get $points $state] {
                        set x [expr {$axis eq "pad" ? $mv : $vcc - $mv}]
                        if {$x > $left && $x < $right && abs($x - $middle) <= 10} {
                            set found 1
                        }
                    }
                    if {!$found} {
                        lappend problems "$column $state: no point midway in $table $left to $right mV"
                    }
                }
            }
        }
    }
    list $ends $problems
} -result {80 {}}

test playback-points-clipped {an end interval whose middle lies past the pad range is tested in the part that the corner reaches} -body {
    set problems {}
    set clipped 0
    foreach extra {0 1} {
        set tables [playtest::tables $extra]
        set model [playtest::model $extra]
        dict for {column vcc} $playtest::vccs {
            set points [wobbl::playback::test_points $model $vcc {low high off}]
            foreach table {pullup power_clamp} {
                set rows [dict get $tables $table axis]
                foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
                    set low [expr {max($left, $vcc - 7200)}]
                    set high [expr {min($right, $vcc + 3600)}]
                    set middle [expr {($left + $right) / 2.0}]
                    if {$middle >= $vcc - 7200 && $middle <= $vcc + 3600 || $high - $low < 20} {
                        continue
                    }
                    incr clipped
                    set found 0
                    foreach mv [dict get $points high] {
                        set x [expr {$vcc - $mv}]
                        if {$x > $low && $x < $high && $mv % 10 != 0} {
                            set found 1
                        }
                    }
                    if {!$found} {
                        lappend problems "$column: no point in the reached part $low to $high mV of $table $left to $right mV"
                    }
                }
            }
        }
    }
    list [expr {$clipped > 0}] $problems
} -result {1 {}}

test playback-points-range-ends {every state is tested 5 mV inside each end of the pad range} -body {
    set points [wobbl::playback::test_points [playtest::model] 3300 {low high off}]
    lmap state {low high off} {expr {-3595 in [dict get $points $state] && 7195 in [dict get $points $state]}}
} -result {1 1 1}

test playback-error-hand {netlist 10 mA, playback 10.5 mA, peak 20 mA inside the rails gives 2.5%} -body {
    set found [wobbl::playback::iv_error {low {105}} {low {105 0.010 1005 -0.020 4005 0.200}} {low {105 0.0105}} 3300]
    list [format %.9f [dict get $found error]] [dict get $found state] [dict get $found mv] \
        [format %.4f [dict get $found divisor]]
} -result {2.500000000 low 105 0.0200}

test playback-error-floor {a peak under 2 mA is divided by 2 mA, one over it by itself} -body {
    set small [wobbl::playback::iv_error {off {1655}} {off {0 1e-6 1655 1.0e-3 7195 0.1}} {off {1655 1.01e-3}} 3300]
    set large [wobbl::playback::iv_error {off {1655}} {off {0 1e-6 1655 2.5e-3 7195 0.1}} {off {1655 2.51e-3}} 3300]
    list [format %.6f [dict get $small error]] [format %.4f [dict get $small divisor]] \
        [format %.6f [dict get $large error]] [format %.4f [dict get $large divisor]]
} -result {0.500000 0.0020 0.400000 0.0025}

test playback-error-worst {the worst error is picked across states and points, in both orders} -body {
    set netlist {low {5 0.010 1005 0.020} high {5 -0.020 1005 -0.010}}
    set first [wobbl::playback::iv_error {low {5 1005} high {5 1005}} $netlist \
        {low {5 0.0106 1005 0.0201} high {5 -0.0201 1005 -0.0102}} 3300]
    set second [wobbl::playback::iv_error {low {5 1005} high {5 1005}} $netlist \
        {low {5 0.0101 1005 0.0202} high {5 -0.0201 1005 -0.0108}} 3300]
    list [format "%.3f %s %d" [dict get $first error] [dict get $first state] [dict get $first mv]] \
        [format "%.3f %s %d" [dict get $second error] [dict get $second state] [dict get $second mv]]
} -result {{3.000 low 5} {4.000 high 1005}}

test playback-error-refuses {a missing state sweep, a missing point or no point at all fails} -body {
    set netlist {low {5 0.010 1005 0.020} off {5 0 1005 0}}
    set played {low {5 0.010 1005 0.020} off {5 0 1005 0}}
    list [testing::error_of {wobbl::playback::iv_error {high {5}} $netlist $played 3300}] \
        [testing::error_of {wobbl::playback::iv_error {off {5}} $netlist {low {5 0.010}} 3300}] \
        [testing::error_of {wobbl::playback::iv_error {low {15}} $netlist $played 3300}] \
        [testing::error_of {wobbl::playback::iv_error {low {1005}} $netlist {low {5 0.010} off {5 0}} 3300}] \
        [testing::error_of {wobbl::playback::iv_error {} $netlist $played 3300}]
} -result {{wobbl: no sweep of the high state to compare} {wobbl: no sweep of the off state to compare} {wobbl: the netlist sweep of the low state has no point at 15 mV} {wobbl: the played sweep of the low state has no point at 1005 mV} {wobbl: no test point to compare}}

test playback-error-reference {a rail current is divided by the pad current's peak, not its own} -body {
    set reference {low {105 0.010 1005 -0.020}}
    set found [wobbl::playback::iv_error {low {105}} {low {105 0.0001 1005 0.0001}} {low {105 0.0006 1005 0.0001}} 3300 $reference]
    list [format %.6f [dict get $found error]] [format %.4f [dict get $found divisor]]
} -result {2.500000 0.0200}

test playback-returns {pad current must return through IOVDD and IOVSS: 0.9 uA through the core passes, 1.1 uA fails} -body {
    set found {}
    foreach leak {0.9e-6 1.1e-6 -1.1e-6} {
        set curves [dict create low [dict create pad {0 0.010 5 0.011} iovdd {0 0.004 5 0.004} \
            iovss [list 0 [expr {0.006 - $leak}] 5 0.007]]]
        lappend found [testing::error_of {wobbl::playback::check_returns $curves}]
    }
    lappend found [testing::error_of {wobbl::playback::check_returns {low {pad {0 0.01} iovdd {0 0.01}}}}]
    lappend found [testing::error_of {wobbl::playback::check_returns {low {pad {0 0.01 5 0.01} iovdd {0 0.01} iovss {0 0}}}}]
} -result {{no error} {wobbl: the low state at 0.000 V returns 1.100 uA of pad current through the core rails} {wobbl: the low state at 0.000 V returns -1.100 uA of pad current through the core rails} {wobbl: the low sweep has no iovss current} {wobbl: the low sweep has no rail current at 5 mV}}

test playback-command {playback writes each model's subcircuit at every column from the built file, and refuses a cell with no file} -body {
    testing::flow_outputs
    set text [wobbl::read_text [wobbl::playback sg13g2_IOPadInOut30mA]]
    set found [lmap column {typ min max} {regexp "\\.subckt wobbl_inout30ma_$column pad puref pdref gcref pcref" $text}]
    lappend found [regexp -all {\.ends } $text]
    lappend found [regexp {no file|cannot read} [testing::error_of {wobbl::playback sg13g2_IOPadTriOut4mA}]]
} -result {1 1 1 3 1}

# the models of the two hand-made layouts, read by the IBIS parser
proc ::playtest::case_models {name} {
    return [wobbl::ibis::parse [testing::cases $name.ibs]]
}

# the element lines of a subcircuit as {element node node value}, continuations dropped
proc ::playtest::elements {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string index $line 0] in {. +} || [string trim $line] eq ""} {
            continue
        }
        lappend found [regexp -all -inline {\S+} $line]
    }
    return $found
}

test playback-input-lines {an Input model gives the two clamp sources and C_comp half to gcref and half to pcref, per column} -body {
    set model [dict get [playtest::case_models bench_input] in]
    set problems {}
    dict for {column ccomp} [dict get $model ccomp] {
        set elements [playtest::elements [wobbl::playback::subckt $model $column wobbl_in_$column]]
        set names [lmap element $elements {lindex $element 0}]
        if {$names ne {bgc bpc ccgc ccpc}} {
            lappend problems "$column: elements $names"
            continue
        }
        foreach element $elements {
            foreach node [lrange $element 1 2] {
                if {$node in {0 pdref puref}} {
                    lappend problems "$column: [lindex $element 0] is tied to $node"
                }
            }
        }
        foreach element [lrange $elements 2 3] nodes {{pad gcref} {pad pcref}} {
            if {[lrange $element 1 2] ne $nodes} {
                lappend problems "$column: [lindex $element 0] between [lrange $element 1 2]"
            }
            lappend problems {*}[playtest::check "$column [lindex $element 0]" [lindex $element 3] [expr {$ccomp / 2}] 1e-20]
        }
    }
    set problems
} -result {}

test playback-input-refuses {an Input model with a pull table or without a clamp table fails; any other model without a table still fails} -body {
    set input [dict get [playtest::case_models bench_input] in]
    set output [dict get [playtest::case_models bench_output] out30ma_split]
    set pulled $input
    dict set pulled tables pulldown [dict get $output tables pulldown]
    set no_power [dict replace $input tables [dict remove [dict get $input tables] power_clamp]]
    set no_pullup [dict replace $output tables [dict remove [dict get $output tables] pullup]]
    set io [dict replace [playtest::model] tables [dict remove [dict get [playtest::model] tables] pulldown]]
    list [testing::error_of {wobbl::playback::subckt $pulled typ wobbl_test}] \
        [testing::error_of {wobbl::playback::subckt $no_power typ wobbl_test}] \
        [testing::error_of {wobbl::playback::subckt $no_pullup typ wobbl_test}] \
        [testing::error_of {wobbl::playback::subckt $io typ wobbl_test}]
} -result {{wobbl: model in is an Input model and holds a pulldown table} {wobbl: model in has no power_clamp table} {wobbl: model out30ma_split has no pullup table} {wobbl: model synthetic has no pulldown table}}

test playback-input-ngspice {the Input model in ngspice matches the off state of its clamp tables at its test points, per column} -body {
    set model [dict get [playtest::case_models bench_input] in]
    set tables [dict create]
    dict for {name table} [dict get $model tables] {
        dict set table axis [lmap volts [dict get $table axis] {expr {round($volts * 1000)}}]
        dict set tables $name $table
    }
    set jobs {}
    dict for {column vcc} $playtest::vccs {
        set subckt [wobbl::playback::subckt $model $column wobbl_in_$column]
        set label "playback test input $column"
        lappend jobs [dict create label $label kind dc dumps iv.dat deck [wobbl::deck::fill playback_iv {} \
            [dict create TITLE $label SUBCKT $subckt IOVDD [expr {$vcc / 1000.0}] \
                INSTANCE "xpb pad iovdd iovss iovss iovdd wobbl_in_$column" START -3.6 STOP 7.2 STEP 0.005]]]
    }
    set results [wobbl::runner::run $jobs [testing::temp_dir playback_input]]

    # The hand values are the straight lines of both tables between the rows
    # around each point, summed, at the middle of the last interval of each table
    # (GND clamp 3.6 V to 7.2 V, POWER clamp 3.0 V to 7.2 V below Vcc).
    set hand {
        typ {5405 0.087845400193 -1805 -0.076039783810}
        min {5405 0.080307589682 -2105 -0.071479617738}
        max {5405 0.089257753280 -1505 -0.073350100238}
    }
    set problems {}
    set compared 0
    foreach {column vcc} $playtest::vccs result $results {
        set played [playtest::curve $result]
        set points [dict get [wobbl::playback::test_points $model $vcc {off}] off]
        foreach mv $points {
            incr compared
            set want [wobbl::iv::state_current $tables $column off $vcc $mv]
            lappend problems {*}[playtest::check "$column at $mv mV" [dict get $played $mv] $want [expr {1e-9 + 1e-6 * abs($want)}]]
        }
        foreach {mv want} [dict get $hand $column] {
            if {$mv ni $points} {
                lappend problems "$column: $mv mV is not a test point"
            }
            lappend problems {*}[playtest::check "$column by hand at $mv mV" [dict get $played $mv] $want \
                [expr {1e-9 + 1e-6 * abs($want)}]]
        }
    }
    list [expr {$compared > 30}] $problems
} -result {1 {}}

# the pad voltages (mV) of the middle of the last interval of a table, as test_points moves them
proc ::playtest::last_interval {model table vcc} {
    set rows [lmap volts [dict get $model tables $table axis] {expr {round($volts * 1000)}}]
    return [list [lindex $rows end-1] [lindex $rows end] [expr {$table in {pulldown gnd_clamp} ? "pad" : "rail"}]]
}

# a message for each state that has no off-grid point inside the last interval of a table
proc ::playtest::last_points {model points vcc uses} {
    set problems {}
    foreach {table states} $uses {
        lassign [last_interval $model $table $vcc] left right axis
        foreach state $states {
            set found 0
            foreach mv [dict get $points $state] {
                set x [expr {$axis eq "pad" ? $mv : $vcc - $mv}]
                if {$x > $left && $x < $right && $mv % 10 != 0} {
                    set found 1
                }
            }
            if {!$found} {
                lappend problems "$state: no point in the last $table interval $left to $right mV"
            }
        }
    }
    return $problems
}

test playback-points-input {an Input model is tested in the off state alone, on its two clamp tables, last intervals included} -body {
    set model [dict get [playtest::case_models bench_input] in]
    set problems {}
    dict for {column vcc} $playtest::vccs {
        set points [wobbl::playback::test_points $model $vcc {off}]
        if {[dict keys $points] ne "off"} {
            lappend problems "$column: states [dict keys $points]"
            continue
        }
        foreach mv [list 0 [expr {$vcc / 2}] -5 5 [expr {$vcc - 5}] [expr {$vcc + 5}] -3595 7195] {
            if {$mv ni [dict get $points off]} {
                lappend problems "$column: no point at $mv mV"
            }
        }
        foreach problem [playtest::last_points $model $points $vcc {gnd_clamp off power_clamp off}] {
            lappend problems "$column $problem"
        }
    }
    set problems
} -result {}

test playback-points-output {an output-only model is tested low and high on all four tables, with no off state and no point at 0 V or Vcc/2} -body {
    set model [dict get [playtest::case_models bench_output] out30ma_split]
    set problems {}
    dict for {column vcc} $playtest::vccs {
        set points [wobbl::playback::test_points $model $vcc {low high}]
        set all [wobbl::playback::test_points $model $vcc {low high off}]
        if {[dict keys $points] ne {low high}} {
            lappend problems "$column: states [dict keys $points]"
            continue
        }
        foreach state {low high} {
            if {[dict get $points $state] ne [dict get $all $state]} {
                lappend problems "$column $state: the points change with the off state"
            }
            foreach mv [list 0 [expr {$vcc / 2}]] {
                if {$mv in [dict get $points $state]} {
                    lappend problems "$column $state: a point at $mv mV"
                }
            }
        }
        foreach problem [playtest::last_points $model $points $vcc \
                {pulldown low pullup high gnd_clamp {low high} power_clamp {low high}}] {
            lappend problems "$column $problem"
        }
    }
    set problems
} -result {}

test playback-points-refuses {a table that the states need and the model lacks, a table no state uses, or a wrong state fails} -body {
    set input [dict get [playtest::case_models bench_input] in]
    set output [dict get [playtest::case_models bench_output] out30ma_split]
    set no_clamp [dict replace [playtest::model] tables [dict remove [dict get [playtest::model] tables] power_clamp]]
    list [testing::error_of {wobbl::playback::test_points $no_clamp 3300 {low high off}}] \
        [testing::error_of {wobbl::playback::test_points $input 3300 {low high}}] \
        [testing::error_of {wobbl::playback::test_points $output 3300 {off}}] \
        [testing::error_of {wobbl::playback::test_points $output 3300 {low up}}] \
        [testing::error_of {wobbl::playback::test_points $output 3300 {low low}}] \
        [testing::error_of {wobbl::playback::test_points $output 3300 {}}]
} -result {{wobbl: model synthetic has no power_clamp table, which the low, high, off states need} {wobbl: model in has no pulldown table, which the low, high states need} {wobbl: model out30ma_split has a pulldown table, which none of the off states uses} {wobbl: the states to test are low, high or off, each once, not 'low up'} {wobbl: the states to test are low, high or off, each once, not 'low low'} {wobbl: the states to test are low, high or off, each once, not ''}}

test playback-suffixes {one model prints plain figures; two models print the part after the last _, which must exist and differ} -body {
    set output [playtest::case_models bench_output]
    set input [playtest::case_models bench_input]
    list [wobbl::playback::suffixes $input] [wobbl::playback::suffixes $output] \
        [wobbl::playback::suffixes [dict create a_b_split {} a_b_combined {}]] \
        [testing::error_of {wobbl::playback::suffixes [dict create out_split {} plain {}]}] \
        [testing::error_of {wobbl::playback::suffixes [dict create out_split {} out_ {}]}] \
        [testing::error_of {wobbl::playback::suffixes [dict create a_split {} b_split {}]}]
} -result {{in {}} {out30ma_split _split out30ma_combined _combined} {a_b_split _split a_b_combined _combined} {wobbl: model plain of a file with 2 models has no part after a _ to name its figures by} {wobbl: model out_ of a file with 2 models has no part after a _ to name its figures by} {wobbl: models a_split and b_split would both print their figures as *_split}}

# hand-made sweeps of the low and high states: the netlist's pad current, and
# rail currents that split it between IOVDD and IOVSS
proc ::playtest::sweeps {pad iovdd iovss} {
    set curves [dict create]
    foreach state {low high} {
        foreach quantity {pad iovdd iovss} {
            dict set curves $state $quantity [dict get [set $quantity] $state]
        }
    }
    return $curves
}

test playback-judge-combined {a combined model's rails count where the opposite clamp is off and go to the rail gap elsewhere} -body {
    # Netlist: the low state at 5 and 1005 mV returns through IOVSS and at 4005 mV
    # (past Vcc) 30 mA through the POWER clamp to IOVDD; the high state at 5 and
    # 1005 mV returns through IOVDD and at -1005 mV 20 mA through the GND clamp to
    # IOVSS. The peak inside the rails is 20 mA in each state.
    set netlist [playtest::sweeps \
        {low {5 0.010 1005 0.020 4005 0.060} high {-1005 -0.050 5 -0.020 1005 -0.010}} \
        {low {5 0 1005 0 4005 0.030} high {-1005 -0.030 5 -0.020 1005 -0.010}} \
        {low {5 0.010 1005 0.020 4005 0.030} high {-1005 -0.020 5 0 1005 0}}]
    set points {low {5 1005 4005} high {-1005 5 1005}}
    # a combined playback: the pad right to 0.2 mA (1%), each clamp current on the
    # rail of the driver that carries it (150% at 4005 mV, 100% at -1005 mV)
    set combined [playtest::sweeps \
        {low {5 0.0102 1005 0.020 4005 0.060} high {-1005 -0.050 5 -0.020 1005 -0.010}} \
        {low {5 0 1005 0 4005 0} high {-1005 -0.050 5 -0.020 1005 -0.010}} \
        {low {5 0.0102 1005 0.020 4005 0.060} high {-1005 0 5 0 1005 0}}]
    # the same with 1.6 mA (8%) on the wrong rail in the low state at 5 mV, where
    # the opposite clamp carries nothing
    set misplaced [dict replace $combined]
    dict set misplaced low iovdd {5 0.0016 1005 0 4005 0}
    dict set misplaced low iovss {5 0.0086 1005 0.020 4005 0.060}
    set found {}
    foreach {label played} [list right $combined misplaced $misplaced] {
        foreach name {out30ma_combined out30ma_split} {
            set judged [wobbl::playback::judge $name $points $netlist $played 3300]
            set error [dict get $judged error]
            set gap [expr {[dict exists $judged rail_gap] ? [format "rail gap %.1f %s %s %d" \
                [dict get $judged rail_gap error] [dict get $judged rail_gap quantity] \
                [dict get $judged rail_gap state] [dict get $judged rail_gap mv]] : "no rail gap"}]
            lappend found [format "%s %s %.3f %s, %s" $label $name [dict get $error error] [dict get $error quantity] $gap]
        }
    }
    lappend found [lindex [wobbl::playback::judge_lines out30ma_combined typ \
        [wobbl::playback::judge out30ma_combined $points $netlist $combined 3300]] end]
} -result {{right out30ma_combined 1.000 pad, rail gap 150.0 iovdd low 4005} {right out30ma_split 150.000 iovdd, no rail gap} {misplaced out30ma_combined 8.000 iovdd, rail gap 150.0 iovdd low 4005} {misplaced out30ma_split 150.000 iovdd, no rail gap} {note: model out30ma_combined, typ, rail gap: where the opposite clamp conducts, the rails are not judged; the worst rail error there is 150.000% in the iovdd current, low state at 4.005 V}}

test playback-combined-points {a combined model's rails are judged in the low state up to Vcc and the high state from 0 V} -body {
    wobbl::playback::combined_points {low {-5 3300 3305} high {-5 0 3305}} 3300
} -result {{low {-5 3300} high {0 3305}} {low 3305 high -5}}

test playback-judge-worst {the figure of a split model is the worst of its pad and rail currents, in both orders} -body {
    set netlist [playtest::sweeps {low {5 0.010 1005 0.020} high {5 -0.020 1005 -0.010}} \
        {low {5 0.002 1005 0.004} high {5 -0.020 1005 -0.010}} \
        {low {5 0.008 1005 0.016} high {5 0 1005 0}}]
    set points {low {5 1005} high {5 1005}}
    set found {}
    # pad 0.8 mA (4%) off at 1005 mV high and IOVDD 0.6 mA (3%), then 0.6 mA and 0.8 mA
    foreach {pad_error rail_error} {0.0008 0.0006 0.0006 0.0008} {
        set played [playtest::sweeps [dict create low {5 0.010 1005 0.020} high [list 5 -0.020 1005 [expr {-0.010 + $pad_error}]]] \
            [dict create low {5 0.002 1005 0.004} high [list 5 -0.020 1005 [expr {-0.010 + $rail_error}]]] \
            {low {5 0.008 1005 0.016} high {5 0 1005 0}}]
        set judged [wobbl::playback::judge out30ma_split $points $netlist $played 3300]
        lappend found [format "%.3f %s %s %d" [dict get $judged error error] [dict get $judged error quantity] \
            [dict get $judged error state] [dict get $judged error mv]]
    }
    set found
} -result {{4.000 pad high 1005} {4.000 iovdd high 1005}}

test playback-judge-refuses {a sweep without one of the three currents fails} -body {
    set netlist [playtest::sweeps {low {5 0.010} high {5 -0.020}} {low {5 0.002} high {5 -0.020}} {low {5 0.008} high {5 0}}]
    set played [dict remove $netlist high]
    dict set played high [dict create pad {5 -0.020} iovdd {5 -0.020}]
    testing::error_of {wobbl::playback::judge out_split {low 5 high 5} $netlist $played 3300}
} -result {wobbl: the played sweep of the high state has no iovss current}

# a hand-made netlist sweep of the off state as a run's result, p2c at each pad voltage
proc ::playtest::receiver_result {levels {names {v-sweep i(vpad) i(viovdd) i(viovss) v(p2c)}}} {
    set rows {}
    foreach {mv level} $levels {
        set row [list [expr {$mv / 1000.0}] -1e-9 0.5e-9 0.5e-9 $level]
        lappend rows [lrange $row 0 [llength $names]-1]
    }
    return [dict create dir hand dumps [dict create iv.dat [dict create names $names rows $rows]]]
}

test playback-vin {each threshold's gap to the netlist's 10% or 90% crossing, just past and just inside 0 and 100 mV} -body {
    set model [dict get [playtest::case_models bench_input] in]
    set found {}
    # 0.12012 V and 0.11988 V of 1.2 V are 10.01% and 9.99%; 1.07988 V and 1.08012 V are 89.99% and 90.01%
    foreach {low high} {0.12012 1.07988 0.11988 1.08012} {
        set result [playtest::receiver_result [list 450 0.0 555 0.0 560 $low 565 0.6 615 0.7 620 $high 625 1.2 720 1.2]]
        set levels [dict get [wobbl::playback::read_curves $result 1] p2c]
        set figures [wobbl::playback::vin_figures $model $levels 1.2]
        lappend found [format "%d %.4f %.5f %d %.4f %.5f" [dict get $figures vinl mv] [dict get $figures vinl pct] \
            [dict get $figures vinl gap] [dict get $figures vinh mv] [dict get $figures vinh pct] [dict get $figures vinh gap]]
    }
    # thresholds 100.005 mV and 99.995 mV away from the crossings at 560.00125 and 619.99842 mV
    set result [playtest::receiver_result {455 0.0 460 0.0 555 0.0 560 0.11988 565 0.6 615 0.7 620 1.08012 625 1.2 715 1.2 720 1.2}]
    set levels [dict get [wobbl::playback::read_curves $result 1] p2c]
    foreach {vinl vinh} {0.455 0.720 0.460 0.715} {
        set figures [wobbl::playback::vin_figures [dict replace $model vinl $vinl vinh $vinh] $levels 1.2]
        lappend found [format "%.5f %.5f" [dict get $figures vinl gap] [dict get $figures vinh gap]]
    }
    set found
} -result {{560 10.0100 -0.00500 620 89.9900 -0.00500} {560 9.9900 0.00125 620 90.0100 0.00158} {105.00125 100.00158} {100.00125 95.00158}}

test playback-vin-crossing {a p2c that starts above the level or never reaches it fails} -body {
    list [testing::error_of {wobbl::playback::receiver_crossing {0 0.2 5 0.3} 0.12}] \
        [testing::error_of {wobbl::playback::receiver_crossing {0 0.0 5 0.1} 0.12}] \
        [testing::error_of {wobbl::playback::receiver_crossing {0 0.0} 0.12}] \
        [format %.4f [wobbl::playback::receiver_crossing {5 0.0 0 0.0 10 1.2} 1.08]]
} -result {{wobbl: p2c is already at 0.2000 V, above 0.1200 V, at the first pad voltage 0.000 V} {wobbl: p2c never rises to 0.1200 V on the netlist sweep} {wobbl: the netlist sweep has 1 p2c points} 9.5000}

test playback-vin-refuses {a missing p2c column, a Vinl off the 5 mV grid, a Vinh outside the sweep, no Vinh or no VDD fails} -body {
    set model [dict get [playtest::case_models bench_input] in]
    set levels {555 0.0 560 0.1 565 0.6 620 1.1}
    set result [playtest::receiver_result {560 0.1 620 1.1} {v-sweep i(vpad) i(viovdd) i(viovss)}]
    list [testing::error_of {wobbl::playback::read_curves $result 1}] \
        [testing::error_of {wobbl::playback::vin_figures [dict replace $model vinl 0.5625] $levels 1.2}] \
        [testing::error_of {wobbl::playback::vin_figures [dict replace $model vinl 0.563] $levels 1.2}] \
        [testing::error_of {wobbl::playback::vin_figures [dict replace $model vinh 0.630] $levels 1.2}] \
        [testing::error_of {wobbl::playback::vin_figures [dict remove $model vinh] $levels 1.2}] \
        [testing::error_of {wobbl::playback::vin_figures $model $levels {}}]
} -result {{wobbl: no v(p2c) column in hand} {wobbl: the Vinl of model in, 0.5625 V, is off the 5 mV grid of the bench's sweep} {wobbl: the Vinl of model in, 0.563 V, is off the 5 mV grid of the bench's sweep} {wobbl: the netlist sweep has no p2c at the Vinh of model in, 0.63 V} {wobbl: model in has no Vinh} {wobbl: VDD must be a positive number of volts, not ''}}

test playback-curves {a bench sweep is read by millivolt as current into the pad and through each rail, with p2c where asked} -body {
    set result [playtest::receiver_result {-5 0.01 0 0.02 5 0.03}]
    list [wobbl::playback::read_curves $result] [dict get [wobbl::playback::read_curves $result 1] p2c]
} -result {{pad {-5 1e-9 0 1e-9 5 1e-9} iovdd {-5 0.5e-9 0 0.5e-9 5 0.5e-9} iovss {-5 0.5e-9 0 0.5e-9 5 0.5e-9}} {-5 0.01 0 0.02 5 0.03}}

test playback-curves-refuses {a sweep without a current column, off the 5 mV grid, garbled or empty fails} -body {
    set names {v-sweep i(vpad) i(viovdd) i(viovss)}
    set found {}
    foreach {dump} [list \
            [dict create names {v-sweep i(vpad) i(viovdd)} rows {{0 0 0}}] \
            [dict create names $names rows {{0.0025 0 0 0}}] \
            [dict create names $names rows {{0.005 0 0 0} {0.010 0 0}}] \
            [dict create names $names rows {{0.005 0 0 O.1}}] \
            [dict create names $names rows {}] \
            [dict create names $names]] {
        lappend found [testing::error_of {wobbl::playback::read_curves [dict create dir hand dumps [dict create iv.dat $dump]]}]
    }
    set found
} -result {{wobbl: no i(viovss) column in hand} {wobbl: sweep point 0.0025 V is off the 5 mV grid in hand} {wobbl: the iv.dat dump of hand is garbled: a row has 3 fields} {wobbl: the iv.dat dump of hand is garbled: it holds the field 'O.1'} {wobbl: the iv.dat dump of hand holds no rows} {wobbl: no iv.dat dump with names and rows in hand}}
