package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root flow figures.tcl]
source $script

set cases [file join $root tests cases]
set route [file join $cases flow_route.json]
set slow [file join $cases flow_slow.rpt]
set fast [file join $cases flow_fast.rpt]
set bench [file join $cases flow_testbench.txt]

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $scratch flow_figures_test_[pid]]
file mkdir $work

proc write_case {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# route violations
test route-final {the final count, not an iteration's} -body {
    figures::route_violations $route
} -result 3

test route-missing-key {metrics without the final count fail} -body {
    figures::route_violations [write_case iterations.json \
        "{\"detailedroute__route__drc_errors__iter:0\": 13}\n"]
} -returnCodes error -match glob -result {*no single final count*}

test route-garbled {a count that is not a number fails} -body {
    figures::route_violations [write_case garbled.json \
        "{\"detailedroute__route__drc_errors\": null}\n"]
} -returnCodes error -match glob -result {*is not a count}

test route-negative {a negative count fails} -body {
    figures::route_violations [write_case negative.json \
        "{\"detailedroute__route__drc_errors\": -1}\n"]
} -returnCodes error -match glob -result {*is not a count}

test route-absent {missing metrics fail} -body {
    figures::route_violations [file join $work absent.json]
} -returnCodes error -match glob -result {*cannot be read}

# slacks
test slacks-setup-hold {setup from max, hold from min, with the sign kept} -body {
    figures::slacks $slow
} -result {0.7475 -0.0224}

test slacks-order {min before max gives setup and hold alike} -body {
    figures::slacks $fast
} -result {1.0688 0.1265}

test slacks-missing-hold {a report without the hold line fails} -body {
    figures::slacks [write_case setup_only.rpt "worst slack max 0.5\n"]
} -returnCodes error -match glob -result {*no single 'worst slack min' line}

test slacks-twice {two setup lines fail} -body {
    figures::slacks [write_case twice.rpt "worst slack max 0.5\nworst slack max 0.2\nworst slack min 0.1\n"]
} -returnCodes error -match glob -result {*no single 'worst slack max' line}

test slacks-unconstrained {an infinite slack fails} -body {
    figures::slacks [write_case infinite.rpt "worst slack max INF\nworst slack min INF\n"]
} -returnCodes error -match glob -result {*is not a number}

test slacks-absent {a missing report fails} -body {
    figures::slacks [file join $work absent.rpt]
} -returnCodes error -match glob -result {*cannot be read}

# testbench
test bench-failures {failures and the checks of both kinds} -body {
    figures::testbench $bench
} -result {2 555}

test bench-clean {a clean run} -body {
    figures::testbench [write_case clean.txt "555 passed, 0 failed\n"]
} -result {0 555}

test bench-unfinished {a run without its summary fails} -body {
    figures::testbench [write_case unfinished.txt "FAIL 10 RA: got 0, want 1\n"]
} -returnCodes error -match glob -result {*did not finish}

test bench-disagree {FAIL lines that disagree with the summary fail} -body {
    figures::testbench [write_case disagree.txt "FAIL 10 RA: got 0, want 1\n554 passed, 0 failed\n"]
} -returnCodes error -match glob -result {*disagree*}

test bench-empty {a run with no check fails} -body {
    figures::testbench [write_case empty.txt "0 passed, 0 failed\n"]
} -returnCodes error -match glob -result {*no check}

# whole script
test script-lines {every figure by name, in order} -body {
    exec tclsh $script $route $slow $fast $bench
} -result "route_violations = 3
setup_slack_slow_ns = 0.7475
hold_slack_slow_ns = -0.0224
setup_slack_fast_ns = 1.0688
hold_slack_fast_ns = 0.1265
final_netlist_failures = 2
final_netlist_checks = 555"

test script-missing {a missing report stops the script with an error} -body {
    exec tclsh $script $route $slow [file join $work absent.rpt] $bench
} -returnCodes error -match glob -result {*cannot be read}

test script-usage {a wrong argument count fails} -body {
    exec tclsh $script $route $slow
} -returnCodes error -match glob -result {*usage*}

file delete -force $work
cleanupTests
