package require tcltest
namespace import ::tcltest::*

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] synth_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set root [file dirname [file dirname [file normalize [info script]]]]
set allowed {
    sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_and2_1 sg13g2_or2_1
    sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_dfrbp_1 sg13g2_lgcp_1
}

# run the synthesis script in a scratch tree holding the given rtl text
proc synthesise {rtl} {
    global root
    set work [file join [temporaryDirectory] synth_work]
    file delete -force $work
    file mkdir [file join $work rtl] [file join $work flow]
    file copy [file join $root flow synth.tcl] [file join $work flow synth.tcl]
    if {$rtl ne ""} {
        set channel [open [file join $work rtl ctrl.sv] w]
        puts -nonewline $channel $rtl
        close $channel
    }
    set status ok
    set here [pwd]
    cd $work
    if {[catch {exec env TMPDIR=/tmp yosys -q -c flow/synth.tcl} message]} {
        set status failed
    }
    cd $here
    return $status
}

proc cell_counts {} {
    set channel [open [file join [temporaryDirectory] synth_work build ctrl ctrl_mapped.v] r]
    set text [read $channel]
    close $channel
    set counts [dict create]
    foreach {match cell} [regexp -all -inline -line {^\s*(sg13g2_\w+)\s} $text] {
        dict incr counts $cell
    }
    return $counts
}

proc read_rtl {} {
    global root
    set channel [open [file join $root rtl ctrl.sv] r]
    set text [read $channel]
    close $channel
    return $text
}

test mapped-cells {ctrl maps onto the fixed cell set only} -body {
    synthesise [read_rtl]
    set outside {}
    foreach cell [dict keys [cell_counts]] {
        if {$cell ni $allowed} {lappend outside $cell}
    }
    set outside
} -result {}

test gating-cells {eight clock-gating cells and twelve flip-flops} -body {
    synthesise [read_rtl]
    set counts [cell_counts]
    list [dict get $counts sg13g2_lgcp_1] [dict get $counts sg13g2_dfrbp_1]
} -result {8 12}

test missing-rtl {a missing source fails} -body {
    synthesise ""
} -result failed

test garbled-rtl {a garbled source fails} -body {
    synthesise "module ctrl (input CLK;\nendmodule\n"
} -result failed

file delete -force [file join [temporaryDirectory] synth_work]
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
