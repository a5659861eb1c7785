package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts rawdata.tcl]

set good [file join $root tests cases rawdata_read.txt]
set truncated [file join $root tests cases rawdata_truncated.txt]

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set cases [file join $scratch rawdata_test_[pid]]
file mkdir $cases

# the good case with one text replaced
proc variant {name from to} {
    global good cases
    set text [read_text $good "case"]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    set path [file join $cases $name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc numbers {row} {
    lmap value $row {expr {double($value)}}
}

test read-names {the scale and every vector name in file order} -body {
    dict get [rawdata::read_raw $good] names
} -result {time v(clk) v(xdut.sae) v(q0)}

test read-values {every value of a point} -body {
    numbers [lindex [dict get [rawdata::read_raw $good] rows] 2]
} -result {2.5e-10 0.3 0.9 0.1}

test read-points {one row a point} -body {
    llength [dict get [rawdata::read_raw $good] rows]
} -result 4

test columns-order {vectors come out in the order asked} -body {
    set raw [rawdata::read_raw $good]
    list [numbers [lindex [rawdata::columns $raw {v(q0) v(clk)}] 1]] \
        [numbers [lindex [rawdata::columns $raw {v(clk) v(q0)}] 1]]
} -result {{5.2e-11 0.55 1.15} {5.2e-11 1.15 0.55}}

test columns-sign {a negative value keeps its sign} -body {
    numbers [lindex [rawdata::columns [rawdata::read_raw $good] {v(q0)}] 3]
} -result {1e-9 -0.002}

test columns-case {names match in any case, as ngspice lowers them} -body {
    numbers [lindex [rawdata::columns [rawdata::read_raw $good] {V(XDUT.SAE)}] 1]
} -result {5.2e-11 0.025}

test missing-vector {a vector that the file lacks fails} -body {
    rawdata::columns [rawdata::read_raw $good] {v(clk) v(q1)}
} -returnCodes error -match glob -result {no vector 'v(q1)'*}

test missing-file {a missing raw file fails} -body {
    rawdata::read_raw [file join $cases absent.raw]
} -returnCodes error -match glob -result {*cannot be read}

test truncated {a file that stops inside a point fails} -body {
    rawdata::read_raw $truncated
} -returnCodes error -match glob -result {*13 values where 4 points of 4 vectors need 20}

test garbled-value {a value that is no number fails} -body {
    rawdata::read_raw [variant word.txt "\t9.000000000000000e-01" "\t9.0000000oops0000e-01"]
} -returnCodes error -match glob -result {*point 2 holds '9.0000000oops0000e-01'*}

test nan-value {a NaN from a failed run fails} -body {
    rawdata::read_raw [variant nan.txt "\t1.000000000000000e-01" "\tnan"]
} -returnCodes error -match glob -result {*point 2 holds 'nan'*}

test misnumbered {a point out of order fails} -body {
    rawdata::read_raw [variant misnumbered.txt " 2\t2.5" " 5\t2.5"]
} -returnCodes error -match glob -result {*point 2 is numbered '5'}

test more-points {a point count below the values fails} -body {
    rawdata::read_raw [variant count.txt "No. Points: 4" "No. Points: 3"]
} -returnCodes error -match glob -result {*20 values where 3 points*}

test garbled-entry {a vector entry out of place fails} -body {
    rawdata::read_raw [variant entry.txt "\t2\tv(xdut.sae)" "\t7\tv(xdut.sae)"]
} -returnCodes error -match glob -result {*garbled vector entry*}

test binary {a binary raw file fails} -body {
    rawdata::read_raw [variant binary.txt "Values:" "Binary:"]
} -returnCodes error -match glob -result {*binary raw file*}

test complex {an AC raw file fails} -body {
    rawdata::read_raw [variant complex.txt "Flags: real" "Flags: complex"]
} -returnCodes error -match glob -result {*complex values*}

test no-values {a text that is no raw file fails} -body {
    set path [file join $cases notes.txt]
    set channel [open $path w]
    puts $channel "tck_q0_ns = 3.31"
    close $channel
    rawdata::read_raw $path
} -returnCodes error -match glob -result {*no 'Values:' line*}

test second-plot {a second plot in the file is left out} -body {
    set path [variant two.txt "\t-2.000000000000000e-03\n" \
        "\t-2.000000000000000e-03\n\nTitle: second\nPlotname: Operating Point\nNo. Variables: 1\n"]
    llength [dict get [rawdata::read_raw $path] rows]
} -result 4

test main-table {the table holds a header line and one line a point} -body {
    set out [file join $cases sae.dat]
    rawdata::main [list $good $out v(xdut.sae)]
    set lines [split [string trim [read_text $out "table"]] \n]
    list [llength $lines] [lindex $lines 0] [numbers [lindex $lines 4]]
} -result {5 {# time v(xdut.sae)} {1e-9 1.08}}

test main-usage {a call without a vector fails} -body {
    rawdata::main [list $good [file join $cases none.dat]]
} -returnCodes error -match glob -result {usage:*}

file delete -force $cases
cleanupTests
