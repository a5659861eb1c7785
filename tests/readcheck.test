package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts readcheck.tcl]
source $script

# the generated waveforms take a few MB, so they go to a scratch folder
# that is removed at the end.
set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set cases [file join $scratch readcheck_test_[pid]]
file mkdir $cases

# synthetic waveforms

# a signal is a list of time (ns) and value pairs joined by straight lines,
# so every crossing has an exact answer. The file grid adds a 37 ps step to
# the breakpoints, which makes the time steps non-uniform.
proc level_at {points time} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    if {$time <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc write_wave {name signals stop} {
    global cases
    set grid {}
    dict for {signal points} $signals {
        foreach {time value} $points {
            lappend grid $time
        }
    }
    for {set i 0} {$i * 0.037 <= $stop} {incr i} {
        lappend grid [expr {$i * 0.037}]
    }
    set grid [lsort -real -unique $grid]
    set path [file join $cases $name]
    set channel [open $path w]
    foreach time $grid {
        if {$time > $stop} {
            continue
        }
        set fields {}
        foreach signal $::readcheck::vectors {
            lappend fields [format %.6e [expr {$time * 1e-9}]] [format %.6e [level_at [dict get $signals $signal] $time]]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
    return $path
}

proc write_text {name text} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# edges k = 0..5 at 4 + 4k ns. Cycles 1, 2 and 3 are reads of A, 5 and A.
# each entry of a timing dict is the offset (ns) from the cycle's edge.
set vdd 1.2
set edge_times {4 8 12 16 20 24}
set base_timing {
    1 {pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.20}
    2 {pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.20}
    3 {pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.20}
}
set base_q {
    1 {0.60 0.60 0.60 0.60}
    2 {0.10 1.10 0.10 1.10}
    3 {1.10 0.10 1.10 0.10}
    4 {0.10 1.10 0.10 1.10}
}
set base_expect "0 z\n1 A\n2 5\n3 A\n"

proc build_signals {timing qlevels} {
    global vdd edge_times
    set clk {0 0}
    foreach edge $edge_times {
        lappend clk [expr {$edge - 0.05}] 0 [expr {$edge + 0.05}] $vdd [expr {$edge + 1.55}] $vdd [expr {$edge + 1.65}] 0
    }
    set pre_n {0 0}
    set wlany {0 0}
    set sae {0 0}
    set saany {0 0}
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set lines dl$bit [list 0 $vdd]
        dict set lines dlb$bit [list 0 $vdd]
    }
    set read_words {1 0xA 2 0x5 3 0xA}
    dict for {cycle entry} $timing {
        set start [lindex $edge_times $cycle]
        set at [dict create]
        dict for {key offset} $entry {
            if {$key ne "sa_diff_bits"} {
                dict set at $key [expr {$start + $offset}]
            }
        }
        set rise [dict get $at pre_rise]
        set fall [dict get $at pre_fall]
        lappend pre_n [expr {$rise - 0.02}] 0 [expr {$rise + 0.02}] $vdd [expr {$fall - 0.02}] $vdd [expr {$fall + 0.02}] 0
        set rise [dict get $at wl_rise]
        set fall [dict get $at wl_fall]
        lappend wlany [expr {$rise - 0.04}] 0 [expr {$rise + 0.04}] $vdd [expr {$fall - 0.04}] $vdd [expr {$fall + 0.04}] 0
        set rise [dict get $at sae_rise]
        set fall [dict get $at sae_fall]
        lappend sae [expr {$rise - 0.03}] 0 [expr {$rise + 0.03}] $vdd [expr {$fall - 0.03}] $vdd [expr {$fall + 0.03}] 0
        # four outputs high, then back to 50 mV exactly at sa_back
        set back [dict get $at sa_back]
        lappend saany [expr {$rise + 0.05}] 0 [expr {$rise + 0.10}] [expr {4 * $vdd}] $fall [expr {4 * $vdd}] $back 0.05 [expr {$back + 0.05}] 0
        # each bit's data lines develop toward the stored bit, widest at the SAE rise
        set develop [expr {$start + 0.6}]
        set reset [expr {$start + 2.2}]
        for {set bit 0} {$bit < 4} {incr bit} {
            set swing [dict get $entry sa_diff]
            if {[dict exists $entry sa_diff_bits]} {
                set swing [lindex [dict get $entry sa_diff_bits] $bit]
            }
            if {([dict get $read_words $cycle] >> $bit) & 1} {
                set low dlb$bit
            } else {
                set low dl$bit
            }
            foreach line [list dl$bit dlb$bit] {
                set target [expr {$line eq $low ? $vdd - $swing : $vdd}]
                dict lappend lines $line $develop $vdd [dict get $at sae_rise] $target $reset $vdd
            }
        }
    }
    set signals [dict merge [dict create clk $clk pre_n $pre_n wlany $wlany sae $sae saany $saany] $lines]
    for {set bit 0} {$bit < 4} {incr bit} {
        set points {0 0.6}
        dict for {cycle levels} $qlevels {
            set edge [lindex $edge_times $cycle]
            lappend points [expr {$edge - 0.5}] [level_at $points [expr {$edge - 0.5}]] [expr {$edge - 0.3}] [lindex $levels $bit]
        }
        dict set signals q$bit $points
    }
    return $signals
}

proc run_case {name timing qlevels expect} {
    global vdd
    set wave [write_wave $name.txt [build_signals $timing $qlevels] 26]
    set expect_path [write_text $name.expect $expect]
    return [readcheck::check $wave $expect_path $vdd]
}

proc figure {figures name} {
    return [format %.2f [dict get $figures $name]]
}

proc cli {args} {
    global script
    set status [catch {exec tclsh $script {*}$args} output]
    return [list $status $output]
}

# known answers

test known-1.1 {clean readback has no bit error} -body {
    set figures [run_case known $base_timing $base_q $base_expect]
    dict get $figures bit_errors
} -result 0

test known-1.2 {q margin is the least distance from vdd/2} -body {
    set levels [dict replace $base_q 3 {1.10 0.10 0.95 0.10}]
    figure [run_case q_margin $base_timing $levels $base_expect] q_margin_mv
} -result 350.00

test known-1.3 {precharge off to word line} -body {
    figure [run_case known $base_timing $base_q $base_expect] pre_wl_ps
} -result 200.00

test known-1.4 {sae rise to precharge on} -body {
    figure [run_case known $base_timing $base_q $base_expect] sae_pre_ps
} -result 200.00

test known-1.5 {word line fall to precharge on} -body {
    figure [run_case known $base_timing $base_q $base_expect] wl_pre_ps
} -result 250.00

test known-1.6 {sense amplifier reset to the next precharge off} -body {
    figure [run_case known $base_timing $base_q $base_expect] sa_reset_pre_ps
} -result 1600.00

test known-1.7 {differential at sae for a read after the opposite bit} -body {
    figure [run_case known $base_timing $base_q $base_expect] sa_diff_mv
} -result 200.00

test known-1.8 {command line prints each figure once} -body {
    run_case known $base_timing $base_q $base_expect
    lassign [cli [file join $cases known.txt] [file join $cases known.expect] $vdd] status output
    list $status [llength [regexp -all -inline -line {^\w+ = \S+$} $output]] [regexp -line {^sa_diff_mv = 200.00$} $output]
} -result {0 8 1}

# planted faults

test comment-9.1 {a comment line in the expectation file is skipped} -body {
    dict get [run_case commented $base_timing $base_q "# generated by scripts/stimulus.tcl from known.pat\n$base_expect"] bit_errors
} -result 0

test fault-2.1 {one wrong bit is counted exactly once} -body {
    set levels [dict replace $base_q 4 {0.10 1.10 0.70 1.10}]
    set figures [run_case wrong_bit $base_timing $levels $base_expect]
    list [dict get $figures bit_errors] [figure $figures q_margin_mv]
} -result {1 -100.00}

test fault-2.2 {a driven bit where q must float is an error} -body {
    set levels [dict replace $base_q 1 {0.60 0.60 0.60 0.95}]
    dict get [run_case driven_z $base_timing $levels $base_expect] bit_errors
} -result 1

test fault-2.3 {a bit inside the z window is not an error} -body {
    set levels [dict replace $base_q 1 {0.40 0.80 0.60 0.60}]
    dict get [run_case quiet_z $base_timing $levels $base_expect] bit_errors
} -result 0

test fault-2.4 {precharge falling before sae gives a negative margin} -body {
    set timing [dict replace $base_timing 2 {pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 2.10 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.20}]
    figure [run_case late_sae $timing $base_q $base_expect] sae_pre_ps
} -result -100.00

test fault-2.5 {a word line rising before precharge off gives a negative margin} -body {
    set timing [dict replace $base_timing 3 {pre_rise 0.60 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.20}]
    figure [run_case early_wl $timing $base_q $base_expect] pre_wl_ps
} -result -100.00

test fault-2.6 {a differential of the wrong sign is negative} -body {
    set timing [dict replace $base_timing 2 {pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff -0.05}]
    figure [run_case wrong_diff $timing $base_q $base_expect] sa_diff_mv
} -result -50.00

# worst of unequal values, in both orders

foreach {number cycle} {1 1 2 3} {
    test worst-3.$number "pre_wl_ps least in cycle $cycle" -body {
        set timing [dict replace $base_timing $cycle {pre_rise 0.30 wl_rise 0.42 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.20}]
        figure [run_case worst_pre_wl_$cycle $timing $base_q $base_expect] pre_wl_ps
    } -result 120.00
}

foreach {number cycle} {3 1 4 3} {
    test worst-3.$number "sae_pre_ps and wl_pre_ps least in cycle $cycle" -body {
        set timing [dict replace $base_timing $cycle {pre_rise 0.30 wl_rise 0.50 wl_fall 1.85 sae_rise 1.93 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.20}]
        set figures [run_case worst_sae_pre_$cycle $timing $base_q $base_expect]
        list [figure $figures sae_pre_ps] [figure $figures wl_pre_ps]
    } -result {70.00 150.00}
}

# the last read has no later PRE_N rise, so only cycles 1 and 2 count
foreach {number cycle} {5 1 6 2} {
    test worst-3.$number "sa_reset_pre_ps least in cycle $cycle" -body {
        set timing [dict replace $base_timing $cycle {pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 3.90 sa_diff 0.20}]
        figure [run_case worst_sa_reset_$cycle $timing $base_q $base_expect] sa_reset_pre_ps
    } -result 400.00
}

foreach {number cycle} {7 2 8 3} {
    test worst-3.$number "sa_diff_mv least in cycle $cycle" -body {
        set timing [dict replace $base_timing $cycle {pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.13}]
        figure [run_case worst_sa_diff_$cycle $timing $base_q $base_expect] sa_diff_mv
    } -result 130.00
}

test worst-3.9 {the first read has no previous read and does not count} -body {
    set timing [dict replace $base_timing 1 {pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.05}]
    figure [run_case first_read $timing $base_q $base_expect] sa_diff_mv
} -result 200.00

foreach {number cycle levels least} {10 2 {0.10 1.10 0.28 1.10} 320.00 11 4 {0.10 0.88 0.10 1.10} 280.00} {
    test worst-3.$number "q_margin_mv least at edge $cycle" -body {
        set levels [dict replace $base_q $cycle $levels]
        figure [run_case worst_q_$cycle $base_timing $levels $base_expect] q_margin_mv
    } -result $least
}

# every bit's differential counts, in both orders
foreach {number bits2 bits3} {12 {0.20 0.20 0.09 0.20} {0.20 0.15 0.20 0.20} 13 {0.20 0.20 0.15 0.20} {0.20 0.09 0.20 0.20}} {
    test worst-3.$number "sa_diff_mv least of all four bits, case $number" -body {
        set timing [dict replace $base_timing \
            2 [list pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.20 sa_diff_bits $bits2] \
            3 [list pre_rise 0.30 wl_rise 0.50 wl_fall 1.75 sae_rise 1.80 pre_fall 2.00 sae_fall 2.60 sa_back 2.70 sa_diff 0.20 sa_diff_bits $bits3]]
        figure [run_case worst_sa_bits_$number $timing $base_q $base_expect] sa_diff_mv
    } -result 90.00
}

# crossings of VDD/2 within one cycle

proc run_signals {name signals expect} {
    global vdd
    set wave [write_wave $name.txt $signals 26]
    set expect_path [write_text $name.expect $expect]
    return [readcheck::check $wave $expect_path $vdd]
}

test crossing-6.1 {q held from a preset level through the z cycles and read once is clean} -body {
    set signals [build_signals $base_timing $base_q]
    dict set signals q0 {0 1.20 10.0 1.20 10.2 0.10 14.0 0.10 14.2 1.10 18.0 1.10 18.2 0.10}
    set figures [run_signals preset_high $signals $base_expect]
    list [dict get $figures bit_errors] [dict get $figures q_crossing_errors]
} -result {0 0}

test crossing-6.2 {a first read that crosses three times before it settles is one error} -body {
    set signals [build_signals $base_timing $base_q]
    dict set signals q0 {0 1.20 10.0 1.20 10.1 0.40 10.2 0.80 10.3 0.30 10.4 0.10 14.0 0.10 14.2 1.10 18.0 1.10 18.2 0.10}
    set figures [run_signals first_read_glitch $signals $base_expect]
    list [dict get $figures bit_errors] [dict get $figures q_crossing_errors]
} -result {1 1}

test crossing-6.3 {a glitch across VDD/2 in a cycle that holds q is one error} -body {
    set signals [build_signals $base_timing $base_q]
    dict set signals q3 {0 0.60 10.0 0.60 10.2 1.10 14.0 1.10 14.2 0.10 18.0 0.10 18.2 1.10 21.0 1.10 21.1 0.30 21.2 1.10}
    set figures [run_signals hold_glitch $signals "$base_expect\n4 A\n"]
    list [dict get $figures bit_errors] [dict get $figures q_crossing_errors]
} -result {1 1}

test crossing-6.4 {a bit that leaves its preset level in a z cycle is an error} -body {
    set signals [build_signals $base_timing $base_q]
    dict set signals q2 {0 1.20 5.0 1.20 6.0 0.80 10.0 0.80 10.2 0.10 14.0 0.10 14.2 1.10 18.0 1.10 18.2 0.10}
    dict get [run_signals drift_z $signals $base_expect] bit_errors
} -result 1

# missing and garbled input

test input-4.1 {missing waveform file} -body {
    lindex [cli [file join $cases no_such.txt] [file join $cases known.expect] 1.2] 0
} -result 1

test input-4.2 {missing expectation file} -body {
    run_case known $base_timing $base_q $base_expect
    lindex [cli [file join $cases known.txt] [file join $cases no_such.expect] 1.2] 0
} -result 1

test input-4.3 {a word in the waveform} -body {
    set channel [open [file join $cases known.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lreplace $lines 40 40 [string map {e-09 e-0x} [lindex $lines 40]]]
    set path [write_text garbled.txt [join $lines \n]]
    cli $path [file join $cases known.expect] 1.2
} -result {1 *not a number*} -match glob

test input-4.4 {thirty-two columns instead of thirty-four} -body {
    set channel [open [file join $cases known.txt] r]
    set lines {}
    foreach line [split [string trim [read $channel]] \n] {
        lappend lines [join [lrange $line 0 31]]
    }
    close $channel
    set path [write_text columns.txt [join $lines \n]]
    cli $path [file join $cases known.expect] 1.2
} -result {1 *columns, expected 34*} -match glob

test input-4.5 {empty waveform file} -body {
    lindex [cli [write_text empty.txt ""] [file join $cases known.expect] 1.2] 0
} -result 1

test input-4.6 {no clock edge} -body {
    set signals [build_signals $base_timing $base_q]
    dict set signals clk {0 0 26 0}
    set path [write_wave flat_clock.txt $signals 26]
    cli $path [file join $cases known.expect] 1.2
} -result {1 *no rising clock edge*} -match glob

test input-4.7 {fewer edges than the expectation needs} -body {
    set path [write_text long.expect "$base_expect\n4 A\n5 A\n"]
    cli [file join $cases known.txt] $path 1.2
} -result {1 *needs clock edge 6*} -match glob

test input-4.8 {garbled expectation} -body {
    set path [write_text garbled.expect "0 z\n1 G\n"]
    lindex [cli [file join $cases known.txt] $path 1.2] 0
} -result 1

test input-4.9 {empty expectation} -body {
    lindex [cli [file join $cases known.txt] [write_text empty.expect ""] 1.2] 0
} -result 1

test input-4.10 {no sense event gives no figure} -body {
    set signals [build_signals $base_timing $base_q]
    dict set signals sae {0 0 26 0}
    set path [write_wave no_sae.txt $signals 26]
    cli $path [file join $cases known.expect] 1.2
} -result {1 *no event found*} -match glob

test input-4.11 {a header line of vector names is skipped} -body {
    run_case known $base_timing $base_q $base_expect
    set channel [open [file join $cases known.txt] r]
    set text [read $channel]
    close $channel
    set path [write_text header.txt "time v(clk) time v(pre_n) time wlany time v(sae) time saany time v(q0) time v(q1) time v(q2) time v(q3) time v(dl0) time v(dlb0) time v(dl1) time v(dlb1) time v(dl2) time v(dlb2) time v(dl3) time v(dlb3)\n$text"]
    lassign [cli $path [file join $cases known.expect] 1.2] status output
    list $status [regexp -line {^pre_wl_ps = 200.00$} $output]
} -result {0 1}

test input-4.12 {vdd must be a number} -body {
    lindex [cli [file join $cases known.txt] [file join $cases known.expect] vdd] 0
} -result 1

test input-4.13 {wrong argument count} -body {
    lindex [cli [file join $cases known.txt]] 0
} -result 1

file delete -force $cases
cleanupTests
