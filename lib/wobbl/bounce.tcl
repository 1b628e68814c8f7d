# Ground bounce measures

namespace eval ::wobbl::bounce {
    variable multiplier 6364136223846793005
    variable increment 1442695040888963407
    variable modulus [expr {2 ** 64}]
    variable unit [expr {2.0 ** 53}]
}

proc ::wobbl::bounce::positive {what value} {
    if {![::wobbl::is_number $value] || $value <= 0} {
        ::wobbl::fail "$what must be a positive number, not '$value'"
    }
}

# Refuse a leading zero, because expr reads 010 as octal.
proc ::wobbl::bounce::whole {what value least} {
    if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value < $least} {
        ::wobbl::fail "$what must be a whole number of at least $least, not '$value'"
    }
}

proc ::wobbl::bounce::numbers {what values least} {
    if {![string is list $values]} {
        ::wobbl::fail "$what is not a list of numbers"
    }
    if {[llength $values] < $least} {
        ::wobbl::fail "$what holds [llength $values] values, fewer than $least"
    }
    set index 0
    foreach value $values {
        if {![::wobbl::is_number $value]} {
            ::wobbl::fail "$what has the value '$value' at index $index"
        }
        incr index
    }
}

# check a waveform: numbers, one value per time, times rising
proc ::wobbl::bounce::series {what times values} {
    numbers "the times of $what" $times 2
    numbers $what $values 2
    if {[llength $times] != [llength $values]} {
        ::wobbl::fail "$what has [llength $values] values for [llength $times] times"
    }
    set previous [lindex $times 0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set time [lindex $times $i]
        if {$time <= $previous} {
            ::wobbl::fail "the times of $what do not increase at sample $i ($previous s, then $time s)"
        }
        set previous $time
    }
}

# the time and the asked columns of a run's dump, by vector name
proc ::wobbl::bounce::columns {result dump names} {
    if {[catch {dict size $result}] || ![dict exists $result dir]} {
        ::wobbl::fail "a run result without its folder cannot give the $dump dump"
    }
    set place [dict get $result dir]
    if {![dict exists $result dumps $dump]} {
        ::wobbl::fail "$place has no $dump dump"
    }
    set table [dict get $result dumps $dump]
    if {[catch {dict size $table}] || ![dict exists $table names] || ![dict exists $table rows]} {
        ::wobbl::fail "the $dump dump of $place is garbled: it has no names or no rows"
    }
    set present [dict get $table names]
    if {[lindex $present 0] ne "time"} {
        ::wobbl::fail "the $dump dump of $place does not begin with a time column (it has $present)"
    }
    if {![string is list $names] || [llength $names] == 0} {
        ::wobbl::fail "no vector of the $dump dump of $place is asked for"
    }

    # find each column once
    set indices [dict create]
    foreach name [concat time $names] {
        if {[dict exists $indices $name]} {
            continue
        }
        set found [lsearch -all -exact $present $name]
        if {[llength $found] == 0} {
            ::wobbl::fail "the $dump dump of $place has no column $name (it has $present)"
        }
        if {[llength $found] > 1} {
            ::wobbl::fail "the $dump dump of $place has the column $name [llength $found] times"
        }
        dict set indices $name [lindex $found 0]
    }

    # read the rows
    set columns [dict map {name index} $indices {list}]
    set number 0
    set previous ""
    foreach row [dict get $table rows] {
        incr number
        if {![string is list $row] || [llength $row] != [llength $present]} {
            set count [expr {[string is list $row] ? [llength $row] : "unreadable"}]
            ::wobbl::fail "the $dump dump of $place is garbled: row $number has $count fields, not [llength $present]"
        }
        foreach field $row {
            if {![::wobbl::is_number $field]} {
                ::wobbl::fail "the $dump dump of $place is garbled: row $number has the field '$field'"
            }
        }
        set time [lindex $row 0]
        if {$previous ne "" && $time <= $previous} {
            ::wobbl::fail "the $dump dump of $place is garbled: its time does not increase at row $number"
        }
        set previous $time
        dict for {name index} $indices {
            dict lappend columns $name [lindex $row $index]
        }
    }
    if {$number < 2} {
        ::wobbl::fail "the $dump dump of $place holds $number rows, fewer than two"
    }
    return $columns
}

# the largest excursion from a baseline, with its sign; the first is kept on a tie
proc ::wobbl::bounce::peak {times values baseline} {
    series "the waveform" $times $values
    if {![::wobbl::is_number $baseline]} {
        ::wobbl::fail "the baseline must be a number, not '$baseline'"
    }
    set found ""
    foreach time $times value $values {
        set excursion [expr {$value - $baseline}]
        if {$found eq "" || abs($excursion) > [dict get $found magnitude]} {
            set found [dict create value $excursion magnitude [expr {abs($excursion)}] time $time]
        }
    }
    return $found
}

# the largest slope over a window from each sample at or after the start
proc ::wobbl::bounce::slope_peak {times values start window} {
    series "the waveform" $times $values
    if {![::wobbl::is_number $start]} {
        ::wobbl::fail "the start of the slope search must be a number, not '$start'"
    }
    positive "the slope window" $window

    # Compare times to a millionth of the window, because the dump's times are
    # printed to eight digits and a time plus the window rounds.
    set tiny [expr {1e-6 * $window}]
    set last [expr {[llength $times] - 1}]
    set end [lindex $times end]
    set j 0
    set found ""
    for {set i 0} {$i <= $last} {incr i} {
        set time [lindex $times $i]
        if {$time < $start - $tiny} {
            continue
        }
        set later [expr {$time + $window}]
        if {$later > $end + $tiny} {
            break
        }

        # read the waveform a window later
        while {$j < $last - 1 && [lindex $times $j+1] < $later} {
            incr j
        }
        set t0 [lindex $times $j]
        set t1 [lindex $times $j+1]
        set share [expr {min(1.0, double($later - $t0) / ($t1 - $t0))}]
        set value [expr {[lindex $values $j] * (1.0 - $share) + [lindex $values $j+1] * $share}]

        set slope [expr {double($value - [lindex $values $i]) / $window}]
        if {$found eq "" || $slope > [dict get $found slope]} {
            set found [dict create slope $slope time $time]
        }
    }
    if {$found eq ""} {
        ::wobbl::fail "no sample from $start s has a window of $window s after it inside the record,\
            which runs from [lindex $times 0] s to $end s"
    }
    return $found
}

# the sum of copies of a waveform, each delayed, on its own time axis
proc ::wobbl::bounce::shifted_sum {times values delays} {
    series "the waveform" $times $values
    numbers "the delays" $delays 1
    foreach delay $delays {
        if {$delay < 0} {
            ::wobbl::fail "a delay must not be negative, not $delay"
        }
    }

    # hold the first value before the record starts
    set last [expr {[llength $times] - 1}]
    set first [lindex $times 0]
    set sums [lrepeat [llength $times] 0.0]
    foreach delay $delays {
        set j 0
        for {set i 0} {$i <= $last} {incr i} {
            set earlier [expr {[lindex $times $i] - $delay}]
            if {$earlier <= $first} {
                set value [lindex $values 0]
            } else {
                while {$j < $last - 1 && [lindex $times $j+1] < $earlier} {
                    incr j
                }
                set t0 [lindex $times $j]
                set share [expr {double($earlier - $t0) / ([lindex $times $j+1] - $t0)}]
                set value [expr {[lindex $values $j] * (1.0 - $share) + [lindex $values $j+1] * $share}]
            }
            lset sums $i [expr {[lindex $sums $i] + $value}]
        }
    }
    return $sums
}

# Method A: N drivers at one driver's peak di/dt through the pins
proc ::wobbl::bounce::method_a {slope count inductance} {
    positive "the peak di/dt" $slope
    whole "the driver count" $count 1
    positive "the inductance" $inductance
    return [expr {$count * $slope * $inductance}]
}

# Method A of one trial: the peak di/dt of the delayed copies summed
proc ::wobbl::bounce::method_a_trial {times current delays inductance start window} {
    positive "the inductance" $inductance
    set found [slope_peak $times [shifted_sum $times $current $delays] $start $window]
    if {[dict get $found slope] <= 0} {
        ::wobbl::fail "the summed current never rises after $start s, so Method A has no peak di/dt"
    }
    return [dict create value [expr {$inductance * [dict get $found slope]}] \
        slope [dict get $found slope] time [dict get $found time]]
}

# Method C: the first v where L N di/dt(v) falls to v on the stepped curve
proc ::wobbl::bounce::solve_c {curve inductance count} {
    positive "the inductance" $inductance
    whole "the driver count" $count 1
    if {![string is list $curve] || [llength $curve] < 2} {
        ::wobbl::fail "the Method C curve needs two or more points"
    }

    # check the points
    set index 0
    set previous ""
    foreach point $curve {
        if {![string is list $point] || [llength $point] != 2
                || ![::wobbl::is_number [lindex $point 0]] || ![::wobbl::is_number [lindex $point 1]]} {
            ::wobbl::fail "point $index of the Method C curve is not a step and a di/dt: '$point'"
        }
        lassign $point v didt
        if {$index == 0 && $v != 0} {
            ::wobbl::fail "the Method C curve must begin at a step of 0 V, not $v V"
        }
        if {$previous ne "" && $v <= $previous} {
            ::wobbl::fail "the steps of the Method C curve do not increase at point $index ($previous V, then $v V)"
        }
        if {$didt < 0} {
            ::wobbl::fail "point $index of the Method C curve has a negative di/dt of $didt A/s"
        }
        set previous $v
        incr index
    }

    # find the first sign change of g(v) = L N di/dt(v) - v
    set gain [expr {$inductance * $count}]
    set before ""
    foreach point $curve {
        lassign $point v didt
        set g [expr {$gain * $didt - $v}]
        if {$g <= 0} {
            if {$before eq "" || $g == 0} {
                return [dict create status root v $v didt $didt]
            }
            lassign $before v0 didt0 g0
            set share [expr {double($g0) / ($g0 - $g)}]
            return [dict create status root v [expr {$v0 + $share * ($v - $v0)}] \
                didt [expr {$didt0 + $share * ($didt - $didt0)}]]
        }
        set before [list $v $didt $g]
    }
    lassign [lindex $curve end] v didt
    return [dict create status miss last_v $v last_didt $didt]
}

# equal bins from the least to the greatest value
proc ::wobbl::bounce::bin_edges {values count} {
    numbers "the values to bin" $values 1
    whole "the bin count" $count 1
    set least [tcl::mathfunc::min {*}$values]
    set most [tcl::mathfunc::max {*}$values]

    # give equal values one bin around them
    if {$least == $most} {
        set width [expr {$least == 0 ? 1e-6 : 1e-3 * abs($least)}]
        return [list [expr {$least - $width / 2.0}] [expr {$least + $width / 2.0}]]
    }

    set width [expr {double($most - $least) / $count}]
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lappend edges [expr {$least + $i * $width}]
    }
    lappend edges [expr {double($most)}]
    return $edges
}

# counts per bin; a bin holds its left edge, and the last also its right
proc ::wobbl::bounce::histogram {values edges} {
    numbers "the values of the histogram" $values 0
    numbers "the bin edges" $edges 2
    for {set i 1} {$i < [llength $edges]} {incr i} {
        if {[lindex $edges $i] <= [lindex $edges $i-1]} {
            ::wobbl::fail "the bin edges do not increase at edge $i ([lindex $edges $i-1], then [lindex $edges $i])"
        }
    }
    set bins [expr {[llength $edges] - 1}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        if {$value < [lindex $edges 0] || $value > [lindex $edges end]} {
            ::wobbl::fail "the value $value lies outside the bins, [lindex $edges 0] to [lindex $edges end]"
        }
        set bin [expr {$bins - 1}]
        while {$value < [lindex $edges $bin]} {
            incr bin -1
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# one text line per bin: its edges and a bar of its count
proc ::wobbl::bounce::histogram_lines {values edges unit} {
    if {[string trim $unit] eq ""} {
        ::wobbl::fail "a histogram needs the unit of its values"
    }
    set lines {}
    foreach count [histogram $values $edges] left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        lappend lines [format "%11s %s to %11s %s %4d %s" [format %.6g $left] $unit \
            [format %.6g $right] $unit $count [string repeat # $count]]
    }
    return $lines
}

# uniform draws in [low, high) from a 64-bit linear congruential generator
proc ::wobbl::bounce::delays {seed count low high} {
    variable multiplier
    variable increment
    variable modulus
    variable unit
    whole "the seed" $seed 0
    if {$seed >= $modulus} {
        ::wobbl::fail "the seed must be below 2**64, not $seed"
    }
    whole "the delay count" $count 1
    foreach {what value} [list "the least delay" $low "the delay bound" $high] {
        if {![::wobbl::is_number $value]} {
            ::wobbl::fail "$what must be a number, not '$value'"
        }
    }
    if {$low >= $high} {
        ::wobbl::fail "the least delay $low must lie below the delay bound $high"
    }

    # Draw again when the product rounds up to the bound, because the range is
    # open at the top.
    set state $seed
    set draws {}
    while {[llength $draws] < $count} {
        set state [expr {($multiplier * $state + $increment) % $modulus}]
        set share [expr {($state >> 11) / $unit}]
        set draw [expr {$low + $share * ($high - $low)}]
        if {$draw < $high} {
            lappend draws $draw
        }
    }
    return $draws
}

proc ::wobbl::bounce::median {values} {
    numbers "the values of the median" $values 1
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# the largest value and its index; the first is kept on a tie
proc ::wobbl::bounce::greatest {values} {
    numbers "the values to pick the greatest from" $values 1
    set index 0
    set found 0
    foreach value $values {
        if {$value > [lindex $values $found]} {
            set found $index
        }
        incr index
    }
    return [dict create value [lindex $values $found] index $found]
}

# the N = 1 check: the ring's bounce against L / 2 times the pins' peak di/dt
proc ::wobbl::bounce::second_calculation {times bounce current inductance start window} {
    positive "the inductance" $inductance
    set measured [peak $times $bounce [lindex $bounce 0]]
    if {[dict get $measured magnitude] == 0} {
        ::wobbl::fail "the bounce never leaves its first value, so the second calculation has nothing to compare"
    }
    set slope [dict get [slope_peak $times $current $start $window] slope]
    set calculated [expr {$inductance / 2.0 * $slope}]
    if {$calculated <= 0} {
        ::wobbl::fail "the ground pins' current never rises after $start s, so the second calculation gives no bounce"
    }

    # Divide by the calculation, whose inductance is the study's own constant,
    # so that a doubled inductance in the deck shows as 100%.
    set value [dict get $measured value]
    return [dict create bounce $value calculated $calculated \
        error_pct [expr {100.0 * abs($value - $calculated) / $calculated}]]
}
