# Corners and pads

namespace eval ::wobbl::pad {
    variable roles {
        output        {c2p I pad B}
        three-state   {c2p I c2p_en I pad B}
        bidirectional {c2p I c2p_en I p2c O pad B}
        input         {p2c O pad B}
    }
    variable supplies {iovdd B iovss B vdd B vss B}
    variable model_types {
        output Output three-state 3-state bidirectional I/O input Input
    }
}

proc ::wobbl::options {command words defaults} {
    set options $defaults
    if {[llength $words] % 2} {
        ::wobbl::fail "$command: options come in pairs: $words"
    }
    foreach {key value} $words {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name] || ![string match -* $key]} {
            ::wobbl::fail "$command: unknown option $key (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set options $name $value
    }
    dict for {name value} $options {
        if {$value eq "" } {
            ::wobbl::fail "$command: -$name is required"
        }
    }
    return $options
}

# name a corner with its process, supplies and temperature
proc ::wobbl::define_corner {name args} {
    variable corners
    set corner [options define_corner $args \
        {column "" mos "" dio "" res "" vdd "" iovdd "" temp ""}]
    if {[dict get $corner column] ni {typ min max}} {
        fail "define_corner $name: -column is typ, min or max"
    }
    foreach key {vdd iovdd temp} {
        if {![is_number [dict get $corner $key]]} {
            fail "define_corner $name: -$key is not a number: [dict get $corner $key]"
        }
    }
    dict set corner name $name
    dict set corners $name $corner
    return $name
}

proc ::wobbl::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "no corner named $name (defined: [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# corners in the order of the IBIS columns
proc ::wobbl::corner_names {} {
    variable corners
    set names {}
    foreach column {typ min max} {
        set found {}
        dict for {name corner} $corners {
            if {[dict get $corner column] eq $column} {
                lappend found $name
            }
        }
        if {[llength $found] != 1} {
            fail "define one corner for each IBIS column typ, min and max (the $column column has [llength $found])"
        }
        lappend names [lindex $found 0]
    }
    return $names
}

# declare a cell, checked against the kit's CDL
proc ::wobbl::define_pad {cell args} {
    variable pads
    set pad [options define_pad $args {kind "" model "" fixture 50 window 10e-9 load_window 80e-9}]
    set kind [dict get $pad kind]
    if {![dict exists $::wobbl::pad::roles $kind]} {
        fail "define_pad $cell: -kind is one of [dict keys $::wobbl::pad::roles]"
    }
    if {![regexp {^[a-z][a-z0-9_]{0,19}$} [dict get $pad model]]} {
        fail "define_pad $cell: -model must be 1 to 20 lower-case letters, digits or _"
    }

    # an output-only cell's two models add _split and _combined to the name
    if {$kind eq "output" && [string length [dict get $pad model]] > 11} {
        fail "define_pad $cell: -model of an output cell must be 11 characters or fewer, so that\
            [dict get $pad model]_combined stays within IBIS's 20"
    }
    foreach key {fixture window load_window} {
        if {![is_number [dict get $pad $key]] || [dict get $pad $key] <= 0} {
            fail "define_pad $cell: -$key must be a positive number, not [dict get $pad $key]"
        }
    }
    set expected [dict merge $::wobbl::pad::supplies [dict get $::wobbl::pad::roles $kind]]
    set found [kit::cell $cell]
    set pins [dict get $found pins]
    if {[lsort [dict keys $expected]] ne [lsort $pins]} {
        fail "define_pad $cell: a $kind pad has pins {[lsort [dict keys $expected]]}, the kit gives {[lsort $pins]}"
    }
    dict for {pin direction} $expected {
        set given [dict get $found directions $pin]
        if {$given ne $direction} {
            fail "define_pad $cell: pin $pin is $given in the CDL, a $kind pad needs $direction"
        }
    }
    dict set pad cell $cell
    dict set pad pins $pins
    dict set pad model_type [dict get $::wobbl::pad::model_types $kind]
    dict set pad three_state [expr {$kind in {three-state bidirectional}}]
    dict set pads $cell $pad
    return $cell
}

proc ::wobbl::pad {cell} {
    variable pads
    if {![dict exists $pads $cell]} {
        fail "$cell is not declared with define_pad"
    }
    return [dict get $pads $cell]
}
