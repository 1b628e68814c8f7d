# Kit loading

namespace eval ::wobbl::kit {
    variable supported ihp-sg13g2
    variable files {}
    variable cdl {}
    variable spice {}
    # the kit's MOS subcircuits, each of which takes m as its multiplier
    variable transistors {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
}

# find the kit from PDK and PDK_ROOT
proc ::wobbl::kit::root {} {
    variable supported
    if {![info exists ::env(PDK)] || $::env(PDK) eq ""} {
        ::wobbl::fail "PDK is not set; wobbl supports only PDK=$supported"
    }
    if {$::env(PDK) ne $supported} {
        ::wobbl::fail "PDK=$::env(PDK) is not supported; wobbl supports only PDK=$supported"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::wobbl::fail "PDK_ROOT is not set; it must name the folder that holds $supported"
    }
    set root [file join $::env(PDK_ROOT) $supported]
    if {![file isdirectory $root]} {
        ::wobbl::fail "PDK_ROOT=$::env(PDK_ROOT) holds no $supported folder"
    }
    return $root
}

# the kit files that wobbl reads; tests may point cdl and spice at copies
proc ::wobbl::kit::paths {} {
    variable files
    set root [root]
    set io [file join $root libs.ref sg13g2_io]
    set found [dict create \
        cdl [file join $io cdl sg13g2_io.cdl] \
        spice [file join $io spice sg13g2_io.spi] \
        spiceinit [file join $root libs.tech ngspice .spiceinit] \
        models [file join $root libs.tech ngspice models]]
    set found [dict merge $found $files]
    dict for {name path} $found {
        if {![file exists $path]} {
            ::wobbl::fail "the kit has no $name file at $path"
        }
    }
    return $found
}

proc ::wobbl::kit::use {args} {
    variable files
    variable cdl
    variable spice
    set files $args
    set cdl {}
    set spice {}
}

# join continuation lines and drop comments, keeping PININFO
proc ::wobbl::kit::cards {text} {
    set cards {}
    foreach line [split [string map [list \r {}] $text] \n] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $cards] == 0} {
                continue
            }
            lset cards end "[lindex $cards end] $rest"
            continue
        }
        if {[regexp {^\*\.PININFO(.*)$} $line -> rest]} {
            lappend cards "*.PININFO $rest"
            continue
        }
        if {[string match {\**} $line] || [string trim $line] eq ""} {
            continue
        }
        lappend cards $line
    }
    return $cards
}

# read cell names, pins and directions from the CDL
proc ::wobbl::kit::read_cdl {path} {
    set cells [dict create]
    set current ""
    foreach card [cards [::wobbl::read_text $path]] {
        set words [regexp -all -inline {\S+} $card]
        set head [string toupper [lindex $words 0]]
        if {$head eq ".SUBCKT"} {
            if {[llength $words] < 2} {
                ::wobbl::fail "$path: .SUBCKT line with no name: $card"
            }
            set current [lindex $words 1]
            dict set cells $current [dict create pins [lrange $words 2 end] directions {}]
        } elseif {$head eq "*.PININFO" && $current ne ""} {
            foreach word [lrange $words 1 end] {
                if {![regexp {^([^:]+):([IOB])$} $word -> pin direction]} {
                    ::wobbl::fail "$path: cannot read PININFO entry '$word' of $current"
                }
                dict set cells $current directions $pin $direction
            }
        } elseif {$head eq ".ENDS"} {
            set current ""
        }
    }
    return $cells
}

# read the subcircuit headers of the SPICE netlist
proc ::wobbl::kit::read_spice {path} {
    set cells [dict create]
    foreach card [cards [::wobbl::read_text $path]] {
        set words [regexp -all -inline {\S+} $card]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [llength $words] >= 2} {
            dict set cells [lindex $words 1] [lrange $words 2 end]
        }
    }
    return $cells
}

proc ::wobbl::kit::load {} {
    variable cdl
    variable spice
    if {$cdl eq ""} {
        set paths [paths]
        set cdl [read_cdl [dict get $paths cdl]]
        set spice [read_spice [dict get $paths spice]]
    }
}

# confirm a cell from both files, by pin name
proc ::wobbl::kit::cell {name} {
    variable cdl
    variable spice
    load
    if {![dict exists $cdl $name]} {
        ::wobbl::fail "$name is not a cell of the kit's CDL"
    }
    if {![dict exists $spice $name]} {
        ::wobbl::fail "$name is not a subcircuit of the kit's SPICE netlist"
    }
    set cdl_pins [dict get $cdl $name pins]
    set spice_pins [dict get $spice $name]
    set directions [dict get $cdl $name directions]
    if {[lsort $cdl_pins] ne [lsort $spice_pins]} {
        ::wobbl::fail "$name has pins {$cdl_pins} in the CDL but {$spice_pins} in the SPICE netlist"
    }
    if {[lsort [dict keys $directions]] ne [lsort $cdl_pins]} {
        ::wobbl::fail "$name: the CDL's PININFO names {[dict keys $directions]}, its pins are {$cdl_pins}"
    }
    return [dict create pins $spice_pins directions $directions]
}

# an instance line, each node given by pin name
proc ::wobbl::kit::instance {instance name nodes} {
    set pins [dict get [cell $name] pins]
    if {[lsort [dict keys $nodes]] ne [lsort $pins]} {
        ::wobbl::fail "instance $instance of $name: nodes given for {[lsort [dict keys $nodes]]}, pins are {[lsort $pins]}"
    }
    set line $instance
    foreach pin $pins {
        append line " " [dict get $nodes $pin]
    }
    return "$line $name"
}

# copy the netlist that characterisation reads under build/kit
proc ::wobbl::kit::netlist_copy {} {
    set source [dict get [paths] spice]
    set target [::wobbl::build kit sg13g2_io.spi]
    set text [::wobbl::read_text $source]
    if {![file exists $target] || [::wobbl::read_text $target] ne $text} {
        ::wobbl::write_text $target $text
    }
    return $target
}

# the netlist copy whose output-only cells hold their driver off: the gate
# level shifter of each is replaced by sources that hold ngate at IOVSS and
# pgate at IOVDD, so only the clamps and the off transistors conduct
proc ::wobbl::kit::forced_off_copy {} {
    set source [netlist_copy]
    set target [::wobbl::build kit sg13g2_io_forced_off.spi]
    set shifter sg13g2_GateLevelUpInv
    set subckts [read_spice $source]
    if {![dict exists $subckts $shifter]} {
        ::wobbl::fail "$source has no $shifter, so no driver can be held off"
    }
    set shifter_pins [dict get $subckts $shifter]
    if {"ngate" ni $shifter_pins || "pgate" ni $shifter_pins} {
        ::wobbl::fail "$shifter has pins {$shifter_pins}, without ngate and pgate"
    }
    set lines {}
    set current ""
    set forced {}
    foreach line [split [::wobbl::read_text $source] \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            set pins [lrange $words 2 end]
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match -nocase x* $head] && [lindex $words end] eq $shifter} {
            set nodes [lrange $words 1 end-1]
            if {[llength $nodes] != [llength $shifter_pins] || "iovss" ni $pins || "iovdd" ni $pins} {
                ::wobbl::fail "$current: cannot read the $shifter instance '$line'"
            }
            set net [dict create {*}[concat {*}[lmap pin $shifter_pins node $nodes {list $pin $node}]]]
            lappend lines "* driver held off by wobbl: $line" \
                "vforce_ngate [dict get $net ngate] iovss 0" \
                "vforce_pgate [dict get $net pgate] iovdd 0"
            lappend forced $current
            continue
        }
        lappend lines $line
    }
    if {[llength $forced] == 0} {
        ::wobbl::fail "$source: no cell drives its pad through $shifter, so no driver can be held off"
    }
    set text [join $lines \n]
    if {![file exists $target] || [::wobbl::read_text $target] ne $text} {
        ::wobbl::write_text $target $text
    }
    return [dict create path $target cells $forced]
}

# The netlist copy of the ring study: inside each subcircuit, the transistors
# that share every node, model and parameter become one instance whose m is
# their count (the kit's MOS subcircuits pass m to the model as its
# multiplier). Nothing else changes. Returns the path and the counts before
# and after.
proc ::wobbl::kit::merged_copy {{source ""} {target ""}} {
    variable transistors
    if {$source eq ""} {
        set source [netlist_copy]
    }
    if {$target eq ""} {
        set target [::wobbl::build kit sg13g2_io_merged.spi]
    }
    set lines {}
    set groups {}
    set before 0
    set current ""
    foreach line [split [::wobbl::read_text $source] \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {[string match +* $head]} {
            ::wobbl::fail "$source: continuation lines are not read by the merge: '$line'"
        }
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            set groups {}
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match x* $head]} {
            set positional {}
            set parameters {}
            set multiplier 1
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> name value]} {
                    if {[string tolower $name] eq "m"} {
                        if {![string is double -strict $value] || $value <= 0} {
                            ::wobbl::fail "$source: $current: cannot read the multiplier of '$line'"
                        }
                        set multiplier $value
                    } else {
                        lappend parameters [string tolower $name]=$value
                    }
                } elseif {[llength $parameters] > 0} {
                    ::wobbl::fail "$source: $current: a node follows a parameter in '$line'"
                } else {
                    lappend positional $word
                }
            }
            if {[lindex $positional end] in $transistors} {
                incr before
                set key [concat $positional [lsort $parameters]]
                if {[dict exists $groups $key]} {
                    set index [dict get $groups $key]
                    lset lines $index 1 [expr {[lindex $lines $index 1] + $multiplier}]
                } else {
                    dict set groups $key [llength $lines]
                    lappend lines [list [lindex $words 0] $multiplier $key]
                }
                continue
            }
        }
        lappend lines [list $line]
    }
    set after 0
    set text [join [lmap entry $lines {
        if {[llength $entry] == 1} {
            lindex $entry 0
        } else {
            incr after
            lassign $entry name multiplier key
            set count [expr {$multiplier == int($multiplier) ? int($multiplier) : $multiplier}]
            string cat "$name " [join $key] " m=$count"
        }
    }] \n]
    if {$before == 0} {
        ::wobbl::fail "$source: no transistor of {$transistors} to merge"
    }
    if {![file exists $target] || [::wobbl::read_text $target] ne $text} {
        ::wobbl::write_text $target $text
    }
    return [dict create path $target before $before after $after]
}

# corner library sections of every deck
proc ::wobbl::kit::model_lines {corner} {
    set models [dict get [paths] models]
    set lines {}
    foreach {file section} [list \
            cornerMOShv.lib [dict get $corner mos] \
            cornerMOSlv.lib [dict get $corner mos] \
            cornerDIO.lib [dict get $corner dio] \
            cornerRES.lib [dict get $corner res]] {
        lappend lines ".lib $models/$file $section"
    }
    return [join $lines \n]
}
