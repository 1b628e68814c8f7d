#!/usr/bin/env tclsh
# Edge proof bench

set bench_name edges
source [file join [file dirname [info script]] common.tcl]

bench_setup $argv
if {$kind eq "input"} {
    bench_fail "$cell is an input cell, which has no edges to prove"
}
set candidate [file join build vt [string tolower $cell].ibs]
if {![file exists $candidate]} {
    bench_fail "$candidate has not been built"
}

if {[catch {
    set jobs {}
    set keys {}

    # edges into the unseen loads: the netlist, and every model of the candidate
    # with its V-t tables by both solves
    set candidates [wobbl::ibis::parse $candidate]
    set suffixes [wobbl::playback::suffixes $candidates]
    set loads [wobbl::proof::loads [wobbl::proof::scale $candidates]]
    foreach load $loads {
        set load_name [dict get $load name]
        foreach sense {rise fall} {
            set label "$cell $column proof-netlist-$load_name-$sense"
            lappend jobs [wobbl::proof::netlist_job $label $load \
                [wobbl::vt::edge_inputs $pad $supply $sense] $header $netlist $dut]
            lappend keys [list proof netlist $load_name $sense]
            dict for {name model} $candidates {
                foreach method $wobbl::proof::methods {
                    set label "$cell $column proof-$name-$method-$load_name-$sense"
                    lappend jobs [wobbl::proof::playback_job $label $load $sense $model $column $method]
                    lappend keys [list proof $name $method $load_name $sense]
                }
            }
        }
    }

    set results [wobbl::runner::run $jobs [file join $folder runs]]
    set edges [dict create]
    foreach key $keys result $results {
        dict set edges {*}[lrange $key 1 end] $result
    }

    # the far ends of the unseen loads
    set records [dict create]
    foreach load $loads {
        set load_name [dict get $load name]
        set far [dict get $load far]
        foreach sense {rise fall} {
            set reference [wobbl::proof::far_end [dict get $edges netlist $load_name $sense] $far]
            dict for {name model} $candidates {
                foreach method $wobbl::proof::methods {
                    set result [dict get $edges $name $method $load_name $sense]
                    if {[catch {wobbl::proof::compare $reference [wobbl::proof::far_end $result $far] \
                            [dict get $load line_delay]} found]} {
                        bench_fail "model $name, $method, $load_name $sense: [string map {{wobbl: } {}} $found];\
                            see [dict get $edges netlist $load_name $sense dir] and [dict get $result dir]"
                    }
                    puts [format "note: model %s, %s, %s, %s %s: t50 netlist %.2f ps, playback %.2f ps, %.4f%%;\
                        dt netlist %.2f ps, playback %.2f ps, %.4f%%; 1%% of level moves t50 %.2f ps" \
                        $name $column $method $load_name $sense \
                        [expr {[dict get $found netlist delay] * 1e12}] [expr {[dict get $found playback delay] * 1e12}] \
                        [dict get $found delay_error] \
                        [expr {[dict get $found netlist transition] * 1e12}] [expr {[dict get $found playback transition] * 1e12}] \
                        [dict get $found slew_error] [expr {[dict get $found level_shift] * 1e12}]]
                    dict lappend records $method [dict merge $found [dict create model $name load $load_name sense $sense]]
                }
            }
        }
    }
    # the worst of each solve and model; the least-squares one is the figure
    set figures {}
    dict for {name model} $candidates {
        foreach method $wobbl::proof::methods {
            set own {}
            foreach record [dict get $records $method] {
                if {[dict get $record model] eq $name} {
                    lappend own $record
                }
            }
            foreach figure {delay_error slew_error} {
                set found [wobbl::proof::worst $own $figure]
                puts [format "note: %s, %s, worst %s %.4f%% on model %s, %s %s" $column $method \
                    $figure [dict get $found $figure] $name [dict get $found load] [dict get $found sense]]
                if {$method eq "least_squares"} {
                    set label [dict get {delay_error vt_delay_error_pct slew_error vt_slew_error_pct} $figure]
                    lappend figures [format "%s%s = %.4f" $label [dict get $suffixes $name] [dict get $found $figure]]
                }
            }
        }
    }

    # the split model against the combined one on every load and edge
    set paired [dict create]
    dict for {name suffix} $suffixes {
        if {$suffix in {_split _combined}} {
            dict set paired $suffix $name
        }
    }
    if {[dict size $paired] == 2} {
        set split [dict get $paired _split]
        set combined [dict get $paired _combined]
        foreach method $wobbl::proof::methods {
            set gaps [wobbl::proof::model_gaps [dict get $records $method] $split $combined]
            foreach gap $gaps {
                puts [format "note: %s, %s, %s %s: %s less %s, delay %+.2f ps, 20%% to 80%% time %+.2f ps" \
                    $column $method [dict get $gap load] [dict get $gap sense] $combined $split \
                    [expr {[dict get $gap delay] * 1e12}] [expr {[dict get $gap transition] * 1e12}]]
            }
            foreach figure {delay_gap transition_gap} label {delay {20% to 80% time}} {
                set found [wobbl::proof::worst $gaps $figure]
                puts [format "note: %s, %s, largest %s difference of %s and %s: %.2f ps, %s %s" $column $method \
                    $label $combined $split [expr {[dict get $found $figure] * 1e12}] \
                    [dict get $found load] [dict get $found sense]]
            }
        }
    }
} message]} {
    bench_fail $message
}
puts [join $figures \n]
