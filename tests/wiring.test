package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts wiring.tcl]
source $script

set small [file join $root tests cases wiring_small.spice]
set garbled [file join $root tests cases wiring_garbled.spice]

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set cases [file join $scratch wiring_test_[pid]]
file mkdir $cases

proc write_case {name text} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# femtofarads of every net, rounded to 0.001 fF
proc femtofarads {nets} {
    set result {}
    foreach {net farads} $nets {
        lappend result $net [format %.3f [expr {$farads * 1e15}]]
    }
    return $result
}

# capacitances per net

test wiring-1.1 {every net sums the capacitors that touch it, largest first, and the total counts each capacitor once} -body {
    lassign [wiring::per_net $small] nets total
    list [femtofarads $nets] [format %.3f [expr {$total * 1e15}]]
} -result {{vss 5.500 y 5.250 a 3.500 b 2.250 vdd 1.000} 8.750}

test wiring-1.2 {the order follows the values in both file orders} -body {
    set first [write_case first.spice "Cw0 big vss 3f\nCw1 small vss 1f\n"]
    set last [write_case last.spice "Cw0 small vss 1f\nCw1 big vss 3f\n"]
    list [femtofarads [lindex [wiring::per_net $first] 0]] [femtofarads [lindex [wiring::per_net $last] 0]]
} -result {{vss 4.000 big 3.000 small 1.000} {vss 4.000 big 3.000 small 1.000}}

test wiring-1.3 {scale suffixes and upper-case names} -body {
    set path [write_case suffixes.spice "C1 A B 2F\nC2 a b 0.003P\nc3 a b 4e-3pF\n"]
    femtofarads [lindex [wiring::per_net $path] 0]
} -result {a 9.000 b 9.000}

test wiring-1.4 {the command prints each net and the total in fF} -body {
    exec [info nameofexecutable] $script $small
} -result "vss                  5.50 fF
y                    5.25 fF
a                    3.50 fF
b                    2.25 fF
vdd                  1.00 fF
total                8.75 fF"

# inputs that must fail

test wiring-2.1 {a missing netlist fails with a non-zero exit} -body {
    list [catch {exec [info nameofexecutable] $script [file join $cases nothere.spice]} message] \
        [string match {*netlist '*nothere.spice' cannot be read*} $message]
} -result {1 1}

test wiring-2.2 {a garbled capacitor line fails with a non-zero exit} -body {
    list [catch {exec [info nameofexecutable] $script $garbled} message] \
        [string match {*line 4 of '*wiring_garbled.spice' is no capacitor: Cw1 a vss*} $message]
} -result {1 1}

test wiring-2.3 {a value that is no number fails} -body {
    set path [write_case word.spice "Cw0 a b small\n"]
    list [catch {wiring::per_net $path} message] $message
} -result [list 1 "line 1 of '[file join $cases word.spice]' is no capacitor: Cw0 a b small"]

test wiring-2.4 {a netlist with no capacitor fails} -body {
    set path [write_case empty.spice "* nothing\n.subckt none a\n.ends\n"]
    list [catch {wiring::per_net $path} message] $message
} -result [list 1 "'[file join $cases empty.spice]' holds no capacitor"]

file delete -force $cases
cleanupTests
