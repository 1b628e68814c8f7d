#!/usr/bin/env tclsh
# Playback bench

set bench_name playback
source [file join [file dirname [info script]] common.tcl]

# read a DC dump by millivolt: the current into the pad and through each I/O rail source
proc curves {result} {
    set dump [dict get $result dumps iv.dat]
    set columns [dict create]
    foreach {quantity vector} {pad i(vpad) iovdd i(viovdd) iovss i(viovss)} {
        set column [lsearch -exact [dict get $dump names] $vector]
        if {$column < 1} {
            bench_fail "no $vector column in [dict get $result dir]"
        }
        dict set columns $quantity $column
    }
    set points [dict create]
    foreach row [dict get $dump rows] {
        set mv [expr {round([lindex $row 0] * 1000)}]
        if {abs([lindex $row 0] * 1000 - $mv) > 0.01 || $mv % 5} {
            bench_fail "sweep point [lindex $row 0] V is off the 5 mV grid in [dict get $result dir]"
        }
        dict set points pad $mv [expr {-[lindex $row [dict get $columns pad]]}]
        dict set points iovdd $mv [lindex $row [dict get $columns iovdd]]
        dict set points iovss $mv [lindex $row [dict get $columns iovss]]
    }
    return $points
}

bench_setup $argv
set window 10e-9
set path [file join build ibis [string tolower $cell].ibs]
if {![file exists $path]} {
    bench_fail "$path has not been built"
}

if {[catch {
    set models [wobbl::ibis::parse $path]
    set states [expr {$three_state ? {low high off} : {low high}}]
    set sweep {START -3.6 STOP 7.2 STEP 0.005}
    set jobs {}
    set keys {}
    foreach state $states {
        set inputs [wobbl::iv::state_inputs $pad $supply $state]
        set label "$cell $column netlist-$state"
        lappend jobs [dict create label $label kind dc dumps iv.dat deck [wobbl::deck::fill bench_iv {} \
            [dict merge $sweep [dict create TITLE $label HEADER $header NETLIST_FILE $netlist \
                INPUTS $inputs DUT $dut]]]]
        lappend keys [list netlist $state]
    }
    set drive {low {0 1} high {1 0} off {0 0}}
    dict for {name model} $models {
        set voltage [dict get $model voltage_range $column]
        if {abs($voltage - $vddio) > 1e-3} {
            bench_fail "model $name gives $voltage V in its $column column, the corner $vddio V"
        }
        set subckt [wobbl::playback::subckt $model $column wobbl_$name]
        foreach state $states {
            lassign [dict get $drive $state] ku kd
            set label "$cell $column playback-$name-$state"
            lappend jobs [dict create label $label kind dc dumps iv.dat deck [wobbl::deck::fill playback_iv {} \
                [dict merge $sweep [dict create TITLE $label SUBCKT $subckt IOVDD $voltage \
                    INSTANCE "xpb pad iovdd iovss iovss iovdd wobbl_$name ku=$ku kd=$kd"]]]]
            lappend keys [list $name $state]
        }
    }
    # edges into the [Ramp] load: rising to IOVSS, falling to IOVDD
    set r_load ""
    dict for {name model} $models {
        if {[dict exists $model r_load]} {
            set r_load [dict get $model r_load]
        }
    }
    if {$r_load eq ""} {
        bench_fail "$path gives no R_load for its \[Ramp\]"
    }
    foreach {sense rail} {rise iovss fall iovdd} {
        set label "$cell $column netlist-ramp-$sense"
        set inputs [wobbl::vt::edge_inputs $pad $supply $sense]
        lappend jobs [dict create label $label kind tran dumps edge.dat deck [wobbl::deck::fill bench_edge {} \
            [dict create TITLE $label HEADER $header NETLIST_FILE $netlist INPUTS $inputs \
                LOAD "rload pad $rail $r_load" DUT $dut STEP $wobbl::vt::step STOP $window VECTORS v(pad)]]]
        lappend keys [list ramp $sense]
    }

    set results [wobbl::runner::run $jobs [file join $folder runs]]
    set curves [dict create]
    set ramps [dict create]
    foreach key $keys result $results {
        if {[lindex $key 0] eq "ramp"} {
            set rows [dict get $result dumps edge.dat rows]
            dict set ramps [lindex $key 1] [wobbl::vt::ramp [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]]
        } else {
            dict set curves {*}$key [curves $result]
        }
    }
    # the rail comparison holds only where the pad current returns through IOVDD and IOVSS
    wobbl::playback::check_returns [dict get $curves netlist]

    # pad and rail currents, each of the state's pad current peak inside the rails
    set worst [dict create error -1.0]
    dict for {name model} $models {
        set points [wobbl::playback::test_points $model $vcc]
        set reference [dict map {state sweeps} [dict get $curves netlist] {dict get $sweeps pad}]
        foreach quantity {pad iovdd iovss} {
            set netlist_side [dict map {state sweeps} [dict get $curves netlist] {dict get $sweeps $quantity}]
            set played_side [dict map {state sweeps} [dict get $curves $name] {dict get $sweeps $quantity}]
            set found [wobbl::playback::iv_error $points $netlist_side $played_side $vcc $reference]
            puts [format "note: model %s, %s, %s current: worst %.3f%% in the %s state at %.3f V (playback %.4f mA, netlist %.4f mA, of %.3f mA)" \
                $name $column $quantity [dict get $found error] [dict get $found state] [expr {[dict get $found mv] / 1000.0}] \
                [expr {[dict get $found playback] * 1e3}] [expr {[dict get $found netlist] * 1e3}] \
                [expr {[dict get $found divisor] * 1e3}]]
            if {[dict get $found error] > [dict get $worst error]} {
                set worst $found
            }
        }
        puts "note: model $name compared at [join [lmap {state list} $points {string cat [llength $list] " " $state}] {, }] points"
    }

    # the file's [Ramp] against the netlist's edges
    set ramp_worst -1.0
    dict for {name model} $models {
        foreach sense {rise fall} {
            if {![dict exists $model ramp $column $sense]} {
                bench_fail "model $name has no $sense ramp in its $column column"
            }
            set file_ramp [dict get $model ramp $column $sense]
            set net_ramp [dict get $ramps $sense]
            set dt_error [expr {100.0 * abs([dict get $file_ramp dt] - [dict get $net_ramp dt]) / max([dict get $net_ramp dt], 40e-12)}]
            set dv_error [expr {100.0 * abs([dict get $file_ramp dv] - [dict get $net_ramp dv]) / [dict get $net_ramp dv]}]
            puts [format "note: model %s, %s, %s ramp: file %.4f V in %.2f ps, netlist %.4f V in %.2f ps" $name $column $sense \
                [dict get $file_ramp dv] [expr {[dict get $file_ramp dt] * 1e12}] \
                [dict get $net_ramp dv] [expr {[dict get $net_ramp dt] * 1e12}]]
            set ramp_worst [expr {max($ramp_worst, $dt_error, $dv_error)}]
        }
    }

} message]} {
    bench_fail $message
}
puts [format "iv_error_pct = %.4f" [dict get $worst error]]
puts [format "ramp_error_pct = %.4f" $ramp_worst]
