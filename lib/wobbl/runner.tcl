# Run pool

namespace eval ::wobbl::runner {
    # Longest run of each kind seen in the test cases, in seconds (for a ring,
    # in the runs of the ring study's review, 267 s at 16 drivers). A job that
    # runs ten times as long is stopped as hung; the decks themselves are
    # bounded by iteration limits and a fixed number of output points.
    variable longest {op 2 dc 6 ac 2 tran 30 ring 270 grid 30}
    variable hashes {}
    variable loads {}
    variable version ""
    variable active {}
    variable finished 0
    variable errors {
        {(?i)^\s*error\y}
        {(?i)\yerror:}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)singular matrix}
        {(?i)iteration limit reached}
        {(?i)could not be computed}
        {(?i)no convergence}
        {(?i)^\s*fatal}
        {(?i)unable to open}
        {(?i)can't find model}
        {(?i)unknown subckt}
        {(?i)not found}
    }
}

proc ::wobbl::runner::workers {} {
    if {[info exists ::env(WOBBL_JOBS)] && $::env(WOBBL_JOBS) ne ""} {
        if {![string is integer -strict $::env(WOBBL_JOBS)] || $::env(WOBBL_JOBS) < 1} {
            ::wobbl::fail "WOBBL_JOBS must be a whole number of 1 or more, not $::env(WOBBL_JOBS)"
        }
        return $::env(WOBBL_JOBS)
    }
    # Leave out the OpenMP limits: nproc reports them as the core count, and
    # every run sets OMP_NUM_THREADS to 1.
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores]
            || ![string is integer -strict $cores]} {
        ::wobbl::fail "cannot count the cores (nproc failed); set WOBBL_JOBS"
    }
    return $cores
}

proc ::wobbl::runner::version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice --version} text]} {
            ::wobbl::fail "ngspice is not on PATH or does not start: $text"
        }
        if {![regexp {ngspice-[0-9A-Za-z.+-]+} $text version]} {
            ::wobbl::fail "cannot read the ngspice version from: $text"
        }
    }
    return $version
}

# the content hash of each file, kept for the rest of one run call
proc ::wobbl::runner::hash_files {paths} {
    variable hashes
    set result [dict create]
    set missing {}
    foreach path $paths {
        if {![file readable $path]} {
            ::wobbl::fail "a deck loads $path, which cannot be read"
        }
        file stat $path stat
        set stamp [list $stat(mtime) $stat(size)]
        if {[dict exists $hashes $path] && [lindex [dict get $hashes $path] 0] eq $stamp} {
            dict set result $path [lindex [dict get $hashes $path] 1]
        } else {
            lappend missing $path
        }
    }
    if {[llength $missing]} {
        foreach line [split [exec sha256sum {*}$missing] \n] {
            if {[regexp {^([0-9a-f]{64}) [ *](.*)$} $line -> hash path]} {
                file stat $path stat
                dict set hashes $path [list [list $stat(mtime) $stat(size)] $hash]
                dict set result $path $hash
            }
        }
    }

    # Keep the order of the paths, so that the key does not depend on which
    # hashes were known from before.
    set ordered [dict create]
    foreach path $paths {
        dict set ordered $path [dict get $result $path]
    }
    return $ordered
}

proc ::wobbl::runner::hash_text {text} {
    set handle [file tempfile temporary]
    fconfigure $handle -translation lf -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    set hash [lindex [exec sha256sum $temporary] 0]
    file delete $temporary
    return $hash
}

proc ::wobbl::runner::expand {word} {
    set word [string trim $word "\"'"]
    return [regsub -all {\$([A-Za-z_][A-Za-z0-9_]*)} $word {[::wobbl::runner::env_value \1]} ]
}

proc ::wobbl::runner::env_value {name} {
    if {![info exists ::env($name)]} {
        ::wobbl::fail "a deck or .spiceinit names \$$name, which is not set"
    }
    return $::env($name)
}

# every file that a deck includes or loads, followed down through the libraries
proc ::wobbl::runner::dependencies {text folder} {
    variable loads
    set found {}
    set pending [list [list $text $folder]]
    while {[llength $pending]} {
        lassign [lindex $pending 0] body base
        set pending [lrange $pending 1 end]
        foreach line [loading_lines $body] {
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$head ni {.include .inc .lib osdi}} {
                continue
            }
            if {$head eq ".lib" && [llength $words] < 3} {
                continue
            }
            set name [subst -nobackslashes -novariables [expand [lindex $words 1]]]
            set path [file normalize [file join $base $name]]
            if {$path in $found} {
                continue
            }
            lappend found $path
            if {$head ne "osdi"} {
                # a library's own loading lines are read once per run call
                if {![dict exists $loads $path]} {
                    dict set loads $path [join [loading_lines [::wobbl::read_text $path]] \n]
                }
                lappend pending [list [dict get $loads $path] [file dirname $path]]
            }
        }
    }
    return $found
}

# the lines of a text that can load a file
proc ::wobbl::runner::loading_lines {text} {
    return [regexp -all -inline -line -nocase {^\s*(?:\.include|\.inc|\.lib|osdi)\s.*$} $text]
}

proc ::wobbl::runner::key {deck spiceinit folder} {
    set files [dependencies "$deck\n$spiceinit" $folder]
    set lines [list [version] $deck $spiceinit]
    dict for {path hash} [hash_files $files] {
        lappend lines "$hash [file tail $path]"
    }
    return [hash_text [join $lines \n]]
}

# declared .measure names of a deck
proc ::wobbl::runner::measures {deck} {
    set names {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.meas(?:ure)?\s+\S+\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# read a log: errors stop the job, and each declared measure or print must have a number
proc ::wobbl::runner::read_log {text deck {printed {}}} {
    variable errors
    foreach line [split $text \n] {
        foreach pattern $errors {
            if {[regexp $pattern $line]} {
                return -code error "ngspice reported: [string trim $line]"
            }
        }
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set measured [dict create]
    foreach name [concat [measures $deck] $printed] {
        if {![dict exists $values $name]} {
            return -code error "measure $name is missing from the log"
        }
        set value [dict get $values $name]
        if {![::wobbl::is_number $value]} {
            return -code error "measure $name is not a number: $value"
        }
        dict set measured $name $value
    }
    return $measured
}

# read a wrdata dump with its vector names; every field must be a finite number
proc ::wobbl::runner::read_dump {path} {
    if {![file exists $path]} {
        return -code error "dump [file tail $path] was not written"
    }
    set lines [split [string trim [::wobbl::read_text $path]] \n]
    if {[llength $lines] < 2} {
        return -code error "dump [file tail $path] holds no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0 || [::wobbl::is_number [lindex $names 0]]} {
        return -code error "dump [file tail $path] has no line of vector names"
    }
    # A line of numbers alone passes one match; any other line is read field
    # by field for its message.
    set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set line_pattern "^\\s*${number_pattern}(?:\\s+${number_pattern})*\\s*\$"
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            return -code error "dump [file tail $path] line $number has [llength $fields] fields, not [llength $names]"
        }
        if {![regexp $line_pattern $line]} {
            foreach field $fields {
                if {![::wobbl::is_number $field]} {
                    return -code error "dump [file tail $path] line $number has the field '$field'"
                }
            }
        }
        lappend rows $fields
    }
    return [dict create names $names rows $rows]
}

proc ::wobbl::runner::results {folder job} {
    set deck [::wobbl::read_text [file join $folder deck.sp]]
    set log [::wobbl::read_text [file join $folder ngspice.log]]
    set printed [expr {[dict exists $job prints] ? [dict get $job prints] : {}}]
    set measured [read_log $log $deck $printed]
    set dumps [dict create]
    foreach name [dict get $job dumps] {
        dict set dumps $name [read_dump [file join $folder $name]]
    }
    return [dict create dir $folder measures $measured dumps $dumps]
}

proc ::wobbl::runner::cpu_seconds {folder} {
    set path [file join $folder cpu.txt]
    if {![file exists $path]} {
        return ""
    }
    set lines [split [string trim [::wobbl::read_text $path]] \n]
    set total 0.0
    foreach word [regexp -all -inline {\S+} [lindex $lines end]] {
        if {[regexp {^([0-9]+)m([0-9.]+)s$} $word -> minutes seconds]} {
            set total [expr {$total + $minutes * 60 + $seconds}]
        }
    }
    return $total
}

# run jobs, up to the number of workers at once, one folder each
proc ::wobbl::runner::run {jobs {root ""}} {
    variable active
    variable finished
    variable longest
    variable hashes
    variable loads
    if {$root eq ""} {
        set root [::wobbl::build runs]
    }

    # File times count whole seconds, so a file rewritten within the second of
    # the last call keeps its stamp; hash and read every file afresh once per call.
    set hashes {}
    set loads {}
    file mkdir $root
    set spiceinit [::wobbl::read_text [dict get [::wobbl::kit::paths] spiceinit]]
    set total [llength $jobs]
    set finished 0
    set results [lrepeat $total {}]
    set queue {}
    set index 0
    foreach job $jobs {
        foreach key {label kind deck} {
            if {![dict exists $job $key]} {
                ::wobbl::fail "a run job has no $key"
            }
        }
        if {![dict exists $longest [dict get $job kind]]} {
            ::wobbl::fail "run kind [dict get $job kind] has no known longest run"
        }
        if {![dict exists $job dumps]} {
            dict set job dumps {}
        }
        ::wobbl::deck::check [dict get $job deck]
        set key [key [dict get $job deck] $spiceinit [file join $root _]]
        set folder [file join $root [string range $key 0 15]]
        dict set job folder $folder
        dict set job key $key
        dict set job index $index
        set marker [file join $folder complete]
        if {[file exists $marker] && [::wobbl::read_text $marker] eq $key
                && ![catch {results $folder $job} result]} {
            # a cached run keeps the CPU time it took when it ran
            if {![catch {::wobbl::read_text [file join $folder timing.txt]} timing]
                    && [regexp -line {^cpu (\S+)$} $timing -> cpu] && [::wobbl::is_number $cpu]} {
                dict set result cpu $cpu
                dict set result cached 1
            }
            lset results $index $result
            incr finished
            ::wobbl::say "\[$finished/$total\] [dict get $job label] cached"
        } else {
            lappend queue $job
        }
        incr index
    }
    set failures {}
    set workers [workers]
    set active {}
    while {[llength $queue] || [dict size $active]} {
        while {[llength $queue] && [dict size $active] < $workers} {
            start [lindex $queue 0] $spiceinit
            set queue [lrange $queue 1 end]
        }
        vwait ::wobbl::runner::finished
        foreach id [dict keys $active] {
            set entry [dict get $active $id]
            if {![dict get $entry ended]} {
                continue
            }
            dict unset active $id
            set job [dict get $entry job]
            set work [dict get $entry work]
            set seconds [format %.1f [expr {([clock milliseconds] - [dict get $entry started]) / 1000.0}]]
            set reason [dict get $entry reason]
            if {$reason eq "" && [catch {results $work $job} result]} {
                set reason $result
            }
            if {$reason ne ""} {
                lappend failures "[dict get $job label]: $reason (run folder $work)"
                ::wobbl::say "\[$finished/$total\] [dict get $job label] FAILED after $seconds s: $reason"
                continue
            }
            set cpu [cpu_seconds $work]
            ::wobbl::write_text [file join $work timing.txt] "wall $seconds\ncpu $cpu\n"
            ::wobbl::write_text [file join $work complete] [dict get $job key]
            dict set result dir [place $work [dict get $job folder] [dict get $job key]]
            dict set result seconds $seconds
            dict set result cpu $cpu
            lset results [dict get $job index] $result
            ::wobbl::say "\[$finished/$total\] [dict get $job label] $seconds s"
        }
    }
    if {[llength $failures]} {
        ::wobbl::fail "[llength $failures] of $total runs failed:\n  [join $failures "\n  "]"
    }
    return $results
}

# Another process (a bench that signoff runs beside this one) may run the same
# deck at the same time, so each process runs in a folder of its own beside
# the cache's and moves it into place only when it is complete.
proc ::wobbl::runner::place {work folder key} {
    set marker [file join $folder complete]
    if {[file exists $marker] && [::wobbl::read_text $marker] eq $key} {
        file delete -force $work
        return $folder
    }
    file delete -force $folder
    if {[catch {file rename $work $folder}]} {
        return $work
    }
    return $folder
}

proc ::wobbl::runner::start {job spiceinit} {
    variable active
    variable longest
    set folder "[dict get $job folder].[pid]"
    file delete -force $folder
    file mkdir $folder
    ::wobbl::write_text [file join $folder deck.sp] [dict get $job deck]
    ::wobbl::write_text [file join $folder .spiceinit] $spiceinit
    set ::env(OMP_NUM_THREADS) 1
    set script {ngspice -b deck.sp > ngspice.log 2>&1; status=$?; times > cpu.txt; exit $status}
    set here [pwd]
    cd $folder
    set channel [open [list |sh -c $script 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set id $channel
    set limit [expr {10 * [dict get $longest [dict get $job kind]]}]
    set timer [after [expr {int($limit * 1000)}] [list ::wobbl::runner::stop $id $limit]]
    dict set active $id [dict create job $job work $folder channel $channel started [clock milliseconds] \
        ended 0 reason "" timer $timer]
    fileevent $channel readable [list ::wobbl::runner::ended $id]
}

proc ::wobbl::runner::ended {id} {
    variable active
    variable finished
    if {![dict exists $active $id]} {
        return
    }
    set channel [dict get $active $id channel]
    read $channel
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set reason [dict get $active $id reason]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {$reason eq ""} {
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set reason "ngspice exited with status [lindex $code 2]"
            } elseif {[lindex $code 0] ne "NONE"} {
                set reason "ngspice ended badly: $message"
            }
        }
    }
    after cancel [dict get $active $id timer]
    dict set active $id ended 1
    dict set active $id reason $reason
    incr finished
}

proc ::wobbl::runner::stop {id limit} {
    variable active
    if {![dict exists $active $id]} {
        return
    }
    dict set active $id reason "stopped after $limit s, ten times the longest run of its kind"
    set shell [pid [dict get $active $id channel]]
    catch {exec pkill -KILL -P $shell}
    catch {exec kill -KILL $shell}
}
