# Corner tests

namespace eval ::corners_test {
    variable limits [file join $::wobbl::root signoff wobbl.limits.toml]
    variable flow [file join $::wobbl::root flows corners.tcl]
    # volts and degrees agree to a microvolt and a millidegree
    variable tolerance 1e-6
}

# Read only the TOML that the signoff files use: comments, keys, [table],
# [[array]], basic strings, numbers, booleans, arrays and inline tables.
proc ::corners_test::read_toml {path} {
    set text [wobbl::read_text $path]
    set document [dict create]
    set arrays [dict create]
    set target {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            if {[dict exists $document $name] && ![dict exists $arrays $name]} {
                error "$path line $number: $name is already a key"
            }
            dict set arrays $name 1
            dict lappend document $name {}
            set target [list $name [expr {[llength [dict get $document $name]] - 1}]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            if {[dict exists $document $name]} {
                error "$path line $number: table $name is given twice"
            }
            dict set document $name {}
            set target [list $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            error "$path line $number: cannot read '$line'"
        }
        lassign [value $rest "$path line $number"] parsed rest
        if {![regexp {^\s*(#.*)?$} $rest]} {
            error "$path line $number: '$rest' follows the value of $key"
        }
        set table [table_at $document $target]
        if {[dict exists $table $key]} {
            error "$path line $number: $key is given twice"
        }
        dict set table $key $parsed
        set document [table_put $document $target $table]
    }
    return $document
}

proc ::corners_test::table_at {document target} {
    if {[llength $target] == 0} {
        return $document
    }
    lassign $target name index
    if {[llength $target] == 1} {
        return [dict get $document $name]
    }
    return [lindex [dict get $document $name] $index]
}

proc ::corners_test::table_put {document target table} {
    if {[llength $target] == 0} {
        return $table
    }
    lassign $target name index
    if {[llength $target] == 1} {
        dict set document $name $table
    } else {
        set list [dict get $document $name]
        lset list $index $table
        dict set document $name $list
    }
    return $document
}

# read one value from the front of the text
proc ::corners_test::value {text where} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        "\"" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
                error "$where: a string is left open"
            }
            return [list [string map {\\\" \" \\\\ \\} $body] $rest]
        }
        "\{" {
            set table [dict create]
            set rest [string trimleft [string range $text 1 end]]
            if {[string index $rest 0] eq "\}"} {
                return [list $table [string range $rest 1 end]]
            }
            while 1 {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $rest -> key rest]} {
                    error "$where: cannot read the inline table at '$rest'"
                }
                if {[dict exists $table $key]} {
                    error "$where: $key is given twice"
                }
                lassign [value $rest $where] parsed rest
                dict set table $key $parsed
                set rest [string trimleft $rest]
                switch -- [string index $rest 0] {
                    , {set rest [string trimleft [string range $rest 1 end]]}
                    "\}" {return [list $table [string range $rest 1 end]]}
                    default {error "$where: an inline table is left open"}
                }
            }
        }
        "\[" {
            set items {}
            set rest [string trimleft [string range $text 1 end]]
            while 1 {
                if {[string index $rest 0] eq "\]"} {
                    return [list $items [string range $rest 1 end]]
                }
                lassign [value $rest $where] parsed rest
                lappend items $parsed
                set rest [string trimleft $rest]
                switch -- [string index $rest 0] {
                    , {set rest [string trimleft [string range $rest 1 end]]}
                    "\]" {}
                    default {error "$where: an array is left open"}
                }
            }
        }
    }
    if {[regexp {^(true|false)(?![A-Za-z0-9_.])(.*)$} $text -> word rest]} {
        return [list $word $rest]
    }
    if {[regexp {^([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(?![A-Za-z0-9_.])(.*)$} $text -> word rest]} {
        return [list $word $rest]
    }
    error "$where: cannot read the value '$text'"
}

# define the corners of the flow file
proc ::corners_test::flow_corners {path} {
    set ::wobbl::corners {}
    set command ""
    foreach line [split [wobbl::read_text $path] \n] {
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[lindex $command 0] eq "define_corner"} {
            wobbl::define_corner {*}[lrange $command 1 end]
        }
        set command ""
    }
    if {[string trim $command] ne ""} {
        error "$path ends inside a command"
    }
    return $::wobbl::corners
}

# list where the Tcl corners and the limits disagree
proc ::corners_test::disagreements {corners document} {
    variable tolerance
    set problems {}
    if {![dict exists $document kit] || [dict get $document kit] ne $::wobbl::kit::supported} {
        lappend problems "the limits name no kit $::wobbl::kit::supported"
    }
    if {![dict exists $document corner]} {
        return [lappend problems "the limits hold no corners"]
    }
    set named {}
    foreach entry [dict get $document corner] {
        foreach key {name process vdd temp params} {
            if {![dict exists $entry $key]} {
                lappend problems "a corner of the limits has no $key"
            }
        }
        if {![dict exists $entry name]} {
            continue
        }
        set name [dict get $entry name]
        lappend named $name
        if {![dict exists $corners $name]} {
            lappend problems "$name: no Tcl corner of that name"
            continue
        }
        set corner [dict get $corners $name]
        foreach key [dict keys $entry] {
            if {$key ni {name process vdd temp params res cap}} {
                lappend problems "$name: the limits give $key, which no Tcl corner holds"
            }
        }
        if {[dict get $corner column] ne $name} {
            lappend problems "$name: in the [dict get $corner column] column in Tcl"
        }
        if {[dict exists $entry process]} {
            set process [dict get $entry process]
            foreach {key prefix} {mos mos_ dio dio_} {
                if {[dict get $corner $key] ne "$prefix$process"} {
                    lappend problems "$name: $key [dict get $corner $key] against process $process"
                }
            }
        }
        set res [expr {[dict exists $entry res] ? [dict get $entry res] : "typ"}]
        if {[dict get $corner res] ne "res_$res"} {
            lappend problems "$name: res [dict get $corner res] against res $res"
        }
        foreach {key path} {vdd vdd temp temp iovdd {params vddio}} {
            if {![dict exists $entry {*}$path]} {
                lappend problems "$name: the limits give no $path"
                continue
            }
            set given [dict get $entry {*}$path]
            if {![wobbl::is_number $given] || abs([dict get $corner $key] - $given) > $tolerance} {
                lappend problems "$name: $key [dict get $corner $key] against $path $given"
            }
        }
    }
    if {[lsort $named] ne [lsort [dict keys $corners]]} {
        lappend problems "corners {[lsort $named]} in the limits, {[lsort [dict keys $corners]]} in Tcl"
    }
    return $problems
}

# check the weak corner in min and the strong in max
proc ::corners_test::order_problems {corners} {
    set by_column [dict create]
    dict for {name corner} $corners {
        dict set by_column [dict get $corner column] $corner
    }
    set problems {}
    foreach column {typ min max} process {tt ss ff} {
        if {![dict exists $by_column $column]} {
            return [list "no $column column"]
        }
        if {[dict get $by_column $column mos] ne "mos_$process"} {
            lappend problems "$column is [dict get $by_column $column mos]"
        }
    }
    foreach {weak strong} {min typ typ max} {
        foreach key {vdd iovdd} {
            if {!([dict get $by_column $weak $key] < [dict get $by_column $strong $key])} {
                lappend problems "$key of $weak is not below that of $strong"
            }
        }
        if {!([dict get $by_column $weak temp] > [dict get $by_column $strong temp])} {
            lappend problems "temp of $weak is not above that of $strong"
        }
    }
    set resistors {min res_wcs typ res_typ max res_bcs}
    dict for {column res} $resistors {
        if {[dict get $by_column $column res] ne $res} {
            lappend problems "$column is on [dict get $by_column $column res]"
        }
    }
    return $problems
}

# read the limits file
test corners-read-limits {the limits file reads into three corners} -body {
    set document [corners_test::read_toml $corners_test::limits]
    list [dict get $document kit] [lmap entry [dict get $document corner] {dict get $entry name}] \
        [dict get [lindex [dict get $document corner] 1] params vddio]
} -result {ihp-sg13g2 {typ min max} 3.0}

test corners-read-signoff {the reader also reads the signoff file's arrays and tables} -body {
    set document [corners_test::read_toml [file join $::wobbl::root signoff wobbl.toml]]
    list [expr {[llength [dict get $document library cells]] >= 1}] [expr {[llength [dict get $document spec]] >= 1}]
} -result {1 1}

test corners-garbled {garbled copies of the limits file fail to read} -body {
    lmap name {limits_unterminated limits_bad_number limits_bad_inline limits_bad_line
            limits_duplicate_key limits_unclosed_table limits_open_inline limits_absent} {
        set message [testing::error_of [list corners_test::read_toml [testing::cases $name.toml]]]
        puts "  $name: $message"
        expr {$message ne "no error"}
    }
} -result {1 1 1 1 1 1 1 1}

# agree with the Tcl corners of the default flow
test corners-flow-setup {the test setup defines the corners of the flow file} -body {
    set flow [corners_test::flow_corners $corners_test::flow]
    testing::standard_setup
    list [lsort [dict keys $flow]] [expr {$flow eq $::wobbl::corners}]
} -result {{max min typ} 1}

test corners-agree {the flow's corners agree with the limits file} -body {
    set corners [corners_test::flow_corners $corners_test::flow]
    corners_test::disagreements $corners [corners_test::read_toml $corners_test::limits]
} -result {}

test corners-weak-min {the min column is the weak corner and the max column the strong one} -body {
    set corners [corners_test::flow_corners $corners_test::flow]
    set document [corners_test::read_toml $corners_test::limits]
    set limit_corners [dict create]
    foreach entry [dict get $document corner] {
        set res [expr {[dict exists $entry res] ? [dict get $entry res] : "typ"}]
        dict set limit_corners [dict get $entry name] [dict create column [dict get $entry name] \
            mos mos_[dict get $entry process] res res_$res vdd [dict get $entry vdd] \
            iovdd [dict get $entry params vddio] temp [dict get $entry temp]]
    }
    list [corners_test::order_problems $corners] [corners_test::order_problems $limit_corners]
} -result {{} {}}

test corners-weak-swapped {weak and strong corners swapped are caught, in Tcl and in the limits} -body {
    set corners [corners_test::flow_corners $corners_test::flow]
    set swapped [dict create]
    dict for {name corner} $corners {
        set column [dict get {typ typ min max max min} [dict get $corner column]]
        dict set swapped $name [dict replace $corner column $column]
    }
    list [llength [corners_test::order_problems $swapped]] \
        [llength [corners_test::disagreements $corners [corners_test::read_toml [testing::cases limits_swapped.toml]]]]
} -match glob -result {[1-9]* [1-9]*}

test corners-disagree {limits copies that differ from the flow are caught} -body {
    set corners [corners_test::flow_corners $corners_test::flow]
    lmap name {limits_missing_vddio limits_vdd_off limits_res_wrong} {
        set problems [corners_test::disagreements $corners [corners_test::read_toml [testing::cases $name.toml]]]
        puts "  $name: $problems"
        llength $problems
    }
} -result {2 1 1}

test corners-no-capacitors {the pad netlist holds no capacitor, so the limits' cap corner has no Tcl counterpart} -body {
    set found {}
    foreach line [split [wobbl::read_text [dict get [wobbl::kit::paths] spice]] \n] {
        if {[regexp -nocase {^\s*c\S*\s} $line] || [regexp -nocase {cmim|varicap} $line]} {
            lappend found $line
        }
    }
    set found
} -result {}

# pick the IBIS columns whatever order the corners come in
test corners-column-order {corner_names gives typ, min and max whatever order they are defined in} -body {
    set orders {}
    foreach order {{fast slow nominal} {nominal slow fast} {slow fast nominal}} {
        set ::wobbl::corners {}
        foreach name $order {
            switch -- $name {
                nominal {wobbl::define_corner nominal -column typ -mos mos_tt -dio dio_tt -res res_typ -vdd 1.2 -iovdd 3.3 -temp 25}
                slow {wobbl::define_corner slow -column min -mos mos_ss -dio dio_ss -res res_wcs -vdd 1.08 -iovdd 3.0 -temp 125}
                fast {wobbl::define_corner fast -column max -mos mos_ff -dio dio_ff -res res_bcs -vdd 1.32 -iovdd 3.6 -temp -40}
            }
        }
        lappend orders [wobbl::corner_names]
    }
    set orders
} -cleanup {
    testing::standard_setup
} -result {{nominal slow fast} {nominal slow fast} {nominal slow fast}}

test corners-column-twice {a column given twice and one left out is refused} -body {
    set ::wobbl::corners {}
    wobbl::define_corner typ -column typ -mos mos_tt -dio dio_tt -res res_typ -vdd 1.2 -iovdd 3.3 -temp 25
    wobbl::define_corner typ2 -column typ -mos mos_tt -dio dio_tt -res res_typ -vdd 1.2 -iovdd 3.3 -temp 27
    wobbl::define_corner max -column max -mos mos_ff -dio dio_ff -res res_bcs -vdd 1.32 -iovdd 3.6 -temp -40
    testing::error_of {wobbl::corner_names}
} -cleanup {
    testing::standard_setup
} -result {wobbl: define one corner for each IBIS column typ, min and max (the typ column has 2)}

test corners-define-garbled {define_corner refuses a garbled or missing value} -body {
    set ::wobbl::corners {}
    set good {-column typ -mos mos_tt -dio dio_tt -res res_typ -vdd 1.2 -iovdd 3.3 -temp 25}
    list \
        [testing::error_of [list wobbl::define_corner bad {*}[dict replace $good -vdd 1.2V]]] \
        [testing::error_of [list wobbl::define_corner bad {*}[dict replace $good -iovdd nan]]] \
        [testing::error_of [list wobbl::define_corner bad {*}[dict replace $good -column mid]]] \
        [testing::error_of [list wobbl::define_corner bad {*}[dict remove $good -temp]]] \
        [testing::error_of [list wobbl::define_corner bad {*}$good -cap cap_wcs]] \
        [testing::error_of [list wobbl::define_corner bad {*}$good -vdd]] \
        [dict size $::wobbl::corners]
} -cleanup {
    testing::standard_setup
} -match glob -result {{wobbl: define_corner bad: -vdd is not a number: 1.2V} {wobbl: define_corner bad: -iovdd is not a number: nan} {wobbl: define_corner bad: -column is typ, min or max} {wobbl: define_corner: -temp is required} {wobbl: define_corner: unknown option -cap*} {wobbl: define_corner: options come in pairs*} 0}
