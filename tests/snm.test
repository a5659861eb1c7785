package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts snm.tcl]
source $script

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set cases [file join $scratch snm_test_[pid]]
file mkdir $cases

# ideal transfer curves

# A curve is a list of input and output pairs joined by straight lines, so
# the largest square has an exact answer. It is written on a 37 mV grid
# with its own breakpoints added, as a DC sweep would give it.
proc write_curve {name points vdd} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    set grid {}
    for {set i 0} {$i * 0.037 < $vdd} {incr i} {
        lappend grid [expr {$i * 0.037}]
    }
    lappend grid $vdd
    foreach {input output} $points {
        lappend grid $input
    }
    set lines {}
    set previous {}
    foreach input [lsort -real -unique $grid] {
        # a step in the curve is two points at one input
        foreach {i0 v0} $points {
            if {$i0 == $input} {
                lappend lines [list $input $v0]
            }
        }
        if {![llength $lines] || [lindex $lines end 0] != $input} {
            lappend lines [list $input [interpolate $points $input]]
        }
    }
    foreach line $lines {
        puts $channel [format " %.10e  %.10e " {*}$line]
    }
    close $channel
    return $path
}

proc interpolate {points input} {
    set i0 [lindex $points 0]
    set v0 [lindex $points 1]
    foreach {i1 v1} [lrange $points 2 end] {
        if {$input <= $i1 && $i1 > $i0} {
            return [expr {$v0 + ($v1 - $v0) * ($input - $i0) / double($i1 - $i0)}]
        }
        set i0 $i1
        set v0 $v1
    }
    return $v0
}

# an inverter that falls linearly from VDD at low to 0 at high
proc ramp {low high vdd} {
    return [list 0 $vdd $low $vdd $high 0 $vdd 0]
}

# an inverter that switches at threshold, drawn as a vertical step
proc step {threshold vdd} {
    return [list 0 $vdd $threshold $vdd $threshold 0 $vdd 0]
}

proc write_text {name text} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc cli {args} {
    global script
    set status [catch {exec tclsh $script {*}$args} output]
    return [list $status $output]
}

proc margin {curve0 curve1 vdd} {
    return [format %.2f [snm::margin [write_curve half0.txt $curve0 $vdd] [write_curve half1.txt $curve1 $vdd]]]
}

proc lobes {curve0 curve1 vdd} {
    set lobes [snm::lobes [snm::read_curve [write_curve half0.txt $curve0 $vdd]] [snm::read_curve [write_curve half1.txt $curve1 $vdd]]]
    return [list [format %.2f [expr {1e3 * [dict get $lobes upper]}]] [format %.2f [expr {1e3 * [dict get $lobes lower]}]]]
}

# known answers

# Two inverters falling linearly from 0.4 V to 0.8 V at 1.2 V leave a
# square of side 0.4 V in each lobe, with a corner at each lobe's knee.
test known-1.1 {symmetric ramps give the low breakpoint} -body {
    margin [ramp 0.4 0.8 1.2] [ramp 0.4 0.8 1.2] 1.2
} -result 400.00

test known-1.2 {both lobes of the symmetric ramps} -body {
    lobes [ramp 0.4 0.8 1.2] [ramp 0.4 0.8 1.2] 1.2
} -result {400.00 400.00}

test known-1.3 {steeper ramps at 1.08 V} -body {
    margin [ramp 0.5 0.58 1.08] [ramp 0.5 0.58 1.08] 1.08
} -result 500.00

# With step inverters at thresholds a (half 0) and b (half 1), the upper
# lobe is b wide and vdd - a high, and the lower lobe vdd - b wide and a high.
test known-1.4 {step inverters give rectangular lobes} -body {
    lobes [step 0.45 1.2] [step 0.65 1.2] 1.2
} -result {650.00 450.00}

test known-1.5 {command line prints the figure} -body {
    write_curve cli0.txt [ramp 0.4 0.8 1.2] 1.2
    write_curve cli1.txt [ramp 0.4 0.8 1.2] 1.2
    cli [file join $cases cli0.txt] [file join $cases cli1.txt]
} -result {0 {read_snm_mv = 400.00}}

# unequal lobes in both orders

test worst-2.1 {smaller lobe below} -body {
    margin [step 0.45 1.2] [step 0.65 1.2] 1.2
} -result 450.00

test worst-2.2 {smaller lobe above} -body {
    list [lobes [step 0.70 1.2] [step 0.60 1.2] 1.2] [margin [step 0.70 1.2] [step 0.60 1.2] 1.2]
} -result {{500.00 600.00} 500.00}

test worst-2.3 {the halves swapped move the smaller lobe} -body {
    list [margin [step 0.65 1.2] [step 0.45 1.2] 1.2] [lobes [step 0.65 1.2] [step 0.45 1.2] 1.2]
} -result {450.00 {450.00 650.00}}

# missing and garbled input

test input-3.1 {missing first curve} -body {
    write_curve good1.txt [ramp 0.4 0.8 1.2] 1.2
    lindex [cli [file join $cases no_such.txt] [file join $cases good1.txt]] 0
} -result 1

test input-3.2 {missing second curve} -body {
    write_curve good0.txt [ramp 0.4 0.8 1.2] 1.2
    cli [file join $cases good0.txt] [file join $cases no_such.txt]
} -result {1 *cannot be read*} -match glob

test input-3.3 {a word in the curve} -body {
    set path [write_curve garbled.txt [ramp 0.4 0.8 1.2] 1.2]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lreplace $lines 12 12 [string map {e-01 e-0x} [lindex $lines 12]]]
    write_text garbled.txt [join $lines \n]
    write_curve good1.txt [ramp 0.4 0.8 1.2] 1.2
    cli [file join $cases garbled.txt] [file join $cases good1.txt]
} -result {1 *line 13*not a number*} -match glob

test input-3.4 {an unbalanced brace} -body {
    write_text brace.txt "0.0 1.2\n0.1 \{1.2\n"
    lindex [cli [file join $cases brace.txt] [file join $cases good1.txt]] 0
} -result 1

test input-3.5 {three columns} -body {
    write_text columns.txt [string repeat "0.0 1.2 0.0\n" 30]
    cli [file join $cases good0.txt] [file join $cases columns.txt]
} -result {1 *3 columns, expected 2*} -match glob

test input-3.6 {empty curve} -body {
    cli [file join $cases good0.txt] [write_text empty.txt ""]
} -result {1 *0 points*} -match glob

test input-3.7 {a curve with too few points} -body {
    set text ""
    foreach input {0.0 0.3 0.5 0.6 0.7 0.9 1.2} {
        append text "$input [interpolate [ramp 0.4 0.8 1.2] $input]\n"
    }
    cli [write_text short.txt $text] [file join $cases good1.txt]
} -result {1 *7 points, fewer than 20*} -match glob

test input-3.8 {a rising curve} -body {
    set path [write_curve rising.txt {0 0 0.4 0 0.8 1.2 1.2 1.2} 1.2]
    cli $path [file join $cases good1.txt]
} -result {1 *does not fall*} -match glob

test input-3.9 {one lobe closed} -body {
    # half 0 switches at 0 V, so the lower lobe has no height
    set status [catch {margin {0 1.2 0 0 1.2 0} [step 0.6 1.2] 1.2} message]
    list $status $message
} -result {1 {the curves do not form two lobes}}

test input-3.10 {a cell that holds one state} -body {
    # half 0 pulls its node only down to 0.7 V, above the trip of half 1, so the curves cross once
    set status [catch {margin {0 1.2 0.4 1.2 0.8 0.7 1.2 0.7} [ramp 0.4 0.8 1.2] 1.2} message]
    list $status $message
} -result {1 {the curves do not form two lobes}}

test input-3.11 {a lobe and the sliver past the only stable point} -body {
    # half 1 never pulls QB below 0.7 V, so the cell holds only Q low, and the
    # curves part again past that state, on the far side of the one lobe
    set status [catch {margin {0 1.2 0.4 1.2 0.8 0.2 1.2 0.2} {0 1.2 0.8 0.7 1.2 0.7} 1.2} message]
    list $status $message
} -result {1 {the curves do not form two lobes}}

test input-3.12 {wrong argument count} -body {
    lindex [cli [file join $cases good0.txt]] 0
} -result 1

file delete -force $cases
cleanupTests
