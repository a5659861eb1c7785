package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]
set cases [file join $root tests cases]

# figures

test figures-1 {name = number lines, other lines ignored} -body {
    model::figures "Note: something\nt_bl_ns = 0.285685\n  e_q_pj=2.88e-02 \nx = 1 = 2\n"
} -result {t_bl_ns 0.285685 e_q_pj 2.88e-02}

test figures-2 {a figure without a number fails} -body {
    model::figures "t_sa_ns = failed\n"
} -returnCodes error -match glob -result {figure t_sa_ns has no numeric value*}

test figures-3 {nan fails} -body {
    model::figures "t_sa_ns = nan\n"
} -returnCodes error -match glob -result {figure t_sa_ns*}

test require-1 {a missing figure fails} -body {
    model::require {a 1} {a b} "the bench"
} -returnCodes error -result {the bench printed no figure b}

# deck composition

test compose-1 {header, netlist, absolute includes and a replaced .param} -body {
    set text [model::compose [file join $cases model_bench.sp] /h/header.sp /n/netlist.sp {develop 2.1n}]
    split [string trimright $text \n] \n
} -result [list "Small bench for the deck composer" ".include /h/header.sp" ".include /n/netlist.sp" \
    ".param cq=20f develop=2.1n width=1.3n" ".include [file join $cases fixture.sp]" \
    ".include [file join $root tests spice array.sp]" "vdd vdd 0 {vdd}" ".end"]

test compose-2 {a .param that the bench lacks fails} -body {
    model::compose [file join $cases model_bench.sp] h n {period 4n}
} -returnCodes error -match glob -result {*has no .param period*}

test compose-3 {a missing bench fails} -body {
    model::compose [file join $cases no_such_bench.sp] h n
} -returnCodes error -match glob -result {bench deck*cannot be read}

# parameter file

proc all_figures {value} {
    set result {}
    foreach {parameter figure} $model::parameters {
        lappend result $figure $value
    }
    return $result
}

test parameters-1 {every parameter written with its value} -body {
    set figures [all_figures 0.5]
    dict set figures t_sa_ns 0.12216
    set text [model::parameter_file $figures tt_1p20V_27C]
    list [llength [regexp -all -inline {localparam real} $text]] \
        [regexp -inline {T_SA_NS\s+= \S+} $text] [regexp -inline {E_Q_PJ\s+= \S+} $text]
} -result {18 {{T_SA_NS       = 0.1222;}} {{E_Q_PJ        = 0.5000;}}}

test parameters-2 {a missing figure fails} -body {
    set figures [all_figures 0.5]
    dict unset figures t_c2_ns
    model::parameter_file $figures tt
} -returnCodes error -result {no figure t_c2_ns for T_C2_NS}

test parameters-3 {a negative delay fails} -body {
    set figures [all_figures 0.5]
    dict set figures t_wl_on_ns -0.3
    model::parameter_file $figures tt
} -returnCodes error -match glob -result {t_wl_on_ns is -0.3*}

# comparison

test error-1 {model 10% slow} -body {
    format %.3f [model::error_pct 3.3 3.0]
} -result 10.000

test error-2 {model slow and fast give their own errors, against the transistors} -body {
    list [format %.3f [model::error_pct 3.0 2.5]] [format %.3f [model::error_pct 2.5 3.0]]
} -result {20.000 16.667}

test error-3 {a transistor figure of zero fails} -body {
    model::error_pct 3.0 0
} -returnCodes error -match glob -result {*must be positive}

test error-4 {a garbled figure fails} -body {
    model::error_pct 3.0 abc
} -returnCodes error -match glob -result {cannot compare*}

# model vectors

test vectors-1 {clock and every cycle with address and data} -body {
    model::vectors [file join $cases model.pat]
} -result "clock 4.4 2.0\nreset 0 0\nidle 0 0\nwrite 60 10\nread 60 0\n"

test vectors-2 {a garbled pattern fails} -body {
    model::vectors [makeFile "read 99" garbled.pat]
} -cleanup {
    removeFile garbled.pat
} -returnCodes error -match glob -result {*address '99'*}

# one figure of a run log

source [file join $root scripts figure.tcl]

test figure-1 {the named figure of a log} -body {
    figure_of [makeFile "strike_delay_ps = 532.4\nupsets = 0\n" strike.log] strike_delay_ps
} -cleanup {
    removeFile strike.log
} -result 532.4

test figure-2 {a log without the figure fails} -body {
    figure_of [makeFile "upsets = 0\n" strike.log] strike_delay_ps
} -cleanup {
    removeFile strike.log
} -returnCodes error -match glob -result {*printed no figure strike_delay_ps}

test figure-3 {a missing log fails} -body {
    figure_of [file join $cases no_such.log] strike_delay_ps
} -returnCodes error -match glob -result {run log*cannot be read}

# background runs

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $scratch model_test_[pid]]
set run_directory [file join $work run]

# A stand-in ngspice goes first on PATH. It fails at once on the control
# deck and runs every other deck until it is killed.
proc fake_ngspice {} {
    global work run_directory env saved_env
    set saved_env [array get env]
    file mkdir [file join $work bin] $run_directory
    set path [file join $work bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    puts $channel {case "$2" in}
    puts $channel {*/control.sp) echo "Error: planted failure of the control deck"; exit 1 ;;}
    puts $channel {*) exec sleep 300 ;;}
    puts $channel "esac"
    close $channel
    file attributes $path -permissions 0755
    array set env [list PATH [file join $work bin]:$env(PATH) SIGNOFF_HEADER /h/header.sp \
        SIGNOFF_NETLIST /n/netlist.sp SIGNOFF_DIR $run_directory SIGNOFF_CORNER tt_1p20V_27C SIGNOFF_PROCESS tt]
}

# ends what a test left going, by the ids in the run folder
proc clean_up {} {
    global work run_directory env saved_env
    foreach pidfile [glob -nocomplain -directory $run_directory *.pid] {
        set process [string trim [read_text $pidfile "process id"]]
        if {[string is integer -strict $process] && $process > 1 && [alive $process]} {
            catch {exec kill $process}
        }
    }
    array unset env
    array set env $saved_env
    file delete -force $work
}

# a zombie counts as ended
proc alive {process} {
    if {[catch {open /proc/$process/stat r} channel]} {
        return 0
    }
    set stat [read $channel]
    close $channel
    return [expr {[lindex [regsub {^.*\) } $stat {}] 0] ne "Z"}]
}

# which of the processes still run after up to 5 s
proc still_running {processes} {
    for {set wait 0} {$wait < 50} {incr wait} {
        set running [lmap process $processes {alive $process}]
        if {1 ni $running} {
            break
        }
        after 100
    }
    return $running
}

proc ngspice_id {name} {
    global run_directory
    string trim [read_text [file join $run_directory $name.pid] "process id of $name"]
}

test stop-1 {a run still going is ended by its process ids} -setup {
    fake_ngspice
} -body {
    set run [model::start slow [file join $cases model_bench.sp] $run_directory]
    after 300
    set before [alive [ngspice_id slow]]
    list $before [model::stop] [still_running [list [ngspice_id slow] [lindex $run 4]]] $model::running
} -cleanup {
    clean_up
} -result {1 slow {0 0} {}}

test stop-2 {a finished run is not stopped again} -setup {
    fake_ngspice
} -body {
    set run [model::start control [file join $cases model_bench.sp] $run_directory]
    list [catch {model::finish $run} message] $message [model::stop]
} -cleanup {
    clean_up
} -match glob -result {1 {ngspice failed on control with exit status 1 (see *control.log)} {}}

test stop-3 {a failing block bench ends the transistor benches and prints no figure} -setup {
    fake_ngspice
} -body {
    set errors [file join $work stderr.txt]
    set code [catch {exec tclsh [file join $root scripts model.tcl] 2> $errors} output]
    set stderr [read_text $errors "standard error"]
    list $code [regexp -all -line {=} $output] [string match "*ngspice failed on control*" $stderr] \
        [string match "*stopped the background runs access, energy*" $stderr] \
        [still_running [list [ngspice_id access] [ngspice_id energy]]]
} -cleanup {
    clean_up
} -result {1 0 1 1 {0 0}}

cleanupTests
