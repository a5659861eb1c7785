package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts strikelog.tcl]

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set cases [file join $scratch strikelog_test_[pid]]
file mkdir $cases

proc write_log {name lines} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# two nodes, the worst delay of n0 in its second strike, c1a with one upset
set runs [write_log runs.log {
    "Circuit: strike"
    "strike on xread.n0 at 5E-10 and 5.04E-09 s: upsets 0 0, delay 9.5 ps"
    "strike on xread.n0 at 4.02E-09 and 8.41E-09 s: upsets 0 0, delay 42.25 ps"
    "strike on xread.c1a at 5E-10 and 5.04E-09 s: upsets 0 1, delay -3.0 ps"
    "strike on xread.c1a at 4.02E-09 and 8.41E-09 s: upsets 0 0, delay 120.0 ps"
    "upsets = 1"
}]

# the same delays in the other order
set reversed [write_log reversed.log {
    "strike on xread.n0 at 4.02E-09 and 8.41E-09 s: upsets 0 0, delay 42.25 ps"
    "strike on xread.n0 at 5E-10 and 5.04E-09 s: upsets 0 0, delay 9.5 ps"
    "upsets = 0"
}]

test read-fields {every field of a strike line} -body {
    lindex [strikelog::read_log $runs] 2
} -result {xread.c1a 5E-10 5.04E-09 1 -3.0}

test summary-counts {two strikes a run, upsets summed per node} -body {
    set summary [strikelog::summarise [list ss $runs]]
    list [dict get $summary {ss xread.n0} strikes] [dict get $summary {ss xread.c1a} upsets]
} -result {4 1}

test worst-delay {the largest delay is kept with its strike times} -body {
    set entry [dict get [strikelog::summarise [list ss $runs]] {ss xread.n0}]
    list [dict get $entry delay] [dict get $entry when]
} -result {42.25 {4.02E-09 8.41E-09}}

test worst-delay-reversed {the same worst in the other order} -body {
    dict get [strikelog::summarise [list tt $reversed]] {tt xread.n0} delay
} -result 42.25

test negative-delay {a strike that only speeds a read keeps its negative delay} -body {
    set only [write_log early.log {
        "strike on xread.c1b at 5E-10 and 5.04E-09 s: upsets 0 0, delay -7.5 ps"
        "upsets = 0"
    }]
    dict get [strikelog::summarise [list tt $only]] {tt xread.c1b} delay
} -result -7.5

test labels-apart {two corners of one node stay apart} -body {
    dict size [strikelog::summarise [list tt $reversed ss $reversed]]
} -result 2

test table-row {the table gives strikes, upsets and delay} -body {
    set text [strikelog::table [strikelog::summarise [list ss $runs]]]
    regexp {\* - ss\n     - ``xread.c1a``\n     - 4\n     - 1\n     - 120.0} $text
} -result 1

test missing-log {a missing log fails} -body {
    strikelog::read_log [file join $cases absent.log]
} -returnCodes error -match glob -result {*cannot be read}

test garbled-line {a garbled strike line fails} -body {
    strikelog::read_log [write_log garbled.log {
        "strike on xread.n0 at 5E-10 and oops s: upsets 0 0, delay 1 ps"
        "upsets = 0"
    }]
} -returnCodes error -match glob -result {*garbled strike line*}

test unfinished-run {a run without its closing figures fails} -body {
    strikelog::read_log [write_log unfinished.log {
        "strike on xread.n0 at 5E-10 and 5E-09 s: upsets 0 0, delay 1 ps"
    }]
} -returnCodes error -match glob -result {*did not finish}

test no-strikes {a log with no strike fails} -body {
    strikelog::read_log [write_log empty.log {"upsets = 0"}]
} -returnCodes error -match glob -result {*no strike lines}

test bad-argument {an argument without a label fails} -body {
    strikelog::main [list [file join $cases out.rst] $runs]
} -returnCodes error -match glob -result {*not LABEL=RUN.log}

file delete -force $cases
cleanupTests
