# Study report

namespace eval ::wobbl::report {
    variable bins 8
    variable histograms {}
    variable folder {}
}

proc ::wobbl::report::mv {volts} {
    return [format %.1f [expr {$volts * 1e3}]]
}

# Method C at one count: the root, or the miss with the last point
proc ::wobbl::report::method_c {found} {
    if {[dict get $found status] eq "root"} {
        return [mv [dict get $found v]]
    }
    return [format "miss (last %s mV)" [mv [dict get $found last_v]]]
}

# the table and histograms of one corner and edge
proc ::wobbl::report::section {corner sense entry} {
    variable bins
    variable histograms
    set what [expr {$sense eq "fall" ? "falling edges: ground bounce, on-die IOVSS at the quiet driver against board ground" \
        : "rising edges: supply droop, board IOVDD less the on-die IOVDD at the quiet driver"}]
    set lines [list "" "corner $corner, $what" \
        [format "%3s %9s %9s %9s %9s %9s %22s %9s %9s %9s" N "A worst" "B median" "B worst" "A/B med" "A/B wst" \
            "C root" "quiet med" "quiet wst" trials] \
        [format "%3s %9s %9s %9s %9s %9s %22s %9s %9s %9s" "" mV mV mV "" "" mV mV mV ""]]
    foreach count [lsort -integer [dict keys [dict get $entry counts]]] {
        set row [dict get $entry counts $count]
        set trials [expr {[dict exists $row trials] ? [llength [dict get $row trials]] : 0}]
        if {$trials == 0} {
            ::wobbl::fail "the study holds no ring of $count drivers at $corner, $sense"
        }
        lappend lines [format "%3d %9s %9s %9s %9.3f %9.3f %22s %9s %9s %9d" $count [mv [dict get $row a_worst]] \
            [mv [dict get $row b_median]] [mv [dict get $row b_worst]] [dict get $row ratio_median] \
            [dict get $row ratio_worst] [method_c [dict get $row c]] [mv [dict get $row quiet_median]] \
            [mv [dict get $row quiet_worst]] $trials]
    }
    if {[dict exists $entry counts 1 trials]} {
        set errors [lmap trial [dict get $entry counts 1 trials] {dict get $trial calculation_error_pct}]
        lappend lines [format "second calculation at N = 1, (L/2) di/dt of the pins against B: worst %.2f%% over %d trials" \
            [dict get [::wobbl::bounce::greatest $errors] value] [llength $errors]]
    }
    foreach {key label} {b "bounce (B)" quiet_far "quiet line's far-end peak"} {
        foreach count [lsort -integer [dict keys [dict get $entry counts]]] {
            set values [lmap trial [dict get $entry counts $count trials] {expr {abs([dict get $trial $key]) * 1e3}}]
            set edges [::wobbl::bounce::bin_edges $values $bins]
            lappend lines "" "histogram of the $label over [llength $values] trials, N = $count, $corner, $sense (mV):"
            lappend lines {*}[::wobbl::bounce::histogram_lines $values $edges mV]
            foreach tally [::wobbl::bounce::histogram $values $edges] left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
                lappend histograms [list $corner $sense $count $key [format %.6g $left] [format %.6g $right] $tally]
            }
        }
    }
    return $lines
}

# the CPU time of one ring against N, per corner and edge: median and greatest
proc ::wobbl::report::cost {rings} {
    set lines [list "" "CPU time of one ring (one ngspice run, one thread) against N" \
        [format "%-6s %-5s %3s %6s %9s %9s" corner edge N rings "median s" "most s"]]
    set groups [dict create]
    foreach record $rings {
        dict lappend groups [list [dict get $record corner] [dict get $record sense] [dict get $record count]] \
            [dict get $record cpu]
    }
    foreach key [lsort -index 0 [lsort -index 1 [lsort -index 2 -integer [dict keys $groups]]]] {
        set values [dict get $groups $key]
        lappend lines [format "%-6s %-5s %3d %6d %9.1f %9.1f" {*}$key [llength $values] \
            [::wobbl::bounce::median $values] [dict get [::wobbl::bounce::greatest $values] value]]
    }
    return $lines
}

# the data file of one plot: columns separated by blanks, a comment header
proc ::wobbl::report::data_file {name header rows} {
    set lines [list "# $header"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    variable folder
    return [::wobbl::write_text [file join $folder $name] "[join $lines \n]\n"]
}

# write the text report and the plots of a study into a folder, build/report
# unless given
proc ::wobbl::write_study_report {{path ""} {folder ""}} {
    if {$path eq ""} {
        set path [build study study.tcl]
    }
    if {$folder eq ""} {
        set folder [build report]
    }
    set report::folder $folder
    set study [string trim [read_text $path]]
    if {[catch {dict size $study}] || ![dict exists $study methods]} {
        fail "write_study_report: $path holds no study results"
    }
    set ring [study::ring]
    set lines [list "wobbl ring study: [dict get $ring cell], [format %.1f [expr {[dict get $ring lvdd] * 1e9}]] nH per supply pin" \
        [format "ring: %.1f mOhm per pitch on IOVDD and %.1f mOhm on IOVSS (TopMetal2, %g mOhm per square, RSTM2 target," \
            [expr {[study::pitch_resistance iovdd] * 1e3}] [expr {[study::pitch_resistance iovss] * 1e3}] \
            [expr {$study::sheet * 1e3}]] \
        "  SG13G2 Process Specification Rev. 1.2, section 2.13; rail widths 45 um and 50 um over an 80 um" \
        "  pitch from the kit's LEF of sg13g2_IOPadOut30mA)" \
        [format "  without its %.1f pH per pitch on IOVDD and %.1f pH on IOVSS (partial self-inductance of a" \
            [expr {[study::pitch_inductance iovdd] * 1e12}] [expr {[study::pitch_inductance iovss] * 1e12}]] \
        [format "  TopMetal2 bar %g um thick, TTM2, section 2.16), with which ngspice stops at min" $study::thickness] \
        "A is one driver's peak di/dt times N times the two pins in parallel; A/B and the quiet line per trial;" \
        "the quiet line is its far end against board ground; C is the root of v = L N di/dt(v)" \
        [format "rings: %d; every run of the study, rings and single drivers: CPU time %.0f s, wall time %.0f s on %d workers" \
            [llength [dict get $study rings]] [dict get $study cpu] [dict get $study wall] [dict get $study workers]] \
        [format "parallel efficiency (CPU time over wall time times workers): %.0f%%" \
            [expr {100.0 * [dict get $study cpu] / ([dict get $study wall] * [dict get $study workers])}]]]
    set points {}
    set curves {}
    set report::histograms {}
    dict for {corner senses} [dict get $study methods] {
        dict for {sense entry} $senses {
            lappend lines {*}[report::section $corner $sense $entry]
            dict for {count row} [dict get $entry counts] {
                foreach trial [dict get $row trials] {
                    lappend points [list $corner $sense $count [report::mv [dict get $trial b]] \
                        [report::mv [dict get $trial a]] [report::mv [expr {abs([dict get $trial quiet_far])}]]]
                }
                set c [dict get $row c]
                set root NaN
                if {[dict get $c status] eq "root"} {
                    set root [report::mv [dict get $c v]]
                }
                lappend curves [list $corner $sense $count [report::mv [dict get $row a_worst]] $root]
            }
        }
    }
    lappend lines {*}[report::cost [dict get $study rings]]
    set report [write_text [file join $folder study.txt] "[join $lines \n]\n"]
    report::data_file study_trials.dat "corner edge N B_mV A_trial_mV quiet_far_mV" $points
    report::data_file study_methods.dat "corner edge N A_worst_mV C_mV" $curves
    report::data_file study_histograms.dat "corner edge N figure left_mV right_mV trials" $report::histograms
    set corner [lindex [dict keys [dict get $study methods]] 0]
    set senses [dict keys [dict get $study methods $corner]]
    report::plots $corner $senses \
        [lsort -integer [dict keys [dict get $study methods $corner [lindex $senses 0] counts]]]
    say "write_study_report: $report"
    return $report
}

# draw the plots with gnuplot into build/report
proc ::wobbl::report::plots {corner senses counts} {
    if {[catch {exec gnuplot --version} version]} {
        ::wobbl::fail "gnuplot is not on PATH or does not start: $version"
    }
    variable folder
    set script [string map [list @DIR@ $folder @CORNER@ $corner @EDGES@ $senses @COUNTS@ $counts] {
        set terminal pngcairo size 900,600
        set datafile missing "NaN"
        set key left top
        set xlabel "N (switching drivers)"
        set ylabel "mV"
        do for [edge in "@EDGES@"] {
            set output sprintf("@DIR@/study_bounce_%s.png", edge)
            set title sprintf("Ring study, @CORNER@, %s edges: bounce against N", edge eq "fall" ? "falling" : "rising")
            plot "@DIR@/study_trials.dat" using (strcol(2) eq edge && strcol(1) eq "@CORNER@" ? $3 : 1/0):4 with points title "B per trial", \
                 "@DIR@/study_methods.dat" using (strcol(2) eq edge && strcol(1) eq "@CORNER@" ? $3 : 1/0):4 with linespoints title "A worst", \
                 "@DIR@/study_methods.dat" using (strcol(2) eq edge && strcol(1) eq "@CORNER@" ? $3 : 1/0):5 with linespoints title "C"
            set output sprintf("@DIR@/study_quiet_%s.png", edge)
            set title sprintf("Ring study, @CORNER@, %s edges: quiet line's far-end peak against N", edge eq "fall" ? "falling" : "rising")
            plot "@DIR@/study_trials.dat" using (strcol(2) eq edge && strcol(1) eq "@CORNER@" ? $3 : 1/0):6 with points title "B per trial"
            do for [figure in "b quiet_far"] {
                set terminal pngcairo size 1200,700
                set output sprintf("@DIR@/study_histogram_%s_%s.png", figure, edge)
                set multiplot layout 2,4 title sprintf("Ring study, @CORNER@, %s edges: %s over the trials, per N", \
                    edge eq "fall" ? "falling" : "rising", figure eq "b" ? "bounce" : "quiet line's far-end peak")
                set xlabel "mV"
                set ylabel "trials"
                set style fill solid 0.5
                set key off
                set xtics rotate by -45 font ",7"
                set format x "%.2f"
                set yrange [0:*]
                do for [count in "@COUNTS@"] {
                    set title sprintf("N = %s", count)
                    plot "@DIR@/study_histograms.dat" using (strcol(1) eq "@CORNER@" && strcol(2) eq edge \
                        && strcol(3) eq count && strcol(4) eq figure ? ($5 + $6) / 2 : 1/0):7:($6 - $5) with boxes
                }
                unset multiplot
                set xtics norotate font ""
                set format x "% h"
                set autoscale y
                set key left top
                set terminal pngcairo size 900,600
            }
            set xlabel "N (switching drivers)"
            set ylabel "mV"
        }
    }]
    set path [::wobbl::write_text [file join $folder study.gp] $script]
    if {[catch {exec gnuplot $path 2>@1} message]} {
        ::wobbl::fail "gnuplot failed on $path: $message"
    }
}
