# Run pool tests

namespace eval ::runner_test {
    variable longest $::wobbl::runner::longest
}

# Decks include ../../kit/sg13g2_io.spi from their run folder, so a fresh run area
# holds its own netlist copy in kit/ beside runs/.
proc ::runner_test::area {name} {
    set folder [testing::temp_dir $name]
    file mkdir [file join $folder runs]
    set netlist [file join $folder kit sg13g2_io.spi]
    wobbl::kit::use
    wobbl::write_text $netlist [wobbl::read_text [dict get [wobbl::kit::paths] spice]]
    return [file join $folder runs]
}

proc ::runner_test::netlist {runs} {
    return [file join [file dirname $runs] kit sg13g2_io.spi]
}

# fill the operating point of a pad
proc ::runner_test::op_deck {cell corner inputs pad title} {
    testing::standard_setup
    if {$cell eq "sg13g2_IOPadIn"} {
        wobbl::define_pad sg13g2_IOPadIn -kind input -model in
    }
    return [wobbl::deck::fill op [wobbl::corner $corner] [dict create TITLE $title \
        INPUTS $inputs DUT [wobbl::deck::dut [wobbl::pad $cell]] PAD $pad]]
}

proc ::runner_test::plain_job {label kind deck args} {
    return [dict merge [dict create label $label kind $kind deck $deck] $args]
}

# change one byte of a file, keeping its size
proc ::runner_test::flip_byte {path from to} {
    set text [wobbl::read_text $path]
    set at [string first $from $text]
    if {$at < 0 || [string length $from] != [string length $to]} {
        error "cannot change '$from' in $path"
    }
    wobbl::write_text $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

proc ::runner_test::with_env {name value script} {
    set had [info exists ::env($name)]
    if {$had} {
        set saved $::env($name)
    }
    set ::env($name) $value
    set code [catch {uplevel 1 $script} result]
    if {$had} {
        set ::env($name) $saved
    } else {
        unset -nocomplain ::env($name)
    }
    return -code $code $result
}

# find the processes working in a folder
proc ::runner_test::processes_in {folder} {
    set found {}
    foreach link [glob -nocomplain /proc/\[0-9\]*/cwd] {
        if {![catch {file readlink $link} target] && $target eq $folder} {
            lappend found [lindex [file split $link] 2]
        }
    }
    return $found
}

# answer an unchanged deck from the cache, rerun a changed one
test runner-cache {an unchanged deck is answered from the cache} -body {
    set runs [runner_test::area runner_cache]
    set job [runner_test::plain_job "cache op" op \
        [runner_test::op_deck sg13g2_IOPadIn typ "" 0 "cache op"] prints ipad]
    set first [lindex [wobbl::runner::run [list $job] $runs] 0]
    set log [file join [dict get $first dir] ngspice.log]
    set stamp [file mtime $log]
    after 1100
    set second [lindex [wobbl::runner::run [list $job] $runs] 0]
    list [dict exists $first seconds] [dict exists $second seconds] \
        [expr {[dict get $second dir] eq [dict get $first dir]}] \
        [expr {[file mtime $log] == $stamp}] \
        [expr {[dict get $second measures ipad] == [dict get $first measures ipad]}]
} -result {1 0 1 1 1}

test runner-changed-byte {a changed byte in the included netlist reruns the job} -body {
    set runs [runner_test::area runner_byte]
    set job [runner_test::plain_job "byte op" op \
        [runner_test::op_deck sg13g2_IOPadIn typ "" 0 "byte op"] prints ipad]
    set first [lindex [wobbl::runner::run [list $job] $runs] 0]
    set netlist [runner_test::netlist $runs]
    set size [file size $netlist]
    runner_test::flip_byte $netlist "* sg13g2_IOPadIn\n" "* sg13g2_IOPadIN\n"
    set second [lindex [wobbl::runner::run [list $job] $runs] 0]
    set third [lindex [wobbl::runner::run [list $job] $runs] 0]
    list [expr {[file size $netlist] == $size}] \
        [dict exists $second seconds] \
        [expr {[dict get $second dir] ne [dict get $first dir]}] \
        [file exists [file join [dict get $second dir] ngspice.log]] \
        [dict exists $third seconds] \
        [expr {[dict get $third dir] eq [dict get $second dir]}]
} -result {1 1 1 1 0 1}

test runner-changed-byte-same-second {a byte changed within the same second as the last run reruns the job} -body {
    set runs [runner_test::area runner_stamp]
    set job [runner_test::plain_job "stamp op" op \
        [runner_test::op_deck sg13g2_IOPadIn typ "" 0 "stamp op"] prints ipad]
    set netlist [runner_test::netlist $runs]
    set first [lindex [wobbl::runner::run [list $job] $runs] 0]

    # Put the old time back, as a write within the same second would leave it,
    # because Tcl's file times count whole seconds.
    set stamp [file mtime $netlist]
    runner_test::flip_byte $netlist "* sg13g2_IOPadIn\n" "* sg13g2_IOPadIN\n"
    file mtime $netlist $stamp
    set second [lindex [wobbl::runner::run [list $job] $runs] 0]
    list [dict exists $second seconds] [expr {[dict get $second dir] ne [dict get $first dir]}]
} -result {1 1}

test runner-changed-deck {a deck changed in one byte is run again} -body {
    set runs [runner_test::area runner_deck]
    set deck [runner_test::op_deck sg13g2_IOPadIn typ "" 0 "deck op"]
    set first [lindex [wobbl::runner::run [list [runner_test::plain_job "deck op" op $deck prints ipad]] $runs] 0]
    set changed [string map {"vpad pad 0 0" "vpad pad 0 1"} $deck]
    set second [lindex [wobbl::runner::run [list [runner_test::plain_job "deck op" op $changed prints ipad]] $runs] 0]
    list [expr {$changed ne $deck}] [dict exists $second seconds] \
        [expr {[dict get $second dir] ne [dict get $first dir]}] \
        [expr {[dict get $second measures ipad] != [dict get $first measures ipad]}]
} -result {1 1 1 1}

test runner-key-parts {the key follows the ngspice version, the .spiceinit and every loaded file} -body {
    set runs [runner_test::area runner_key]
    set deck [runner_test::op_deck sg13g2_IOPadIn typ "" 0 "key op"]
    set spiceinit [wobbl::read_text [dict get [wobbl::kit::paths] spiceinit]]
    set base [file join $runs _]
    set key [wobbl::runner::key $deck $spiceinit $base]
    set version [wobbl::runner::version]
    set ::wobbl::runner::version ngspice-44
    set other_version [wobbl::runner::key $deck $spiceinit $base]
    set ::wobbl::runner::version $version
    set other_init [wobbl::runner::key $deck "$spiceinit\n*" $base]
    set files [lmap path [wobbl::runner::dependencies "$deck\n$spiceinit" $base] {file tail $path}]
    list $version [expr {$other_version ne $key}] [expr {$other_init ne $key}] \
        [lmap name {sg13g2_io.spi cornerMOShv.lib cornerMOSlv.lib cornerDIO.lib cornerRES.lib
            sg13g2_moshv_mod.lib sg13g2_moslv_mod.lib diodes.lib psp103.osdi r3_cmc.osdi} {
            expr {$name in $files}
        }]
} -result {ngspice-45 1 1 {1 1 1 1 1 1 1 1 1 1}}

test runner-missing-include {a deck that includes a missing file is refused} -body {
    set runs [runner_test::area runner_include]
    set deck "* missing include\n.include ../../kit/no_such_netlist.spi\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    testing::error_of {wobbl::runner::run [list [runner_test::plain_job "missing include" op $deck]] $runs}
} -match glob -result {wobbl: cannot read */no_such_netlist.spi}

# hold one run to one thread
test runner-one-thread {a single run's CPU time stays within 10% of its wall time} -body {
    set runs [runner_test::area runner_thread]
    testing::standard_setup
    set pad [wobbl::pad sg13g2_IOPadInOut30mA]
    set deck [wobbl::deck::fill iv [wobbl::corner typ] [dict create TITLE "thread iv-off" \
        INPUTS "vc2p c2p 0 0\nven c2p_en 0 0" DUT [wobbl::deck::dut $pad] \
        START -4.2 STOP 7.8 STEP 0.01 VECTORS "i(vpad)"]]
    set result [runner_test::with_env WOBBL_JOBS 1 {
        lindex [wobbl::runner::run [list [runner_test::plain_job "thread iv-off" dc $deck dumps iv.dat]] $runs] 0
    }]
    set timing [wobbl::read_text [file join [dict get $result dir] timing.txt]]
    if {![regexp {wall (\S+)\ncpu (\S+)} $timing -> wall cpu] || ![wobbl::is_number $cpu] || $wall <= 0} {
        error "timing.txt is not readable: $timing"
    }
    set ratio [expr {$cpu / $wall}]
    puts "  wall $wall s, cpu $cpu s, ratio [format %.3f $ratio]"
    list [dict exists $result seconds] [expr {abs($cpu - $wall) <= 0.1 * $wall}] $::env(OMP_NUM_THREADS)
} -result {1 1 1}

test runner-workers {WOBBL_JOBS must be a whole number of 1 or more} -body {
    list [runner_test::with_env WOBBL_JOBS 3 {wobbl::runner::workers}] \
        [runner_test::with_env WOBBL_JOBS 0 {testing::error_of {wobbl::runner::workers}}] \
        [runner_test::with_env WOBBL_JOBS two {testing::error_of {wobbl::runner::workers}}] \
        [runner_test::with_env WOBBL_JOBS 1.5 {testing::error_of {wobbl::runner::workers}}]
} -match glob -result {3 {*WOBBL_JOBS must be*} {*WOBBL_JOBS must be*} {*WOBBL_JOBS must be*}}

test runner-workers-threads {the pool size does not follow OMP_NUM_THREADS, which the runner sets to 1} -setup {
    set saved [array get ::env]
} -body {
    foreach name {WOBBL_JOBS OMP_NUM_THREADS OMP_THREAD_LIMIT} {
        unset -nocomplain ::env($name)
    }
    set free [wobbl::runner::workers]
    set ::env(OMP_NUM_THREADS) 1
    set held [wobbl::runner::workers]
    puts "  $free workers, $held with OMP_NUM_THREADS=1"
    list [expr {$free > 1}] [expr {$held == $free}]
} -cleanup {
    foreach name {WOBBL_JOBS OMP_NUM_THREADS OMP_THREAD_LIMIT} {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
} -result {1 1}

test runner-job-fields {a job without its label, kind or deck, or of an unknown kind, is refused} -body {
    set runs [testing::temp_dir runner_fields]
    set deck "* fields\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    list \
        [testing::error_of {wobbl::runner::run [list [dict create kind op deck $deck]] $runs}] \
        [testing::error_of {wobbl::runner::run [list [dict create label fields deck $deck]] $runs}] \
        [testing::error_of {wobbl::runner::run [list [dict create label fields kind op]] $runs}] \
        [testing::error_of {wobbl::runner::run [list [dict create label fields kind noise deck $deck]] $runs}]
} -result {{wobbl: a run job has no label} {wobbl: a run job has no kind} {wobbl: a run job has no deck} {wobbl: run kind noise has no known longest run}}

# fail a job on any sign of a bad run
test runner-unknown-subcircuit {a deck naming an unknown subcircuit fails} -body {
    set runs [testing::temp_dir runner_subckt]
    set deck "* unknown subcircuit\nv1 a 0 1\nx1 a 0 sg13g2_NoSuchCell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    set message [testing::error_of {wobbl::runner::run [list [runner_test::plain_job "unknown subcircuit" op $deck]] $runs}]
    set log [wobbl::read_text [lindex [glob -directory $runs */ngspice.log] 0]]
    list [string match "wobbl: 1 of 1 runs failed:*unknown subcircuit: * (run folder $runs/*)" $message] \
        [regexp -nocase {unknown subckt} $log] [glob -nocomplain -directory $runs */complete]
} -result {1 1 {}}

test runner-measure-fails {a deck whose .measure fails, fails} -body {
    set runs [testing::temp_dir runner_measure]
    set deck "* failing measure\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.tran 10p 2n\n.meas tran tcross when v(a)=5 rise=1\n.control\nrun\n.endc\n.end\n"
    testing::error_of {wobbl::runner::run [list [runner_test::plain_job "failing measure" tran $deck]] $runs}
} -match glob -result {wobbl: 1 of 1 runs failed:*failing measure: *tcross*}

test runner-measure-missing {a declared .measure that never reaches the log fails} -body {
    set runs [testing::temp_dir runner_unmeasured]
    set deck "* unmeasured\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.meas tran tcross when v(a)=0.5 rise=1\n.control\nop\n.endc\n.end\n"
    testing::error_of {wobbl::runner::run [list [runner_test::plain_job "unmeasured" op $deck]] $runs}
} -match glob -result {wobbl: 1 of 1 runs failed:*unmeasured: measure tcross is missing from the log*}

test runner-print-missing {a value the job needs that is never printed fails} -body {
    set runs [testing::temp_dir runner_unprinted]
    set deck "* unprinted\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    testing::error_of {wobbl::runner::run [list [runner_test::plain_job "unprinted" op $deck prints {ipad}]] $runs}
} -match glob -result {wobbl: 1 of 1 runs failed:*unprinted: measure ipad is missing from the log*}

test runner-exit-status {a deck exiting non-zero fails} -body {
    set runs [testing::temp_dir runner_exit]
    set deck "* exit status\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\nquit 3\n.endc\n.end\n"
    testing::error_of {wobbl::runner::run [list [runner_test::plain_job "exit status" op $deck]] $runs}
} -match glob -result {wobbl: 1 of 1 runs failed:*exit status: ngspice exited with status 3 (run folder *)}

test runner-error-line {a run that prints an error fails even when it exits cleanly} -body {
    set runs [testing::temp_dir runner_error]
    set deck "* error line\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet va = v(a)\nlet vb = v(nosuch)\nprint va\n.endc\n.end\n"
    testing::error_of {wobbl::runner::run [list [runner_test::plain_job "error line" op $deck prints va]] $runs}
} -match glob -result {wobbl: 1 of 1 runs failed:*error line: ngspice reported: Error: * (run folder *)}

test runner-dump-not-written {a dump the job needs that was not written fails} -body {
    set runs [testing::temp_dir runner_nodump]
    set deck "* no dump\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    testing::error_of {wobbl::runner::run [list [runner_test::plain_job "no dump" op $deck dumps iv.dat]] $runs}
} -match glob -result {wobbl: 1 of 1 runs failed:*no dump: dump iv.dat was not written*}

test runner-log-errors {log lines of a stalled or failed run fail the job} -body {
    set deck "* log\n.meas tran t50 when v(a)=0.5 rise=1\n.end\n"
    list \
        [testing::error_of {wobbl::runner::read_log "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\nt50 = 1e-09\n" $deck}] \
        [testing::error_of {wobbl::runner::read_log "Error: no such vector nosuch\nt50 = 1e-09\n" $deck}] \
        [testing::error_of {wobbl::runner::read_log "t50 = 1e-09\nerror on line 3\n" $deck}] \
        [testing::error_of {wobbl::runner::read_log "t50 = failed\n" $deck}] \
        [testing::error_of {wobbl::runner::read_log "t50 = nan\n" $deck}] \
        [testing::error_of {wobbl::runner::read_log "t50 = inf\n" $deck}] \
        [testing::error_of {wobbl::runner::read_log "t50 = 1.5e-09\n" $deck}]
} -result {{ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 1.2e-09} {ngspice reported: Error: no such vector nosuch} {ngspice reported: error on line 3} {measure t50 is not a number: failed} {measure t50 is not a number: nan} {measure t50 is not a number: inf} {no error}}

# read dumps strictly
test runner-dump-good {a whole dump is read} -body {
    set dump [wobbl::runner::read_dump [testing::cases dump_good.dat]]
    list [dict get $dump names] [llength [dict get $dump rows]] [lindex [dict get $dump rows] end]
} -result {{time v(pad)} 3 {2.00000000e-11 -3.30000000e-01}}

test runner-dump-bad {dumps with a missing field, a garbled line, nan or inf fail} -body {
    lmap name {dump_missing_field dump_extra_field dump_garbled dump_nan dump_inf
            dump_negative_nan dump_negative_inf dump_no_rows dump_no_names dump_absent} {
        testing::error_of [list wobbl::runner::read_dump [testing::cases $name.dat]]
    }
} -result {{dump dump_missing_field.dat line 3 has 1 fields, not 2} {dump dump_extra_field.dat line 3 has 3 fields, not 2} {dump dump_garbled.dat line 3 has the field '1.229O1209e-09'} {dump dump_nan.dat line 3 has the field 'nan'} {dump dump_inf.dat line 4 has the field 'inf'} {dump dump_negative_nan.dat line 2 has the field '-nan'} {dump dump_negative_inf.dat line 2 has the field '-Inf'} {dump dump_no_rows.dat holds no rows} {dump dump_no_names.dat has no line of vector names} {dump dump_absent.dat was not written}}

# stop a hung job
test runner-watchdog {a job past ten times the longest run of its kind is stopped and fails} -setup {
    set saved $::wobbl::runner::longest
} -body {
    set runs [runner_test::area runner_watchdog]
    testing::standard_setup
    set pad [wobbl::pad sg13g2_IOPadInOut30mA]
    set deck [wobbl::deck::fill edge [wobbl::corner typ] [dict create TITLE "watchdog edge" \
        INPUTS "vc2p c2p 0 pwl(0 0 0.2n 0 0.25n 1.2 20n 1.2 20.05n 0)\nven c2p_en 0 1.2" \
        LOAD "rload pad iovss 50" DUT [wobbl::deck::dut $pad] STEP 10e-12 STOP 40e-9]]
    dict set ::wobbl::runner::longest tran 0.1
    set started [clock milliseconds]
    set message [testing::error_of {wobbl::runner::run [list [runner_test::plain_job "watchdog edge" tran $deck dumps edge.dat]] $runs}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set folder [lindex [glob -directory $runs -type d *] 0]
    for {set wait 0} {$wait < 10 && [llength [runner_test::processes_in $folder]]} {incr wait} {
        after 100
    }
    puts "  stopped after [format %.1f $seconds] s"
    list [string match "*watchdog edge: stopped after 1.0 s, ten times the longest run of its kind*" $message] \
        [expr {$seconds < 3.0}] [file exists [file join $folder complete]] [runner_test::processes_in $folder]
} -cleanup {
    set ::wobbl::runner::longest $saved
} -result {1 1 0 {}}

test runner-watchdog-within {a job inside ten times the longest run of its kind is left to finish} -setup {
    set saved $::wobbl::runner::longest
} -body {
    set runs [runner_test::area runner_within]
    set deck [runner_test::op_deck sg13g2_IOPadIn typ "" 0 "within op"]
    dict set ::wobbl::runner::longest op 0.3
    set result [lindex [wobbl::runner::run [list [runner_test::plain_job "within op" op $deck prints ipad]] $runs] 0]
    puts "  ran [dict get $result seconds] s of a 3 s limit"
    expr {[dict get $result seconds] < 3.0}
} -cleanup {
    set ::wobbl::runner::longest $saved
} -result 1

test runner-watchdog-restored {the longest runs are back as they were} -body {
    expr {$::wobbl::runner::longest eq $::runner_test::longest}
} -result 1

# Two processes, as two benches of one signoff run, run the same deck at once.
# Each must get its result, and the cache must hold one complete folder.
test runner-shared-deck {two processes that run the same deck at once both succeed} -body {
    set runs [runner_test::area runner_shared]
    set deck "* shared deck\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 2u 0 10p\n.control\nset num_threads=1\nrun\n.endc\n.end\n"
    set script [file join [file dirname $runs] run.tcl]
    wobbl::write_text $script [string map [list @LIB@ [file join $::wobbl::root lib] @RUNS@ $runs @DECK@ [list $deck]] {
        lappend auto_path @LIB@
        package require wobbl
        set result [lindex [wobbl::runner::run [list [dict create label "shared tran" kind tran deck @DECK@]] @RUNS@] 0]
        puts "done [file tail [dict get $result dir]]"
    }]
    set pipes [lmap copy {1 2} {open [list | [info nameofexecutable] $script 2>@1] r}]
    set outputs [lmap pipe $pipes {
        set text [read $pipe]
        list [catch {close $pipe}] [lindex [split [string trim $text] \n] end]
    }]
    set folders [glob -nocomplain -tails -directory $runs *]
    list [lmap output $outputs {lindex $output 0}] [llength $folders] \
        [file exists [file join $runs [lindex $folders 0] complete]] \
        [expr {[lindex $outputs 0 1] eq "done [lindex $folders 0]"}]
} -result {{0 0} 1 1 1}
