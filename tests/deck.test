# Deck tests

namespace eval ::deck_test {
    variable netlist_lines {{.global sub!} {vsub sub! iovss 0}}
    variable control_lines {{set num_threads=1} {altermod darea tt=0}}
}

# find the templates that place the pad
proc ::deck_test::pad_templates {} {
    set names {}
    foreach path [lsort [glob -directory [file join $::wobbl::root templates] *.sp]] {
        set text [wobbl::read_text $path]
        if {[string match *@DUT@* $text] || [string match *@RING@* $text]} {
            lappend names [file rootname [file tail $path]]
        }
    }
    return $names
}

# find the templates that place no pad
proc ::deck_test::behavioural_templates {} {
    set names {}
    foreach path [lsort [glob -directory [file join $::wobbl::root templates] *.sp]] {
        set text [wobbl::read_text $path]
        if {![string match *@DUT@* $text] && ![string match *@RING@* $text]} {
            lappend names [file rootname [file tail $path]]
        }
    }
    return $names
}

# check that a deck loads no kit file and runs on one thread
proc ::deck_test::behavioural_problems {text} {
    set lines [lmap line [split $text \n] {string trim $line}]
    set problems {}
    foreach token {@HEADER@ @NETLIST@ @NETLIST_FILE@ @MODELS@ @HAZARDS@} {
        if {[string match *$token* $text]} {
            lappend problems "loads the kit through $token"
        }
    }
    foreach line $lines {
        if {[regexp -nocase {^\.(include|inc|lib)\s} $line]} {
            lappend problems "loads a file: $line"
        }
    }
    set control [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    set threads [lsearch -exact $lines {set num_threads=1}]
    if {$control < 0 || $end < $control || $threads < $control || $threads > $end} {
        lappend problems "no 'set num_threads=1' in its .control block"
    }
    return $problems
}

# find the templates the package fills
proc ::deck_test::filled_by_code {} {
    set names {}
    foreach path [glob -directory $::wobbl::libdir *.tcl] {
        foreach {-> name} [regexp -all -inline {deck::fill\s+([A-Za-z0-9_]+)} [wobbl::read_text $path]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return [lsort $names]
}

# fill a template with plain values
proc ::deck_test::fill_plain {name} {
    testing::standard_setup
    set text [wobbl::deck::template $name]
    set common {MODELS TEMP NETLIST HAZARDS SUPPLIES OPTIONS CONTROL}
    set values [dict create TITLE "$name plain" \
        DUT [wobbl::deck::dut [wobbl::pad sg13g2_IOPadInOut30mA]]]
    foreach {-> token} [regexp -all -inline {@([A-Z_]+)@} $text] {
        if {$token ni $common && ![dict exists $values $token]} {
            dict set values $token 1
        }
    }
    return [wobbl::deck::fill $name [wobbl::corner typ] $values]
}

# check where each hazard line sits
proc ::deck_test::hazard_places {text} {
    variable netlist_lines
    variable control_lines
    set lines [lmap line [split $text \n] {string trim $line}]
    set control [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    set analysis -1
    for {set i [expr {$control + 1}]} {$i < $end} {incr i} {
        if {[regexp {^(op|dc|ac|tran|run)(\s|$)} [lindex $lines $i]]} {
            set analysis $i
            break
        }
    }
    set problems {}
    if {$control < 0 || $end < $control || $analysis < 0} {
        return [list "no .control block with an analysis"]
    }
    foreach line $netlist_lines {
        set found [lsearch -all -exact $lines $line]
        if {[llength $found] != 1 || [lindex $found 0] > $control} {
            lappend problems "netlist line '$line' at {$found}"
        }
    }
    foreach line $control_lines {
        set found [lsearch -all -exact $lines $line]
        if {[llength $found] != 1 || [lindex $found 0] < $control || [lindex $found 0] > $analysis} {
            lappend problems "control line '$line' at {$found}"
        }
    }
    return $problems
}

# carry the three hazard lines in every pad deck
test deck-hazard-source {deck.tcl gives the hazard lines} -body {
    list [split [wobbl::deck::hazard_netlist] \n] [split [wobbl::deck::hazard_control] \n]
} -result [list $::deck_test::netlist_lines $::deck_test::control_lines]

test deck-templates-known {every template the package fills places the pad or is a behavioural playback or bench deck on one thread} -body {
    set pads [deck_test::pad_templates]
    set filled [deck_test::filled_by_code]
    puts "  pad templates: $pads; filled by the package: $filled"
    set problems {}
    foreach name $filled {
        if {$name ni $pads && ![regexp {^(playback|bench)_} $name]} {
            lappend problems "$name places no pad and is not a playback or bench deck"
        }
    }
    foreach name [deck_test::behavioural_templates] {
        foreach problem [deck_test::behavioural_problems [wobbl::deck::template $name]] {
            lappend problems "$name: $problem"
        }
    }
    # plant both faults in a copy of a behavioural template
    set planted [string map [list "set num_threads=1\n" "" "@SUBCKT@\n" "@SUBCKT@\n.include @HEADER@\n"] \
        [wobbl::deck::template playback_edge]]
    list $filled [lmap name $filled {expr {$name in $pads}}] $problems [deck_test::behavioural_problems $planted]
} -result {{bench_edge ccomp_ac ccomp_ramp edge edge_far iv playback_edge playback_stage ring ring_driver stage_ac stage_dc stage_edge} {1 1 1 1 1 1 0 0 1 1 1 1 1} {} {{loads the kit through @HEADER@} {loads a file: .include @HEADER@} {no 'set num_threads=1' in its .control block}}}

test deck-templates-hazards {every pad template carries the hazard lines in their places} -body {
    set problems {}
    foreach name [deck_test::pad_templates] {
        set text [deck_test::fill_plain $name]
        foreach problem [deck_test::hazard_places $text] {
            lappend problems "$name: $problem"
        }
    }
    set problems
} -result {}

test deck-hazards-detect {a deck with the diode line after its analysis is caught} -body {
    set text [deck_test::fill_plain op]
    set moved [string map [list "altermod darea tt=0\nop\n" "op\naltermod darea tt=0\n"] $text]
    list [expr {$moved ne $text}] [deck_test::hazard_places $moved] \
        [deck_test::hazard_places [string map [list ".global sub!\n" ""] $text]]
} -match glob -result {1 {{control line 'altermod darea tt=0' at *}} {{netlist line '.global sub!' at {}}}}

# refuse a transient step finer than 5 ps
test deck-step-limit {a step exactly 5 ps is accepted, in any spelling} -body {
    lmap step {5p 5ps 5.0p 5e-12 0.005n 5000f 10p 1n} {
        testing::error_of [list wobbl::deck::check "* step\n.tran $step 1n\n.end\n"]
    }
} -result [lrepeat 8 {no error}]

test deck-step-past {a step just finer than 5 ps is refused} -body {
    lmap step {4.999p 4.99p 4999f 4.999e-12 4p 1p} {
        testing::error_of [list wobbl::deck::check "* step\n.tran $step 1n\n.end\n"]
    }
} -match glob -result [lrepeat 6 {wobbl: transient step * is finer than 5 ps*}]

test deck-step-control {a step in the control block is held to the same limit} -body {
    list [testing::error_of {wobbl::deck::check "* step\n.control\ntran 4.999p 1n\n.endc\n.end\n"}] \
        [testing::error_of {wobbl::deck::check "* step\n.control\n  TRAN 5p 1n\n.endc\n.end\n"}]
} -match glob -result {{wobbl: transient step 4.999p is finer than 5 ps*} {no error}}

test deck-step-garbled {a step that is not a number is refused} -body {
    testing::error_of {wobbl::deck::check "* step\n.tran 5x5p 1n\n.end\n"}
} -match glob -result {wobbl: cannot read *}

test deck-step-fill {the edge template is refused just past the limit and filled at it} -body {
    testing::standard_setup
    set pad [wobbl::pad sg13g2_IOPadInOut30mA]
    set values [dict create TITLE "step edge" INPUTS "vc2p c2p 0 0\nven c2p_en 0 1.2" \
        LOAD "rload pad iovss 50" DUT [wobbl::deck::dut $pad] STOP 1e-9]
    list \
        [testing::error_of {wobbl::deck::fill edge [wobbl::corner typ] [dict merge $values {STEP 4.999e-12}]}] \
        [testing::error_of {wobbl::deck::fill edge [wobbl::corner typ] [dict merge $values {STEP 5e-12}]}]
} -match glob -result {{wobbl: transient step 4.999e-12 is finer than 5 ps*} {no error}}

test deck-step-runner {the run pool refuses a deck just past the limit before it starts} -body {
    set runs [testing::temp_dir deck_step]
    set deck "* step runner\nv1 a 0 1\nr1 a 0 1k\n.tran 4.999p 1n\n.end\n"
    list [testing::error_of [list wobbl::runner::run [list [dict create label "step runner" kind tran deck $deck]] $runs]] \
        [glob -nocomplain -directory $runs *]
} -match glob -result {{wobbl: transient step 4.999p is finer than 5 ps*} {}}

# refuse an unfilled token and a missing title
test deck-unfilled-token {a token left unfilled is refused} -body {
    testing::standard_setup
    set pad [wobbl::pad sg13g2_IOPadInOut30mA]
    list \
        [testing::error_of {wobbl::deck::fill op [wobbl::corner typ] [dict create TITLE "op" INPUTS "" DUT [wobbl::deck::dut $pad]]}] \
        [testing::error_of {wobbl::deck::fill op [wobbl::corner typ] [dict create TITLE "op" INPUTS "" DUT [wobbl::deck::dut $pad] PAD 0]}]
} -result {{wobbl: template op: @PAD@ was not filled} {no error}}

test deck-unfilled-value {a token left in a given value is refused} -body {
    testing::standard_setup
    set pad [wobbl::pad sg13g2_IOPadInOut30mA]
    testing::error_of {wobbl::deck::fill op [wobbl::corner typ] [dict create TITLE "op" INPUTS "vc2p c2p 0 @LEVEL@" DUT [wobbl::deck::dut $pad] PAD 0]}
} -result {wobbl: template op: @LEVEL@ was not filled}

test deck-missing-title {a deck without its title line is refused} -body {
    set deck "* title\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
    list \
        [testing::error_of [list wobbl::deck::check $deck]] \
        [testing::error_of [list wobbl::deck::check [join [lrange [split $deck \n] 1 end] \n]]] \
        [testing::error_of [list wobbl::deck::check "\n$deck"]] \
        [testing::error_of [list wobbl::deck::check "*\nv1 a 0 1\n.end\n"]]
} -match glob -result {{no error} {wobbl: a deck starts with its title line, not 'v1 a 0 1'} {wobbl: a deck starts with its title line, not ''} {wobbl: a deck starts with its title line*}}

test deck-missing-template {a template that does not exist is refused} -body {
    testing::error_of {wobbl::deck::fill no_such_template {} {}}
} -match glob -result {wobbl: cannot read *no_such_template.sp}

test deck-long-window {the 80 ns SSTL deck and the ring run at reltol 1e-4 and no deck sets a largest step} -body {
    set found {}
    foreach path [lsort [glob -directory [file join $::wobbl::root templates] *.sp]] {
        set text [wobbl::read_text $path]
        set name [file rootname [file tail $path]]
        if {[regexp -line {^\.options .*reltol=(\S+)} $text -> reltol]} {
            lappend found $name $reltol
        }
        if {[regexp -line {^\.tran[ \t]+\S+[ \t]+\S+[ \t]+\S} $text]} {
            lappend found $name "sets more than a step and a stop"
        }
    }
    testing::standard_setup
    list $found [dict get [wobbl::pad sg13g2_IOPadInOut30mA] load_window]
} -result {{edge_far 1e-4 ring 1e-4} 80e-9}
