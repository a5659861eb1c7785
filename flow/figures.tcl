# tclsh flow/figures.tcl 5_2_route.json SLOW.rpt FAST.rpt FINAL_NETLIST.log
source [file join [file dirname [info script]] .. scripts textfile.tcl]

namespace eval figures {
    variable number {-?[0-9]+(?:\.[0-9]+)?}
}

# violations left by the detailed router, from the flow's metrics
proc figures::route_violations {path} {
    set text [read_text $path "route metrics"]
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $found] != 2} {
        error "$path: no single final count of route violations"
    }
    set count [lindex $found 1]
    if {![string is digit -strict $count]} {
        error "$path: route violations '$count' is not a count"
    }
    return $count
}

# worst setup and hold slack of one corner, from report_worst_slack
proc figures::slacks {path} {
    variable number
    set text [read_text $path "corner timing report"]
    set slacks {}
    foreach check {max min} {
        set found [regexp -all -inline -line "^worst slack $check (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "$path: no single 'worst slack $check' line"
        }
        set slack [lindex $found 1]
        if {![regexp "^$number\$" $slack]} {
            error "$path: worst $check slack '$slack' is not a number"
        }
        lappend slacks $slack
    }
    return $slacks
}

# failures and checks of the logic testbench
proc figures::testbench {path} {
    set text [read_text $path "testbench log"]
    set found [regexp -all -inline -line {^([0-9]+) passed, ([0-9]+) failed$} $text]
    if {[llength $found] != 3} {
        error "$path: no single summary line, so the testbench did not finish"
    }
    lassign $found -> passed failed
    if {$passed + $failed == 0} {
        error "$path: the testbench made no check"
    }
    if {[regexp -all -line {^FAIL } $text] != $failed} {
        error "$path: the FAIL lines disagree with the summary"
    }
    return [list $failed [expr {$passed + $failed}]]
}

proc figures::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh flow/figures.tcl 5_2_route.json SLOW.rpt FAST.rpt FINAL_NETLIST.log"
    }
    lassign $arguments route slow fast log
    set lines [list "route_violations = [route_violations $route]"]
    foreach corner {slow fast} path [list $slow $fast] {
        lassign [slacks $path] setup hold
        lappend lines "setup_slack_${corner}_ns = $setup" "hold_slack_${corner}_ns = $hold"
    }
    lassign [testbench $log] failures checks
    lappend lines "final_netlist_failures = $failures" "final_netlist_checks = $checks"
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "figures.tcl: $message"
        exit 1
    }
}
