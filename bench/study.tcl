#!/usr/bin/env tclsh
# Ring study bench

set bench_name study
source [file join [file dirname [info script]] common.tcl]

# the sample of the study, or with "check" the N = 1 second calculation alone
set mode sample
if {[llength $argv] == 2 && [lindex $argv 1] eq "check"} {
    set mode check
    set argv [lrange $argv 0 0]
}
bench_setup $argv

# The ring holds the kit's supply pad cells, which signoff's netlist of the bench
# leaves out, so the study runs on the kit netlist copy at the corner of the same
# name, as the full study does.
if {[catch {
    namespace eval ::wobbl::flow {
        namespace import ::wobbl::*
        source [file join flows corners.tcl]
    }
    set counts [expr {$mode eq "check" ? 1 : {1 4 8}}]
    set trials [expr {$mode eq "check" ? 1 : 3}]
    wobbl::define_ring -cell $cell -counts $counts -trials $trials -seed 1 -lvdd 5.3e-9 -corners $column
    if {$mode eq "check"} {
        set study [string trim [wobbl::read_text [wobbl::run_study -name check_$column -senses fall -drivers no]]]
        set check [lindex [dict get $study rings] 0]
        puts [format "note: N = 1, %s, falling: bounce %.2f mV, (L/2) di/dt of the ground pins %.2f mV" \
            $column [expr {[dict get $check bounce] * 1e3}] [expr {[dict get $check calculated] * 1e3}]]
        puts [format "calculation_error_pct = %.4f" [dict get $check calculation_error_pct]]
        exit 0
    }
    set study [string trim [wobbl::read_text [wobbl::run_study -name sample_$column]]]
    set methods [dict get $study methods $column]
    set figures {}

    # the second calculation of every ring of one driver, both edges; the worst is judged
    set errors {}
    foreach record [dict get $study rings] {
        if {[dict get $record count] == 1} {
            puts [format "note: N = 1, %s, %s, trial %d: second calculation %.4f%%" $column \
                [dict get $record sense] [dict get $record trial] [dict get $record calculation_error_pct]]
            lappend errors [dict get $record calculation_error_pct]
        }
    }
    if {[llength $errors] == 0} {
        error "the sample holds no ring of one driver, so the second calculation has nothing to judge"
    }
    lappend figures [format "calculation_error_pct = %.4f" [dict get [wobbl::bounce::greatest $errors] value]]

    # the figures that are recorded and judged by nothing
    foreach sense {fall rise} {
        foreach count $counts {
            set row [dict get $methods $sense counts $count]
            lappend figures [format "ab_ratio_n%d_%s = %.4f" $count $sense [dict get $row ratio_median]] \
                [format "bounce_n%d_%s_mv = %.2f" $count $sense [expr {[dict get $row b_worst] * 1e3}]] \
                [format "quiet_n%d_%s_mv = %.2f" $count $sense [expr {[dict get $row quiet_worst] * 1e3}]]
            set c [dict get $row c]
            if {[dict get $c status] eq "root"} {
                puts [format "note: Method C at N = %d, %s, %s: %.2f mV" $count $column $sense [expr {[dict get $c v] * 1e3}]]
            } else {
                puts [format "note: Method C at N = %d, %s, %s: no root within the curve; last point %.2f mV" \
                    $count $column $sense [expr {[dict get $c last_v] * 1e3}]]
            }
        }
    }
} message]} {
    bench_fail $message
}
puts [join $figures \n]
