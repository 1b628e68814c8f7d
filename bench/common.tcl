# Bench set-up

lappend auto_path [file join [pwd] lib]
package require wobbl

proc bench_fail {message} {
    puts stderr "$::bench_name bench: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        bench_fail "$name is not set; signoff runs this bench"
    }
    return $::env($name)
}

# the cell, the corner and signoff's files; sets the variables of the bench
proc bench_setup {argv} {
    uplevel #0 {
        if {[llength $argv] != 1} {
            bench_fail "usage: tclsh bench/$bench_name.tcl CELL"
        }
        set cell [lindex $argv 0]
        set column [setting SIGNOFF_CORNER]
        if {$column ni {typ min max}} {
            bench_fail "corner $column is not an IBIS column (typ, min, max)"
        }
        set header [setting SIGNOFF_HEADER]
        set netlist [setting SIGNOFF_NETLIST]
        set folder [setting SIGNOFF_DIR]
        set vddio [setting SIGNOFF_VDDIO]
        set vcc [expr {round($vddio * 1000)}]
        if {[catch {set pins [dict get [wobbl::kit::read_spice $netlist] $cell]} message]} {
            bench_fail "$netlist gives no subcircuit $cell: $message"
        }
        set three_state [expr {"c2p_en" in $pins}]
        set dut "xdut"
        foreach pin $pins {
            append dut " $pin"
        }
        append dut " $cell"

        # the characterisation's own inputs, at the supply parameter of signoff's header
        set pad [dict create cell $cell three_state $three_state]
        set supply {vdd {vdd}}
    }
}
