# I-V tables

namespace eval ::wobbl::iv {
    # sweep grid in mV; pad-referenced tables span -3.6 V to 7.2 V, the
    # Vcc-relative ones -4.2 V to 7.2 V so that every corner's pad range is inside
    variable step 10
    variable sweep {-4200 7800}
    variable pad_range {-3600 7200}
    variable rail_range {-4200 7200}
    variable bound 0.005
    variable floor 2e-3
    variable rows_max 100
    variable tables {pulldown pullup gnd_clamp power_clamp}
    # which tables carry a state's current, with the axis each reads
    variable states {
        low  {pulldown pad gnd_clamp pad power_clamp rail}
        high {pullup rail gnd_clamp pad power_clamp rail}
        off  {gnd_clamp pad power_clamp rail}
    }
}

# the millivolt points of a range
proc ::wobbl::iv::grid {range} {
    variable step
    lassign $range low high
    set points {}
    for {set mv $low} {$mv <= $high} {incr mv $step} {
        lappend points $mv
    }
    return $points
}

# the interval of a sorted axis that holds x, or an end interval past either end
proc ::wobbl::iv::segment {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x <= [lindex $xs 0]} {
        return 0
    }
    if {$x >= [lindex $xs end]} {
        return [expr {$high - 1}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# linear interpolation with linear extension of the end segments, as ngspice's pwl()
proc ::wobbl::iv::interp {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        ::wobbl::fail "a table needs two or more rows and one value per row"
    }
    set low [segment $xs $x]
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $low+1]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $low+1]
    return [expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}]
}

# the same at many sorted points, in one pass
proc ::wobbl::iv::resample {xs ys points} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        ::wobbl::fail "a table needs two or more rows and one value per row"
    }
    set values {}
    set segment 0
    foreach x $points {
        while {$segment < $count - 2 && $x > [lindex $xs $segment+1]} {
            incr segment
        }
        set x0 [lindex $xs $segment]
        set x1 [lindex $xs $segment+1]
        set y0 [lindex $ys $segment]
        set y1 [lindex $ys $segment+1]
        lappend values [expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}]
    }
    return $values
}

# one evaluation routine: a state's pad current from the tables of one column
proc ::wobbl::iv::state_current {tables column state vcc pad} {
    variable states
    set total 0.0
    foreach {table axis} [dict get $states $state] {
        set x [expr {$axis eq "pad" ? $pad : $vcc - $pad}]
        set total [expr {$total + [interp [dict get $tables $table axis] [dict get $tables $table $column] $x]}]
    }
    return $total
}

# the same over a sorted list of pad voltages
proc ::wobbl::iv::state_curve {tables column state vcc pads} {
    variable states
    set total [lrepeat [llength $pads] 0.0]
    foreach {table axis} [dict get $states $state] {
        set points [expr {$axis eq "pad" ? $pads : [lreverse [lmap pad $pads {expr {$vcc - $pad}}]]}]
        set values [resample [dict get $tables $table axis] [dict get $tables $table $column] $points]
        if {$axis ne "pad"} {
            set values [lreverse $values]
        }
        set total [lmap sum $total value $values {expr {$sum + $value}}]
    }
    return $total
}

# value of a raw sweep at a grid voltage
proc ::wobbl::iv::raw_at {currents mv} {
    variable sweep
    variable step
    set index [expr {($mv - [lindex $sweep 0]) / $step}]
    if {$index < 0 || $index >= [llength $currents]} {
        ::wobbl::fail "the sweep holds no point at $mv mV"
    }
    return [lindex $currents $index]
}

# split pulldown, pullup, GND clamp and POWER clamp from the three states; an
# input cell has the three-stated state alone and gets the two clamp tables
proc ::wobbl::iv::separate {raw vccs} {
    variable pad_range
    variable rail_range
    set pads [grid $pad_range]
    set rails [grid $rail_range]
    set result [dict create]
    set driven [expr {[dict exists $raw [lindex [dict keys $vccs] 0] low]}]
    dict for {column vcc} $vccs {
        set off [dict get $raw $column off]
        set held [raw_at $off $vcc]
        set ground {}
        foreach mv $pads {
            lappend ground [expr {$mv <= $vcc ? [raw_at $off $mv] : $held}]
        }
        set power {}
        foreach x $rails {
            set mv [expr {$vcc - $x}]
            lappend power [expr {$mv <= $vcc ? 0.0 : [raw_at $off $mv] - $held}]
        }
        dict set result gnd_clamp axis $pads
        dict set result gnd_clamp $column $ground
        dict set result power_clamp axis $rails
        dict set result power_clamp $column $power
        if {!$driven} {
            continue
        }
        set low [dict get $raw $column low]
        set high [dict get $raw $column high]
        set pulldown {}
        foreach mv $pads {
            lappend pulldown [expr {[raw_at $low $mv] - [raw_at $off $mv]}]
        }
        set pullup {}
        foreach x $rails {
            set mv [expr {$vcc - $x}]
            lappend pullup [expr {[raw_at $high $mv] - [raw_at $off $mv]}]
        }
        dict set result pulldown axis $pads
        dict set result pulldown $column $pulldown
        dict set result pullup axis $rails
        dict set result pullup $column $pullup
    }
    return $result
}

# the combined model of an output-only cell: the enabled sweeps as they are,
# clamp current included, and zero clamp tables
proc ::wobbl::iv::combine {raw vccs} {
    variable pad_range
    variable rail_range
    set pads [grid $pad_range]
    set rails [grid $rail_range]
    set result [dict create]
    dict for {column vcc} $vccs {
        dict set result pulldown axis $pads
        dict set result pulldown $column [lmap mv $pads {raw_at [dict get $raw $column low] $mv}]
        dict set result gnd_clamp axis $pads
        dict set result gnd_clamp $column [lrepeat [llength $pads] 0.0]
        dict set result pullup axis $rails
        dict set result pullup $column [lmap x $rails {raw_at [dict get $raw $column high] [expr {$vcc - $x}]}]
        dict set result power_clamp axis $rails
        dict set result power_clamp $column [lrepeat [llength $rails] 0.0]
    }
    return $result
}

# The three-stated curve of an output-only cell, from its enabled sweeps:
# current that enters the pad in the high state and leaves through IOVSS, or
# in the low state and leaves through IOVDD, never passes the driving transistor.
proc ::wobbl::iv::rail_off {low_iovdd high_iovss} {
    if {[llength $low_iovdd] != [llength $high_iovss] || [llength $low_iovdd] == 0} {
        ::wobbl::fail "the rail currents of the low and high sweeps have [llength $low_iovdd] and\
            [llength $high_iovss] points"
    }
    return [lmap pullup_side $low_iovdd pulldown_side $high_iovss {expr {$pullup_side + $pulldown_side}}]
}

# The plan's reverse engineering, kept for comparison: the saturated driver is
# extended past each rail along its chord over the last volt inside, and the
# excess is taken as clamp current.
proc ::wobbl::iv::extrapolated_off {low high vcc} {
    variable sweep
    set inside [expr {$vcc - 1000}]
    foreach {name mv} [list low $inside low $vcc high 0 high 1000] {
        raw_at [set $name] $mv
    }
    set low_slope [expr {([raw_at $low $vcc] - [raw_at $low $inside]) / 1000.0}]
    set high_slope [expr {([raw_at $high 1000] - [raw_at $high 0]) / 1000.0}]
    set result {}
    foreach mv [grid $sweep] {
        if {$mv > $vcc} {
            lappend result [expr {[raw_at $low $mv] - ([raw_at $low $vcc] + $low_slope * ($mv - $vcc))}]
        } elseif {$mv < 0} {
            lappend result [expr {[raw_at $high $mv] - ([raw_at $high 0] + $high_slope * $mv)}]
        } else {
            lappend result 0.0
        }
    }
    return $result
}

# the largest distance of two sweeps inside the rails (0 V to Vcc) and outside,
# over the pad range; the first point is kept on a tie
proc ::wobbl::iv::distance {one other vcc} {
    variable pad_range
    set found [dict create inside 0.0 inside_at "" outside 0.0 outside_at ""]
    foreach mv [grid $pad_range] {
        set gap [expr {abs([raw_at $one $mv] - [raw_at $other $mv])}]
        set side [expr {$mv >= 0 && $mv <= $vcc ? "inside" : "outside"}]
        if {[dict get $found ${side}_at] eq "" || $gap > [dict get $found $side]} {
            dict set found $side $gap
            dict set found ${side}_at $mv
        }
    }
    return $found
}

# the largest difference of two models' tables inside the rails and outside,
# each table read at the pad voltages of the pad range
proc ::wobbl::iv::table_distance {one other column vcc} {
    variable pad_range
    set axes [dict create pulldown pad gnd_clamp pad pullup rail power_clamp rail]
    set found [dict create]
    dict for {table axis} $axes {
        foreach side {one other} {
            if {![dict exists [set $side] $table $column]} {
                ::wobbl::fail "the $side model has no $column column in its $table table"
            }
        }
        set inside 0.0
        set outside 0.0
        foreach mv [grid $pad_range] {
            set x [expr {$axis eq "pad" ? $mv : $vcc - $mv}]
            set gap [expr {abs([interp [dict get $one $table axis] [dict get $one $table $column] $x]
                - [interp [dict get $other $table axis] [dict get $other $table $column] $x])}]
            if {$mv >= 0 && $mv <= $vcc} {
                set inside [expr {max($inside, $gap)}]
            } else {
                set outside [expr {max($outside, $gap)}]
            }
        }
        dict set found $table [dict create inside $inside outside $outside]
    }
    return $found
}

# the error bound of a state at one corner: a share of the peak of the
# state's measured current inside the rails, or of 2 mA
proc ::wobbl::iv::state_bound {raw column state vcc} {
    variable bound
    variable floor
    set peak 0.0
    foreach mv [grid [list 0 $vcc]] {
        set peak [expr {max($peak, abs([raw_at [dict get $raw $column $state] $mv]))}]
    }
    return [expr {$bound * max($peak, $floor)}]
}

# keep only the given rows of a table
proc ::wobbl::iv::subset {table rows} {
    set kept [dict create axis $rows]
    set positions {}
    set axis [dict get $table axis]
    foreach row $rows {
        set position [lsearch -exact -integer -sorted $axis $row]
        if {$position < 0} {
            ::wobbl::fail "row $row mV is not on the table's axis"
        }
        lappend positions $position
    }
    dict for {key values} $table {
        if {$key eq "axis"} {
            continue
        }
        dict set kept $key [lmap position $positions {lindex $values $position}]
    }
    return $kept
}

# choose rows until every state's summed curve is within its bound on the raw sweep
proc ::wobbl::iv::reduce {raw full vccs} {
    variable states
    variable pad_range
    variable rows_max
    set tables [lmap table $::wobbl::iv::tables {expr {[dict exists $full $table] ? $table : [continue]}}]
    set pads [grid $pad_range]
    set rows [dict create]
    foreach table $tables {
        set axis [dict get $full $table axis]
        set start [list [lindex $axis 0] [lindex $axis end] 0]
        dict for {column vcc} $vccs {
            lappend start $vcc
        }
        dict set rows $table [lsort -integer -unique $start]
    }
    set bounds [dict create]
    dict for {column vcc} $vccs {
        foreach state [dict keys $states] {
            if {[dict exists $raw $column $state]} {
                dict set bounds $column $state [state_bound $raw $column $state $vcc]
            }
        }
    }
    # the full tables must add back to every sweep before any row is dropped
    foreach entry [sum_error $raw $full $vccs] {
        if {[dict get $entry worst] > [dict get $entry bound]} {
            ::wobbl::fail [format "the separated tables do not add back to the %s sweep at %s:\
                %.4f mA off at %.2f V, bound %.4f mA" [dict get $entry state] [dict get $entry column] \
                [expr {[dict get $entry worst] * 1e3}] [expr {[dict get $entry at] / 1000.0}] \
                [expr {[dict get $entry bound] * 1e3}]]
        }
    }
    while 1 {
        set reduced [dict create]
        foreach table $tables {
            dict set reduced $table [subset [dict get $full $table] [dict get $rows $table]]
        }
        set additions [dict create]
        set worst 0.0
        dict for {column vcc} $vccs {
            dict for {state bound} [dict get $bounds $column] {
                set curve [state_curve $reduced $column $state $vcc $pads]
                set measured [lmap mv $pads {raw_at [dict get $raw $column $state] $mv}]
                # add the worst point of each run of points past the bound
                set run_worst 0.0
                set run_point ""
                foreach mv $pads value $curve truth $measured {
                    set ratio [expr {abs($value - $truth) / $bound}]
                    set worst [expr {max($worst, $ratio)}]
                    if {$ratio > 1.0} {
                        if {$ratio > $run_worst} {
                            set run_worst $ratio
                            set run_point $mv
                        }
                    } elseif {$run_point ne ""} {
                        dict lappend additions $column [list $state $run_point]
                        set run_worst 0.0
                        set run_point ""
                    }
                }
                if {$run_point ne ""} {
                    dict lappend additions $column [list $state $run_point]
                }
            }
        }
        if {[dict size $additions] == 0} {
            break
        }
        dict for {column points} $additions {
            set vcc [dict get $vccs $column]
            foreach point $points {
                lassign $point state mv
                # refine the table whose own interpolation is furthest off here
                set choice ""
                set largest -1.0
                foreach {table axis} [dict get $states $state] {
                    set x [expr {$axis eq "pad" ? $mv : $vcc - $mv}]
                    set own [interp [dict get $reduced $table axis] [dict get $reduced $table $column] $x]
                    set true [interp [dict get $full $table axis] [dict get $full $table $column] $x]
                    if {abs($own - $true) > $largest} {
                        set largest [expr {abs($own - $true)}]
                        set choice [list $table $x]
                    }
                }
                lassign $choice table x
                # a row that the table already had cannot help: the tables do not add up
                if {$x in [dict get $reduced $table axis]} {
                    ::wobbl::fail "the reduction cannot meet the bound of the $state state at $column near $mv mV"
                }
                dict set rows $table [lsort -integer -unique [concat [dict get $rows $table] $x]]
            }
        }
        foreach table $tables {
            if {[llength [dict get $rows $table]] > 4 * $rows_max} {
                ::wobbl::fail "the $table table does not converge to\
                    [expr {100 * $::wobbl::iv::bound}]% of its state's peak current"
            }
        }
    }
    set reduced [prune $raw $full $reduced $vccs $bounds]
    foreach table $tables {
        set count [llength [dict get $reduced $table axis]]
        if {$count > $rows_max} {
            ::wobbl::fail "the $table table needs $count rows, more than $rows_max, to stay within\
                [expr {100 * $::wobbl::iv::bound}]% of its state's peak current"
        }
    }
    return $reduced
}

# drop each row whose neighbours alone keep every state within its bound
proc ::wobbl::iv::prune {raw full reduced vccs bounds} {
    variable states
    variable pad_range
    lassign $pad_range first last
    foreach table [dict keys $reduced] {
        set axis [dict get $reduced $table axis]
        set fixed [list [lindex $axis 0] [lindex $axis end] 0 {*}[dict values $vccs]]
        set index 1
        while {$index < [llength [dict get $reduced $table axis]] - 1} {
            set axis [dict get $reduced $table axis]
            set row [lindex $axis $index]
            if {$row in $fixed} {
                incr index
                continue
            }
            set left [lindex $axis $index-1]
            set right [lindex $axis $index+1]
            set trial [subset [dict get $full $table] [lreplace $axis $index $index]]
            set candidate [dict replace $reduced $table $trial]
            set keep 0
            dict for {column vcc} $vccs {
                dict for {state bound} [dict get $bounds $column] {
                    set axis_of [dict create {*}[dict get $states $state]]
                    if {![dict exists $axis_of $table]} {
                        continue
                    }
                    for {set x [expr {$left + 10}]} {$x < $right} {incr x 10} {
                        set mv [expr {[dict get $axis_of $table] eq "pad" ? $x : $vcc - $x}]
                        if {$mv < $first || $mv > $last} {
                            continue
                        }
                        set value [state_current $candidate $column $state $vcc $mv]
                        set truth [raw_at [dict get $raw $column $state] $mv]
                        if {abs($value - $truth) > $bound} {
                            set keep 1
                            break
                        }
                    }
                    if {$keep} break
                }
                if {$keep} break
            }
            if {$keep} {
                incr index
            } else {
                set reduced $candidate
            }
        }
    }
    return $reduced
}

# the table-sum test: tables reproduce each measured sweep within the bound
proc ::wobbl::iv::sum_error {raw reduced vccs} {
    variable pad_range
    variable states
    set pads [grid $pad_range]
    set report {}
    dict for {column vcc} $vccs {
        foreach state [dict keys $states] {
            if {![dict exists $raw $column $state]} {
                continue
            }
            set bound [state_bound $raw $column $state $vcc]
            set curve [state_curve $reduced $column $state $vcc $pads]
            set worst 0.0
            set where ""
            foreach mv $pads value $curve {
                set error [expr {abs($value - [raw_at [dict get $raw $column $state] $mv])}]
                if {$error > $worst} {
                    set worst $error
                    set where $mv
                }
            }
            lappend report [dict create column $column state $state worst $worst at $where bound $bound]
        }
    }
    return $report
}

proc ::wobbl::iv::state_inputs {pad corner state} {
    # an input cell has no driver: its pad is only ever undriven
    if {[dict exists $pad kind] && [dict get $pad kind] eq "input"} {
        if {$state ne "off"} {
            ::wobbl::fail "[dict get $pad cell] is an input cell, which has no $state state"
        }
        return ""
    }
    set vdd [dict get $corner vdd]
    switch -- $state {
        low {set levels [list 0 $vdd]}
        high {set levels [list $vdd $vdd]}
        off {set levels [list 0 0]}
        default {::wobbl::fail "unknown state $state"}
    }
    lassign $levels data enable
    set lines [list "vc2p c2p 0 $data"]
    if {[dict get $pad three_state]} {
        lappend lines "ven c2p_en 0 $enable"
    } elseif {$state eq "off"} {
        ::wobbl::fail "[dict get $pad cell] has no three-state"
    }
    return [join $lines \n]
}

# read a DC dump onto the sweep grid, as current into the pad
proc ::wobbl::iv::read_sweep {result} {
    variable sweep
    set dump [dict get $result dumps iv.dat]
    set rows [dict get $dump rows]
    set column [lsearch -exact [dict get $dump names] i(vpad)]
    if {$column < 1} {
        ::wobbl::fail "sweep in [dict get $result dir] has no i(vpad) column"
    }
    set expected [grid $sweep]
    if {[llength $rows] != [llength $expected]} {
        ::wobbl::fail "sweep in [dict get $result dir] has [llength $rows] points, not [llength $expected]"
    }
    set currents {}
    foreach row $rows mv $expected {
        set volts [lindex $row 0]
        set amps [lindex $row $column]
        if {abs($volts * 1000.0 - $mv) > 0.01} {
            ::wobbl::fail "sweep in [dict get $result dir] is off the grid at $volts V"
        }
        lappend currents [expr {-$amps}]
    }
    return $currents
}

# the receiver output along the sweep, on the grid
proc ::wobbl::iv::read_receiver {result} {
    variable sweep
    set dump [dict get $result dumps iv.dat]
    set column [lsearch -exact [dict get $dump names] v(p2c)]
    if {$column < 1} {
        ::wobbl::fail "sweep in [dict get $result dir] has no v(p2c) column"
    }
    set levels [lmap row [dict get $dump rows] {lindex $row $column}]
    if {[llength $levels] != [llength [grid $sweep]]} {
        ::wobbl::fail "sweep in [dict get $result dir] has [llength $levels] points"
    }
    return $levels
}

# Vinl: highest pad voltage with p2c below 10% of VDD at every corner;
# Vinh: lowest with p2c above 90% of VDD at every corner
proc ::wobbl::iv::thresholds {receiver vdds vccs} {
    variable sweep
    set pads [grid $sweep]
    set vinl ""
    set vinh ""
    dict for {column levels} $receiver {
        set vdd [dict get $vdds $column]
        set vcc [dict get $vccs $column]
        set low ""
        foreach mv $pads level $levels {
            if {$mv < 0} {
                continue
            }
            if {$mv > $vcc || $level >= 0.1 * $vdd} {
                break
            }
            set low $mv
        }
        set high ""
        foreach mv [lreverse $pads] level [lreverse $levels] {
            if {$mv > $vcc} {
                continue
            }
            if {$mv < 0 || $level <= 0.9 * $vdd} {
                break
            }
            set high $mv
        }
        if {$low eq "" || $high eq ""} {
            ::wobbl::fail "the receiver at $column does not switch between 0 and [expr {$vcc / 1000.0}] V"
        }
        set vinl [expr {$vinl eq "" ? $low : min($vinl, $low)}]
        set vinh [expr {$vinh eq "" ? $high : max($vinh, $high)}]
    }
    if {$vinl eq ""} {
        ::wobbl::fail "no receiver sweep to take Vinl and Vinh from"
    }
    return [dict create vinl $vinl vinh $vinh]
}

proc ::wobbl::iv::table_json {table} {
    set pairs [list axis_mv [::wobbl::jnumbers [dict get $table axis]]]
    foreach column {typ min max} {
        lappend pairs $column [::wobbl::jnumbers [dict get $table $column]]
    }
    return [::wobbl::jobject {*}$pairs]
}

proc ::wobbl::iv::read_table {object} {
    set table [dict create axis [dict get $object axis_mv]]
    foreach column {typ min max} {
        dict set table $column [dict get $object $column]
    }
    return $table
}

# the rail currents of a DC dump on the grid, as the current that leaves
# the cell through each I/O rail source
proc ::wobbl::iv::read_rails {result} {
    variable sweep
    set dump [dict get $result dumps iv.dat]
    set rails [dict create]
    foreach rail {iovdd iovss} {
        set column [lsearch -exact [dict get $dump names] i(v$rail)]
        if {$column < 1} {
            ::wobbl::fail "sweep in [dict get $result dir] has no i(v$rail) column"
        }
        dict set rails $rail [lmap row [dict get $dump rows] {lindex $row $column}]
    }
    if {[llength [dict get $rails iovdd]] != [llength [grid $sweep]]} {
        ::wobbl::fail "sweep in [dict get $result dir] has [llength [dict get $rails iovdd]] points"
    }
    return $rails
}

# the states swept for each kind of cell; forced is the forced-off netlist copy
proc ::wobbl::iv::swept_states {kind} {
    switch -- $kind {
        three-state - bidirectional {return {low high off}}
        output {return {low high forced}}
        input {return {off}}
    }
    ::wobbl::fail "no sweep is defined for a $kind cell"
}

proc ::wobbl::iv::tables_json {tables} {
    set pairs {}
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        if {[dict exists $tables $table]} {
            lappend pairs $table [table_json [dict get $tables $table]]
        }
    }
    return [::wobbl::jobject {*}$pairs]
}

proc ::wobbl::iv::row_counts {tables} {
    return [join [lmap table [dict keys $tables] {string cat $table " " [llength [dict get $tables $table axis]]}] {, }]
}

# the split of an output-only cell against its references, per corner
proc ::wobbl::iv::split_report {cell raw rails split combined vccs compare} {
    set lines [list "$cell: split and combined models, and the reverse-engineered three-stated curve" \
        "currents in mA; inside is 0 V to Vcc, outside the rest of -3.6 V to 7.2 V"]
    set pairs {}
    dict for {column vcc} $vccs {
        set forced [dict get $raw $column forced]
        set extrapolated [extrapolated_off [dict get $raw $column low] [dict get $raw $column high] $vcc]
        set record [dict create]
        dict set record rail [distance [dict get $raw $column off] $forced $vcc]
        dict set record extrapolated [distance $extrapolated $forced $vcc]
        if {$compare ne ""} {
            dict set record [lindex $compare 0] [distance [dict get [lindex $compare 1] $column] $forced $vcc]
        }
        set tables [table_distance $combined $split $column $vcc]
        lappend lines "$column (Vcc [format %.2f [expr {$vcc / 1000.0}]] V):"
        dict for {table gap} $tables {
            lappend lines [format "  combined less split, %-11s inside %9.4f, outside %9.4f" $table \
                [expr {[dict get $gap inside] * 1e3}] [expr {[dict get $gap outside] * 1e3}]]
        }
        dict for {name gap} $record {
            set labels {rail "rail-current curve" extrapolated "extrapolated curve"}
            set label [expr {[dict exists $labels $name] ? [dict get $labels $name] : "three-stated sweep of $name"}]
            lappend lines [format "  %-45s against the forced-off copy: inside %.6f at %.2f V, outside %.6f at %.2f V" \
                $label [expr {[dict get $gap inside] * 1e3}] [expr {[dict get $gap inside_at] / 1000.0}] \
                [expr {[dict get $gap outside] * 1e3}] [expr {[dict get $gap outside_at] / 1000.0}]]
        }
        set entries {}
        dict for {name gap} $record {
            lappend entries $name [::wobbl::jobject inside [dict get $gap inside] inside_mv [dict get $gap inside_at] \
                outside [dict get $gap outside] outside_mv [dict get $gap outside_at]]
        }
        set table_entries {}
        dict for {table gap} $tables {
            lappend table_entries $table [::wobbl::jobject inside [dict get $gap inside] outside [dict get $gap outside]]
        }
        lappend pairs $column [::wobbl::jobject against_forced_off [::wobbl::jobject {*}$entries] \
            combined_less_split [::wobbl::jobject {*}$table_entries]]
    }
    ::wobbl::json_write [::wobbl::build tables $cell.split.json] [::wobbl::jobject cell [::wobbl::jstring $cell] \
        columns [::wobbl::jobject {*}$pairs]]
    ::wobbl::write_text [::wobbl::build report split $cell.txt] "[join $lines \n]\n"
}

# run the DC sweeps and separate the tables
proc ::wobbl::sweep_iv {cell args} {
    set options [options sweep_iv $args {compare none}]
    set pad [pad $cell]
    set kind [dict get $pad kind]
    file delete -force {*}[lmap part {raw iv vin split} {build tables $cell.$part.json}] [build report split $cell.txt]
    kit::netlist_copy
    set states [iv::swept_states $kind]
    if {"forced" in $states} {
        set forced_off [kit::forced_off_copy]
        if {$cell ni [dict get $forced_off cells]} {
            fail "sweep_iv $cell: the forced-off copy holds no driver of $cell to hold off"
        }
    }
    set compare [dict get $options compare]
    if {$compare ne "none" && $kind ne "output"} {
        fail "sweep_iv $cell: -compare is for output-only cells"
    }
    set observed [expr {"p2c" in [dict get $pad pins]}]
    lassign $iv::sweep start stop
    set jobs {}
    set keys {}
    set vccs [dict create]
    set vdds [dict create]
    foreach name [corner_names] {
        set corner [corner $name]
        dict set vccs [dict get $corner column] [expr {round([dict get $corner iovdd] * 1000)}]
        dict set vdds [dict get $corner column] [dict get $corner vdd]
        foreach state $states {
            set vectors "i(vpad) i(viovdd) i(viovss)"
            if {$observed && $state eq "off"} {
                append vectors " v(p2c)"
            }
            set values [dict create TITLE "$cell $name iv-$state" DUT [deck::dut $pad] \
                START [expr {$start / 1000.0}] STOP [expr {$stop / 1000.0}] \
                STEP [expr {$iv::step / 1000.0}] VECTORS $vectors]
            if {$state eq "forced"} {
                dict set values INPUTS "vc2p c2p 0 0"
                dict set values NETLIST ".include ../../kit/[file tail [dict get $forced_off path]]"
            } else {
                dict set values INPUTS [iv::state_inputs $pad $corner $state]
            }
            lappend jobs [dict create label "$cell $name iv-$state" kind dc deck [deck::fill iv $corner $values] \
                dumps iv.dat]
            lappend keys [list [dict get $corner column] $state]
        }
    }
    set results [runner::run $jobs]
    set raw [dict create]
    set rails [dict create]
    set receiver [dict create]
    foreach key $keys result $results {
        dict set raw {*}$key [iv::read_sweep $result]
        dict set rails {*}$key [iv::read_rails $result]
        if {$observed && [lindex $key 1] eq "off"} {
            dict set receiver [lindex $key 0] [iv::read_receiver $result]
        }
    }

    # the three-stated curve of an output-only cell from its rail currents
    if {$kind eq "output"} {
        dict for {column vcc} $vccs {
            dict set raw $column off [iv::rail_off [dict get $rails $column low iovdd] \
                [dict get $rails $column high iovss]]
        }
    }

    set raw_pairs {}
    dict for {column sweeps} $raw {
        set state_pairs {}
        dict for {state currents} $sweeps {
            lappend state_pairs $state [jnumbers $currents]
        }
        lappend raw_pairs $column [jobject {*}$state_pairs]
    }
    json_write [build tables $cell.raw.json] [jobject \
        cell [jstring $cell] \
        vcc_mv [jobject {*}$vccs] \
        sweep_mv [jnumbers $iv::sweep] \
        raw [jobject {*}$raw_pairs]]
    if {$observed} {
        set thresholds [iv::thresholds $receiver $vdds $vccs]
        json_write [build tables $cell.vin.json] [jobject cell [jstring $cell] \
            vinl [expr {[dict get $thresholds vinl] / 1000.0}] vinh [expr {[dict get $thresholds vinh] / 1000.0}]]
        say "sweep_iv $cell: Vinl [dict get $thresholds vinl] mV, Vinh [dict get $thresholds vinh] mV"
    }

    # separate and reduce each model against the sweeps it models
    set modelled [dict map {column sweeps} $raw {
        dict filter $sweeps key low high off
    }]
    set full [iv::separate $modelled $vccs]
    set reduced [iv::reduce $modelled $full $vccs]
    set pairs [list cell [jstring $cell] vcc_mv [jobject {*}$vccs] tables [iv::tables_json $reduced]]
    say "sweep_iv $cell: rows [iv::row_counts $reduced]"
    if {$kind eq "output"} {
        set enabled [dict map {column sweeps} $raw {
            dict filter $sweeps key low high
        }]
        set combined [iv::combine $enabled $vccs]
        set combined_reduced [iv::reduce $enabled $combined $vccs]
        lappend pairs combined_tables [iv::tables_json $combined_reduced]
        say "sweep_iv $cell: combined model rows [iv::row_counts $combined_reduced]"
        set reference ""
        if {$compare ne "none"} {
            set path [build tables $compare.raw.json]
            if {![file exists $path]} {
                fail "sweep_iv $cell: -compare $compare needs $path; sweep $compare first"
            }
            set other [json_read $path]
            set reference [list $compare [dict map {column sweeps} [dict get $other raw] {
                if {![dict exists $sweeps off]} {
                    fail "sweep_iv $cell: $path holds no three-stated sweep at $column"
                }
                dict get $sweeps off
            }]]
        }
        iv::split_report $cell $raw $rails $full $combined $vccs $reference
        say "sweep_iv $cell: split against the forced-off copy in [build report split $cell.txt]"
    }
    json_write [build tables $cell.iv.json] [jobject {*}$pairs]
    return [build tables $cell.iv.json]
}
