# Ground bounce tests

namespace eval ::bouncetest {
    variable step 10e-12
    variable folder build/runs/ring0001
    variable names {time v(vss_quiet) i(vground_left) i(vground_right)}
    variable rows {{0 0.001 -0.002 0.003} {1e-11 0.004 0.005 -0.006} {2e-11 0.007 0.008 0.009}}
}

# a current sampled at 10 ps from 0 to 3 ns: 0 until the start, a straight
# rise to the peak, a straight fall back to 0, then 0
proc ::bouncetest::triangle {peak rise fall {start 1e-9}} {
    variable step
    set top [expr {$start + $rise}]
    set times {}
    set values {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * $step}]
        if {$t <= $start || $t >= $top + $fall} {
            set value 0.0
        } elseif {$t <= $top} {
            set value [expr {$peak * ($t - $start) / $rise}]
        } else {
            set value [expr {$peak * ($top + $fall - $t) / $fall}]
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

# a message when a number is not within the tolerance of its expected value
proc ::bouncetest::check {label got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        return [list "$label: $got, expected $want"]
    }
    return {}
}

proc ::bouncetest::result {dumps} {
    variable folder
    return [dict create dir $folder dumps $dumps]
}

test bounce-method-a-hand {Method A of 4 drivers of 5e7 A/s through 2.65 nH is 0.53 V, from the slope and from a trial without delays} -body {
    # 20 mA in 400 ps is 5e7 A/s, and 4 * 5e7 A/s * 2.65 nH = 0.53 V.
    lassign [bouncetest::triangle 20e-3 400e-12 600e-12] times current
    set found [wobbl::bounce::slope_peak $times $current 0 20e-12]
    set direct [wobbl::bounce::method_a [dict get $found slope] 4 2.65e-9]
    set trial [wobbl::bounce::method_a_trial $times $current {0 0 0 0} 2.65e-9 0 20e-12]
    puts [format "  peak di/dt %.6g A/s at %.2f ps, Method A %.6f V, trial %.6f V at %.2f ps" \
        [dict get $found slope] [expr {[dict get $found time] * 1e12}] $direct \
        [dict get $trial value] [expr {[dict get $trial time] * 1e12}]]
    set problems {}
    lappend problems {*}[bouncetest::check "peak di/dt" [dict get $found slope] 5e7 1e-3]
    lappend problems {*}[bouncetest::check "Method A" $direct 0.53 1e-12]
    lappend problems {*}[bouncetest::check "Method A of 5e7 A/s" [wobbl::bounce::method_a 5e7 4 2.65e-9] 0.53 1e-12]
    lappend problems {*}[bouncetest::check "trial" [dict get $trial value] 0.53 1e-12]
    lappend problems {*}[bouncetest::check "trial slope" [dict get $trial slope] 2e8 1e-3]
    foreach {label time} [list "peak time" [dict get $found time] "trial time" [dict get $trial time]] {
        if {$time < 1e-9 - 1e-15 || $time > 1.38e-9 + 1e-15} {
            lappend problems "$label: $time s lies outside the 20 ps windows of the rise"
        }
    }
    set problems
} -result {}

test bounce-method-a-spread {delays wider than the rise leave one driver's slope, and a partial overlap adds part of the second} -body {
    lassign [bouncetest::triangle 20e-3 400e-12 600e-12] times current
    set found {}
    # Spread by 500 ps, each rise meets only the fall of the one before, so
    # the peak is one driver's 5e7 A/s: 2.65 nH * 5e7 A/s = 0.1325 V. Delays of
    # 0 and 105 ps overlap for 295 ps at 1e8 A/s: 0.265 V. Delays of 0 and 390 ps
    # overlap for 10 ps, so the best 20 ps window, from 1.38 ns, gains 1 mA and
    # 0.5 mA: 7.5e7 A/s and 0.19875 V.
    foreach delays {{0 0.5e-9 1.0e-9 1.5e-9} {1.5e-9 1.0e-9 0.5e-9 0} {0 0.105e-9} {0.39e-9 0}} {
        set trial [wobbl::bounce::method_a_trial $times $current $delays 2.65e-9 0 20e-12]
        puts [format "  delays %s: %.6f V at %.2f ps" $delays [dict get $trial value] [expr {[dict get $trial time] * 1e12}]]
        lappend found [format "%.6f" [dict get $trial value]]
    }
    lappend found [format %.2f [expr {[dict get [wobbl::bounce::method_a_trial $times $current {0.39e-9 0} 2.65e-9 0 20e-12] time] * 1e12}]]
    set found
} -result {0.132500 0.132500 0.265000 0.198750 1380.00}

test bounce-method-a-sense {a rise slower than the fall, or a current that falls first, gives the largest rising slope} -body {
    # 20 mA in 600 ps is 3.3333e7 A/s; the negated triangle of a 400 ps fall
    # recovers in 600 ps, also at 3.3333e7 A/s, and never at 5e7 A/s.
    lassign [bouncetest::triangle 20e-3 600e-12 400e-12] times slow
    lassign [bouncetest::triangle 20e-3 400e-12 600e-12] times fast
    set negated [lmap value $fast {expr {-$value}}]
    set found {}
    foreach current [list $slow $negated] {
        set peak [wobbl::bounce::slope_peak $times $current 0 20e-12]
        lappend found [format "%.6g %.6f" [dict get $peak slope] [wobbl::bounce::method_a [dict get $peak slope] 4 2.65e-9]]
    }
    set time [dict get [wobbl::bounce::slope_peak $times $negated 0 20e-12] time]
    lappend found [expr {$time >= 1.4e-9 - 1e-15 && $time <= 1.98e-9 + 1e-15 ? "in the recovery" : "at $time s"}]
    set found
} -result {{3.33333e+07 0.353333} {3.33333e+07 0.353333} {in the recovery}}

test bounce-method-a-refuses {a count that is not a whole number of at least 1, or a slope or inductance that is not positive, fails} -body {
    set found {}
    foreach {slope count inductance} {5e7 0 2.65e-9 5e7 2.5 2.65e-9 5e7 -1 2.65e-9 5e7 04 2.65e-9
            0 4 2.65e-9 -5e7 4 2.65e-9 5e7 4 0 5e7 4 nan inf 4 2.65e-9} {
        lappend found [testing::error_of [list wobbl::bounce::method_a $slope $count $inductance]]
    }
    lassign [bouncetest::triangle 20e-3 400e-12 600e-12] times current
    set negated [lmap value $current {expr {-$value}}]
    lappend found [testing::error_of {wobbl::bounce::method_a_trial $times $current {0 1e-12} 2.65e-9 2.5e-9 20e-12}]
    lappend found [testing::error_of {wobbl::bounce::method_a_trial $times $current {0} -2.65e-9 0 20e-12}]
    join $found \n
} -result {wobbl: the driver count must be a whole number of at least 1, not '0'
wobbl: the driver count must be a whole number of at least 1, not '2.5'
wobbl: the driver count must be a whole number of at least 1, not '-1'
wobbl: the driver count must be a whole number of at least 1, not '04'
wobbl: the peak di/dt must be a positive number, not '0'
wobbl: the peak di/dt must be a positive number, not '-5e7'
wobbl: the inductance must be a positive number, not '0'
wobbl: the inductance must be a positive number, not 'nan'
wobbl: the peak di/dt must be a positive number, not 'inf'
wobbl: the summed current never rises after 2.5e-9 s, so Method A has no peak di/dt
wobbl: the inductance must be a positive number, not '-2.65e-9'}

test bounce-slope-peak-hand {the window slope is read between samples, in the last interval too} -body {
    # From 2 a window of 1.5 ends at 3.5 on 4 (slope 2); a window of 2.5 ends
    # at 4.5 on 4.5 in the last interval (slope 1.4). On integers, a window of
    # 3 from 0 ends at 3 on 3 (slope 1).
    set times {0 1 2 4 5}
    set values {0 1 1 5 4}
    list [wobbl::bounce::slope_peak $times $values 0 1.5] [wobbl::bounce::slope_peak $times $values 0 2.5] \
        [wobbl::bounce::slope_peak {0 2 4} {0 1 5} 0 3]
} -result {{slope 2.0 time 2} {slope 1.4 time 2} {slope 1.0 time 0}}

test bounce-slope-peak-order {the greater slope is picked first or second, and the first is kept on a tie} -body {
    set times {0 1 2 3 4}
    lmap values {{0 3 3 4 4} {0 1 1 4 4} {0 1 2 2 2}} {
        wobbl::bounce::slope_peak $times $values 0 1
    }
} -result {{slope 3.0 time 0} {slope 3.0 time 2} {slope 1.0 time 0}}

test bounce-slope-peak-limits {a slope at the start counts and one just before it does not; a window to the last sample counts and one past it fails} -body {
    set times {0 1 2 4 5}
    set values {0 1 1 5 4}
    list [wobbl::bounce::slope_peak $times $values 2 1.5] \
        [wobbl::bounce::slope_peak $times $values 2.0001 1] \
        [testing::error_of {wobbl::bounce::slope_peak $times $values 2.0001 1.5}] \
        [wobbl::bounce::slope_peak $times $values 0 5] \
        [testing::error_of {wobbl::bounce::slope_peak $times $values 0 5.0001}]
} -result {{slope 2.0 time 2} {slope -1.0 time 4} {wobbl: no sample from 2.0001 s has a window of 1.5 s after it inside the record, which runs from 0 s to 5 s} {slope 0.8 time 0} {wobbl: no sample from 0 s has a window of 5.0001 s after it inside the record, which runs from 0 s to 5 s}}

test bounce-slope-peak-refuses {a start after the last sample, a window of 0 or less, and garbled waveforms fail} -body {
    set times {0 1 2 4 5}
    set values {0 1 1 5 4}
    set found {}
    foreach {times values start window} [list $times $values 6 1 $times $values 0 0 $times $values 0 -1 \
            $times $values 0 abc $times $values nan 1 $times {0 1 1 5} 0 1 {0 1 1 4 5} $values 0 1 \
            $times {0 1 NaN 5 4} 0 1 {0} {0} 0 1 $times "0 1 \{1 5 4" 0 1] {
        lappend found [testing::error_of [list wobbl::bounce::slope_peak $times $values $start $window]]
    }
    join $found \n
} -result {wobbl: no sample from 6 s has a window of 1 s after it inside the record, which runs from 0 s to 5 s
wobbl: the slope window must be a positive number, not '0'
wobbl: the slope window must be a positive number, not '-1'
wobbl: the slope window must be a positive number, not 'abc'
wobbl: the start of the slope search must be a number, not 'nan'
wobbl: the waveform has 4 values for 5 times
wobbl: the times of the waveform do not increase at sample 2 (1 s, then 1 s)
wobbl: the waveform has the value 'NaN' at index 2
wobbl: the times of the waveform holds 1 values, fewer than 2
wobbl: the waveform is not a list of numbers}

test bounce-shifted-sum-hand {delayed copies are read between samples, in the last interval, and held at the first value before the record} -body {
    # A delay of 0.5 reads 1 (held), 1.5, 5 and 8 (last interval); a delay of
    # 2 reads 1, 1 (held), 2 and 4. A delay of 5 holds the first value.
    set times {0 1 3 4}
    set values {1 2 6 10}
    list [wobbl::bounce::shifted_sum $times $values {0.5}] \
        [wobbl::bounce::shifted_sum $times $values {0.5 2}] \
        [wobbl::bounce::shifted_sum $times $values {2 0.5}] \
        [wobbl::bounce::shifted_sum $times $values {0 5}]
} -result {{1.0 1.5 5.0 8.0} {2.0 2.5 7.0 12.0} {2.0 2.5 7.0 12.0} {2.0 3.0 7.0 11.0}}

test bounce-shifted-sum-refuses {no delays, a negative or garbled delay, and a garbled waveform fail} -body {
    set times {0 1 3 4}
    set values {1 2 6 10}
    set found {}
    foreach {times values delays} [list $times $values {} $times $values {0 -1e-12} $times $values {0 x} \
            $times {1 2 6 inf} {0} {0 1 0.5 4} $values {0}] {
        lappend found [testing::error_of [list wobbl::bounce::shifted_sum $times $values $delays]]
    }
    join $found \n
} -result {wobbl: the delays holds 0 values, fewer than 1
wobbl: a delay must not be negative, not -1e-12
wobbl: the delays has the value 'x' at index 1
wobbl: the waveform has the value 'inf' at index 3
wobbl: the times of the waveform do not increase at sample 2 (1 s, then 0.5 s)}

test bounce-solve-c-hand {the root inside the last interval of a curve, off its points, meets the hand value} -body {
    # N = 16 and 2.65 nH: g = 4.24e-8 di/dt - v is 0.06 V at 1.0 V and
    # -0.802 V at 1.65 V, so v = 1.0 + 0.65 * 0.06 / 0.862 = 1.045244 V and
    # di/dt = 2.5e7 - 5e6 * 0.06 / 0.862 = 2.465197e7 A/s.
    set curve {{0 3e7} {0.5 2.8e7} {1.0 2.5e7} {1.65 2e7}}
    set found [wobbl::bounce::solve_c $curve 2.65e-9 16]
    puts [format "  N = 16: %s at %.6f V, %.6g A/s" [dict get $found status] [dict get $found v] [dict get $found didt]]
    set problems {}
    if {[dict get $found status] ne "root"} {
        lappend problems "status [dict get $found status]"
    }
    lappend problems {*}[bouncetest::check v [dict get $found v] [expr {1.0 + 0.65 * 0.06 / 0.862}] 1e-9]
    lappend problems {*}[bouncetest::check didt [dict get $found didt] [expr {2.5e7 - 5e6 * 0.06 / 0.862}] 1e-3]
    lappend problems {*}[bouncetest::check "L N di/dt - v" \
        [expr {2.65e-9 * 16 * [dict get $found didt] - [dict get $found v]}] 0 1e-9]
    set problems
} -result {}

test bounce-solve-c-miss {a root just past the last point is a miss with the last point, and just inside it is a root} -body {
    # At 1.65 V, g is 8.48e-8 * 2e7 - 1.65 = +0.046 V at N = 32 and
    # 8.215e-8 * 2e7 - 1.65 = -0.007 V at N = 31.
    set curve {{0 3e7} {0.5 2.8e7} {1.0 2.5e7} {1.65 2e7}}
    set miss [wobbl::bounce::solve_c $curve 2.65e-9 32]
    set inside [wobbl::bounce::solve_c $curve 2.65e-9 31]
    list $miss [dict get $inside status] [format "%.6f %.6g" [dict get $inside v] [dict get $inside didt]]
} -result {{status miss last_v 1.65 last_didt 2e7} root {1.645711 2.0033e+07}}

test bounce-solve-c-point {a root on a point is that point, a root at the first point is 0 V, and di/dt just off the point moves it either way} -body {
    # 4 * 2.65 nH * 5e7 A/s is 0.53 V. At 5.001e7 A/s g is +1.06e-4 V at
    # 0.53 V and -0.576 V at 1.0 V, so v = 0.53 + 0.47 * 1.06e-4 / 0.576106 =
    # 0.530086 V; at 4.999e7 A/s g is -1.06e-4 V there and 0.636 V at 0 V, so
    # v = 0.53 * 0.636 / 0.636106 = 0.529912 V.
    set found {}
    foreach didt {5e7 5.001e7 4.999e7} {
        set root [wobbl::bounce::solve_c [list {0 6e7} [list 0.53 $didt] {1.0 4e7}] 2.65e-9 4]
        lappend found [format "%s %.9f %.6g" [dict get $root status] [dict get $root v] [dict get $root didt]]
    }
    lappend found [wobbl::bounce::solve_c {{0 0} {0.5 1e7}} 2.65e-9 4]

    # integers: g is 3 at 0 and -1 at 2, so v = 1.5 and di/dt = 1.5
    lappend found [wobbl::bounce::solve_c {{0 3} {2 1}} 1 1]

    # 3 * 2.65 nH times this di/dt is 0.9 V to the last bit, where the
    # interpolation from 0.2 V would give 0.8999999999999999 V
    lappend found [wobbl::bounce::solve_c {{0 2e8} {0.2 1.5e8} {0.9 113207547.16981132} {1.2 1e8}} 2.65e-9 3]
    set found
} -result {{root 0.530000000 5e+07} {root 0.530086477 5.00082e+07} {root 0.529911681 4.99917e+07} {status root v 0 didt 0} {status root v 1.5 didt 1.5} {status root v 0.9 didt 113207547.16981132}}

test bounce-solve-c-refuses {a garbled curve, count or inductance fails} -body {
    set found {}
    foreach {curve inductance count} {
        {{0 1e7} {0.5 2e7} {0.5 1e7}} 2.65e-9 4
        {{0 1e7} {0.5 2e7} {0.4 1e7}} 2.65e-9 4
        {{0.1 1e7} {0.5 2e7}} 2.65e-9 4
        {{0 1e7} {0.5 -2e7}} 2.65e-9 4
        {{0 1e7}} 2.65e-9 4
        {} 2.65e-9 4
        {{0 1e7} {0.5 abc}} 2.65e-9 4
        {{0 1e7} {0.5 2e7 3e7}} 2.65e-9 4
        {{0 1e7} {0.5}} 2.65e-9 4
        {{0 1e7} {0.5 2e7}} 0 4
        {{0 1e7} {0.5 2e7}} 2.65e-9 0
    } {
        lappend found [testing::error_of [list wobbl::bounce::solve_c $curve $inductance $count]]
    }
    join $found \n
} -result {wobbl: the steps of the Method C curve do not increase at point 2 (0.5 V, then 0.5 V)
wobbl: the steps of the Method C curve do not increase at point 2 (0.5 V, then 0.4 V)
wobbl: the Method C curve must begin at a step of 0 V, not 0.1 V
wobbl: point 1 of the Method C curve has a negative di/dt of -2e7 A/s
wobbl: the Method C curve needs two or more points
wobbl: the Method C curve needs two or more points
wobbl: point 1 of the Method C curve is not a step and a di/dt: '0.5 abc'
wobbl: point 1 of the Method C curve is not a step and a di/dt: '0.5 2e7 3e7'
wobbl: point 1 of the Method C curve is not a step and a di/dt: '0.5'
wobbl: the inductance must be a positive number, not '0'
wobbl: the driver count must be a whole number of at least 1, not '0'}

test bounce-peak-order {the greater excursion is picked first or second, rising or falling, and the first is kept on a tie} -body {
    set times {0 1 2 3}
    set found {}
    foreach values {{0 0.3 -0.5 0.1} {0 -0.5 0.3 0.1} {0 -0.3 0.5 0.1} {0 0.5 -0.3 0.1}
            {0 0.4 -0.4 0.1} {0 -0.4 0.4 0.1}} {
        lappend found [wobbl::bounce::peak $times $values 0]
    }
    lappend found [lmap {key value} [wobbl::bounce::peak $times {1.0 1.2 0.7 1.1} 1.0] {format %.6g $value}]
    join $found \n
} -result {value -0.5 magnitude 0.5 time 2
value -0.5 magnitude 0.5 time 1
value 0.5 magnitude 0.5 time 2
value 0.5 magnitude 0.5 time 1
value 0.4 magnitude 0.4 time 1
value -0.4 magnitude 0.4 time 1
-0.3 0.3 2}

test bounce-peak-refuses {a garbled baseline or waveform fails} -body {
    list [testing::error_of {wobbl::bounce::peak {0 1} {0 1} nan}] \
        [testing::error_of {wobbl::bounce::peak {0 1} {0 -inf} 0}] \
        [testing::error_of {wobbl::bounce::peak {0 1} {0} 0}]
} -result {{wobbl: the baseline must be a number, not 'nan'} {wobbl: the waveform has the value '-inf' at index 1} {wobbl: the waveform holds 1 values, fewer than 2}}

test bounce-greatest {the greatest value is picked first or second, among negative values, and the first is kept on a tie} -body {
    set found [lmap values {{2 5} {5 2} {-3 -1 -2} {5 2 5}} {wobbl::bounce::greatest $values}]
    lappend found [testing::error_of {wobbl::bounce::greatest {}}] [testing::error_of {wobbl::bounce::greatest {1 nan}}]
    join $found \n
} -result {value 5 index 1
value 5 index 0
value -1 index 1
value 5 index 0
wobbl: the values to pick the greatest from holds 0 values, fewer than 1
wobbl: the values to pick the greatest from has the value 'nan' at index 1}

test bounce-median {the median of an odd and an even count, unsorted; none or a non-number fails} -body {
    list [wobbl::bounce::median {3 1 2}] [wobbl::bounce::median {4 1 3 2}] [wobbl::bounce::median {-1}] \
        [testing::error_of {wobbl::bounce::median {}}] [testing::error_of {wobbl::bounce::median {1 x}}]
} -result {2 2.5 -1 {wobbl: the values of the median holds 0 values, fewer than 1} {wobbl: the values of the median has the value 'x' at index 1}}

test bounce-histogram {a value on an inner edge goes up, one on the last edge stays in the last bin, one outside fails} -body {
    set edges {0 1 2 3}
    list [wobbl::bounce::histogram {1.0 0.5 3.0 2.5 2.0 0} $edges] \
        [testing::error_of {wobbl::bounce::histogram {1.0 3.0001} $edges}] \
        [testing::error_of {wobbl::bounce::histogram {-0.0001} $edges}] \
        [testing::error_of {wobbl::bounce::histogram {1.0} {0 1 1 3}}] \
        [testing::error_of {wobbl::bounce::histogram {1.0} {0}}] \
        [testing::error_of {wobbl::bounce::histogram {1.0 nan} $edges}]
} -result {{2 1 3} {wobbl: the value 3.0001 lies outside the bins, 0 to 3} {wobbl: the value -0.0001 lies outside the bins, 0 to 3} {wobbl: the bin edges do not increase at edge 2 (1, then 1)} {wobbl: the bin edges holds 1 values, fewer than 2} {wobbl: the values of the histogram has the value 'nan' at index 1}}

test bounce-bin-edges {equal bins from the least to the greatest value, and one narrow bin around equal values} -body {
    set found [lmap {values count} {{5 1 3 2} 4 {0.5 0.5} 3 {0 0} 1 {-2 -2 -2} 2} {
        lmap edge [wobbl::bounce::bin_edges $values $count] {format %.6g $edge}
    }]
    set edges [wobbl::bounce::bin_edges {0.53 0.1 0.27 0.4} 3]
    lappend found [wobbl::bounce::histogram {0.53 0.1 0.27 0.4} $edges]
    lappend found [testing::error_of {wobbl::bounce::bin_edges {1 2} 0}] [testing::error_of {wobbl::bounce::bin_edges {} 2}]
    join $found \n
} -result {1 2 3 4 5
0.49975 0.50025
-5e-07 5e-07
-2.001 -1.999
1 1 2
wobbl: the bin count must be a whole number of at least 1, not '0'
wobbl: the values to bin holds 0 values, fewer than 1}

test bounce-histogram-lines {one line per bin with both edges, their unit and a bar of its count} -body {
    set lines [wobbl::bounce::histogram_lines {0.41 0.45 0.47 0.52 0.5} {0.4 0.45 0.5 0.55} V]
    puts [join $lines \n]
    list {*}$lines [testing::error_of {wobbl::bounce::histogram_lines {0.4} {0.4 0.5} {}}]
} -result {{        0.4 V to        0.45 V    1 #} {       0.45 V to         0.5 V    2 ##} {        0.5 V to        0.55 V    2 ##} {wobbl: a histogram needs the unit of its values}}

test bounce-delays {the same seed gives the same draws, another seed others, all within [low, high); seed 1 is pinned} -body {
    set first [wobbl::bounce::delays 1 3 0 1]
    puts "  seed 1: [join $first { }]"
    set problems {}
    set one [wobbl::bounce::delays 7 1000 -100e-12 250e-12]
    if {$one ne [wobbl::bounce::delays 7 1000 -100e-12 250e-12]} {
        lappend problems "seed 7 gives two lists"
    }
    if {$one eq [wobbl::bounce::delays 8 1000 -100e-12 250e-12]} {
        lappend problems "seeds 7 and 8 give one list"
    }
    foreach value $one {
        if {$value < -100e-12 || $value >= 250e-12} {
            lappend problems "$value lies outside \[-100e-12, 250e-12)"
        }
    }
    set spread [expr {[tcl::mathfunc::max {*}$one] - [tcl::mathfunc::min {*}$one]}]
    if {$spread < 340e-12} {
        lappend problems "1000 draws spread over only $spread s"
    }
    list $first $problems
} -result {{0.42320917087271326 0.5094074428837206 0.6483593939634306} {}}

test bounce-delays-refuses {a garbled seed, count or range fails} -body {
    set found {}
    foreach {seed count low high} {-1 3 0 1 1.5 3 0 1 18446744073709551616 3 0 1 1 0 0 1 1 3 1 1 1 3 1 0 1 3 nan 1} {
        lappend found [testing::error_of [list wobbl::bounce::delays $seed $count $low $high]]
    }
    lappend found [llength [wobbl::bounce::delays 18446744073709551615 2 0 1]]
    join $found \n
} -result {wobbl: the seed must be a whole number of at least 0, not '-1'
wobbl: the seed must be a whole number of at least 0, not '1.5'
wobbl: the seed must be below 2**64, not 18446744073709551616
wobbl: the delay count must be a whole number of at least 1, not '0'
wobbl: the least delay 1 must lie below the delay bound 1
wobbl: the least delay 1 must lie below the delay bound 0
wobbl: the least delay must be a number, not 'nan'
2}

test bounce-columns {the time and the asked columns of a dump are read by name, from a list and from a written file} -body {
    set dump [dict create names $bouncetest::names rows $bouncetest::rows]
    set found [wobbl::bounce::columns [bouncetest::result [dict create ring.dat $dump]] ring.dat {i(vground_right) v(vss_quiet)}]
    set folder [testing::temp_dir bounce_columns]
    wobbl::write_text [file join $folder ring.dat] [join [list \
        " time            v(vss_quiet)    i(vground_left) " \
        " 0.00000000e+00  1.00000000e-03  2.00000000e-03 " \
        " 1.00000000e-11  4.00000000e-03  -5.00000000e-03 "] \n]\n
    set written [dict create dir $folder dumps [dict create ring.dat [wobbl::runner::read_dump [file join $folder ring.dat]]]]
    list $found [wobbl::bounce::columns $written ring.dat i(vground_left)]
} -result {{time {0 1e-11 2e-11} i(vground_right) {0.003 -0.006 0.009} v(vss_quiet) {0.001 0.004 0.007}} {time {0.00000000e+00 1.00000000e-11} i(vground_left) {2.00000000e-03 -5.00000000e-03}}}

test bounce-columns-refuses {a missing dump or column, a garbled field, nan, a short row, time going back and an empty dump fail, naming the folder} -body {
    set names $bouncetest::names
    set rows $bouncetest::rows
    set found {}
    foreach {dumps asked} [list \
            {} v(vss_quiet) \
            [dict create ring.dat [dict create names $names rows $rows]] v(vdd_quiet) \
            [dict create ring.dat [dict create names $names rows [lreplace $rows 1 1 {1e-11 0.004 0.0O5 -0.006}]]] v(vss_quiet) \
            [dict create ring.dat [dict create names $names rows [lreplace $rows 2 2 {2e-11 0.007 nan 0.009}]]] v(vss_quiet) \
            [dict create ring.dat [dict create names $names rows [lreplace $rows 1 1 {1e-11 0.004 0.005}]]] v(vss_quiet) \
            [dict create ring.dat [dict create names $names rows [lreplace $rows 2 2 {1e-11 0.007 0.008 0.009}]]] v(vss_quiet) \
            [dict create ring.dat [dict create names $names rows [lreplace $rows 2 2 {0.5e-11 0.007 0.008 0.009}]]] v(vss_quiet) \
            [dict create ring.dat [dict create names $names rows {}]] v(vss_quiet) \
            [dict create ring.dat [dict create names $names rows [lrange $rows 0 0]]] v(vss_quiet) \
            [dict create ring.dat [dict create names $names]] v(vss_quiet) \
            [dict create ring.dat [dict create names [lrange $names 1 end] rows [lmap row $rows {lrange $row 1 end}]]] v(vss_quiet) \
            [dict create ring.dat [dict create names [lreplace $names 3 3 v(vss_quiet)] rows $rows]] v(vss_quiet) \
            [dict create ring.dat [dict create names $names rows $rows]] {}] {
        lappend found [testing::error_of {wobbl::bounce::columns [bouncetest::result $dumps] ring.dat $asked}]
    }
    lappend found [testing::error_of {wobbl::bounce::columns [dict create dumps {}] ring.dat v(vss_quiet)}]
    join $found \n
} -result {wobbl: build/runs/ring0001 has no ring.dat dump
wobbl: the ring.dat dump of build/runs/ring0001 has no column v(vdd_quiet) (it has time v(vss_quiet) i(vground_left) i(vground_right))
wobbl: the ring.dat dump of build/runs/ring0001 is garbled: row 2 has the field '0.0O5'
wobbl: the ring.dat dump of build/runs/ring0001 is garbled: row 3 has the field 'nan'
wobbl: the ring.dat dump of build/runs/ring0001 is garbled: row 2 has 3 fields, not 4
wobbl: the ring.dat dump of build/runs/ring0001 is garbled: its time does not increase at row 3
wobbl: the ring.dat dump of build/runs/ring0001 is garbled: its time does not increase at row 3
wobbl: the ring.dat dump of build/runs/ring0001 holds 0 rows, fewer than two
wobbl: the ring.dat dump of build/runs/ring0001 holds 1 rows, fewer than two
wobbl: the ring.dat dump of build/runs/ring0001 is garbled: it has no names or no rows
wobbl: the ring.dat dump of build/runs/ring0001 does not begin with a time column (it has v(vss_quiet) i(vground_left) i(vground_right))
wobbl: the ring.dat dump of build/runs/ring0001 has the column v(vss_quiet) 2 times
wobbl: no vector of the ring.dat dump of build/runs/ring0001 is asked for
wobbl: a run result without its folder cannot give the ring.dat dump}

test bounce-second-calculation {a bounce of L / 2 times the pins' di/dt is 0% off, doubled in the deck 100%, of the wrong sign 200%} -body {
    # The summed pin current rises 20 mA in 400 ps (5e7 A/s) and falls in
    # 600 ps (3.3333e7 A/s); a bounce of 5.3 nH / 2 times its slope peaks at
    # 0.1325 V in the rise.
    lassign [bouncetest::triangle 20e-3 400e-12 600e-12] times current
    set inductance 5.3e-9
    set bounce [lmap t $times {
        expr {$t > 1e-9 + 1e-15 && $t <= 1.4e-9 + 1e-15 ? $inductance / 2 * 5e7
            : $t > 1.4e-9 + 1e-15 && $t <= 2e-9 + 1e-15 ? -$inductance / 2 * 0.02 / 600e-12 : 0.0}
    }]
    set found {}
    foreach label {plain doubled negated} factor {1 2 -1} {
        set scaled [lmap value $bounce {expr {$factor * $value}}]
        set check [wobbl::bounce::second_calculation $times $scaled $current $inductance 0 20e-12]
        puts [format "  %s: bounce %.6f V, calculated %.6f V, error %.4f%%" $label [dict get $check bounce] \
            [dict get $check calculated] [dict get $check error_pct]]
        lappend found [format "%.6f %.6f %.4f" [dict get $check bounce] [dict get $check calculated] [dict get $check error_pct]]
    }
    lappend found [testing::error_of {wobbl::bounce::second_calculation $times [lrepeat [llength $times] 0.01] \
        $current $inductance 0 20e-12}]
    lappend found [testing::error_of {wobbl::bounce::second_calculation $times $bounce \
        $current $inductance 2.5e-9 20e-12}]
    join $found \n
} -result {0.132500 0.132500 0.0000
0.265000 0.132500 100.0000
-0.132500 0.132500 200.0000
wobbl: the bounce never leaves its first value, so the second calculation has nothing to compare
wobbl: the ground pins' current never rises after 2.5e-9 s, so the second calculation gives no bounce}
