# tclsh scripts/readcheck.tcl WAVE.txt EXPECT VDD
source [file join [file dirname [info script]] textfile.tcl]

namespace eval readcheck {
    variable vectors {clk pre_n wlany sae saany q0 q1 q2 q3 dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3}
    variable sa_reset_level 0.05
}

# input files

proc readcheck::read_wave {path} {
    variable vectors
    set text [read_text $path "waveform file"]

    set width [expr {2 * [llength $vectors]}]
    set wave [dict create time {}]
    foreach name $vectors {
        dict set wave $name {}
    }
    set last -Inf
    foreach {number line} [numeric_rows $path $text $width 1] {
        set time [lindex $line 0]
        if {$time < $last} {
            error "$path line $number: time runs backwards"
        }
        set last $time
        dict lappend wave time $time
        set column 1
        foreach name $vectors {
            dict lappend wave $name [lindex $line $column]
            incr column 2
        }
    }
    if {[llength [dict get $wave time]] < 2} {
        error "waveform file '$path' holds fewer than two time points"
    }
    return $wave
}

proc readcheck::read_expect {path} {
    if {![file readable $path]} {
        error "expectation file '$path' cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set expect {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^\s*([0-9]+)\s+([0-9a-fA-F]|z|-)\s*$} $line -> cycle value]} {
            error "$path line $number: expected 'CYCLE VALUE', got '$line'"
        }
        lappend expect [scan $cycle %d] [string toupper $value]
    }
    if {[llength $expect] == 0} {
        error "expectation file '$path' is empty"
    }
    return $expect
}

# crossings and samples

proc readcheck::crossings {times values level direction} {
    set result {}
    set previous [lindex $values 0]
    set previous_time [lindex $times 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previous < $level && $value >= $level}]
        } else {
            set hit [expr {$previous > $level && $value <= $level}]
        }
        if {$hit} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous $value
        set previous_time $time
    }
    return $result
}

proc readcheck::sample {times values at} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$at <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$at >= [lindex $times end]} {
        return [lindex $values end]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# cycle k runs from clock edge k to edge k + 1. Events before the first
# edge fall in cycle -1.
proc readcheck::cycle_of {edges time} {
    set cycle -1
    foreach edge $edges {
        if {$edge > $time} {
            break
        }
        incr cycle
    }
    return $cycle
}

proc readcheck::events_by_cycle {edges times} {
    set result [dict create]
    foreach time $times {
        dict lappend result [cycle_of $edges $time] $time
    }
    return $result
}

proc readcheck::least {values what} {
    if {[llength $values] == 0} {
        error "$what: no event found"
    }
    return [tcl::mathfunc::min {*}$values]
}

# figures

# Q is undriven until the first read, so in those cycles it must stay at
# the level it started from, as a bus keeper would hold it.
proc readcheck::q_figures {wave edges expect vdd} {
    set half [expr {$vdd / 2.0}]
    set times [dict get $wave time]
    set errors 0
    set margins {}
    foreach {cycle value} $expect {
        if {$value eq "-"} {
            continue
        }
        set edge [expr {$cycle + 1}]
        if {$edge >= [llength $edges]} {
            error "expectation for cycle $cycle needs clock edge $edge, the waveform has [llength $edges] edges"
        }
        set at [lindex $edges $edge]
        for {set bit 0} {$bit < 4} {incr bit} {
            set q [sample $times [dict get $wave q$bit] $at]
            if {$value eq "Z"} {
                if {abs($q - [lindex [dict get $wave q$bit] 0]) > 0.25 * $vdd} {
                    incr errors
                }
                continue
            }
            if {([scan $value %x] >> $bit) & 1} {
                set margin [expr {$q - $half}]
            } else {
                set margin [expr {$half - $q}]
            }
            if {$margin <= 0} {
                incr errors
            }
            lappend margins $margin
        }
    }
    return [list $errors [expr {1e3 * [least $margins q_margin_mv]}]]
}

# Q moves at most once in a cycle, so a bit that crosses VDD/2 more than
# once between two rising edges counts as one error in that cycle.
proc readcheck::crossing_errors {wave edges vdd} {
    set half [expr {$vdd / 2.0}]
    set times [dict get $wave time]
    set errors 0
    for {set bit 0} {$bit < 4} {incr bit} {
        set values [dict get $wave q$bit]
        set all [concat [crossings $times $values $half rise] [crossings $times $values $half fall]]
        dict for {cycle list} [events_by_cycle $edges $all] {
            if {[llength $list] > 1} {
                incr errors
            }
        }
    }
    return $errors
}

# time from each event to the PRE_N fall of its own cycle
proc readcheck::to_pre_fall {times edges pre_fall_in figure event} {
    set result {}
    foreach time $times {
        set cycle [cycle_of $edges $time]
        if {![dict exists $pre_fall_in $cycle]} {
            error "$figure: no PRE_N fall in the cycle of the $event at $time"
        }
        lappend result [expr {[lindex [dict get $pre_fall_in $cycle] 0] - $time}]
    }
    return $result
}

proc readcheck::timing_figures {wave edges vdd} {
    variable sa_reset_level
    set half [expr {$vdd / 2.0}]
    set times [dict get $wave time]
    set pre_rise [crossings $times [dict get $wave pre_n] $half rise]
    set pre_fall [crossings $times [dict get $wave pre_n] $half fall]
    set wl_rise [crossings $times [dict get $wave wlany] $half rise]
    set wl_fall [crossings $times [dict get $wave wlany] $half fall]
    set sae_rise [crossings $times [dict get $wave sae] $half rise]
    set sae_fall [crossings $times [dict get $wave sae] $half fall]
    set pre_rise_in [events_by_cycle $edges $pre_rise]
    set pre_fall_in [events_by_cycle $edges $pre_fall]

    # PRE_N edges are paired within one clock cycle, so an edge in the
    # wrong order gives a negative figure instead of reaching the next cycle
    set pre_wl {}
    foreach time $wl_rise {
        set cycle [cycle_of $edges $time]
        if {![dict exists $pre_rise_in $cycle]} {
            error "pre_wl_ps: no PRE_N rise in the cycle of the word-line rise at $time"
        }
        set candidates {}
        foreach rise [dict get $pre_rise_in $cycle] {
            if {$rise <= $time} {
                lappend candidates [expr {$time - $rise}]
            }
        }
        if {[llength $candidates] == 0} {
            set candidates [list [expr {$time - [lindex [dict get $pre_rise_in $cycle] 0]}]]
        }
        lappend pre_wl [tcl::mathfunc::min {*}$candidates]
    }

    set sae_pre [to_pre_fall $sae_rise $edges $pre_fall_in "sae_pre_ps" "SAE rise"]
    set wl_pre [to_pre_fall $wl_fall $edges $pre_fall_in "wl_pre_ps" "word-line fall"]

    # the last SAE pulse may have no later PRE_N rise when idle cycles end the run
    set sa_reset {}
    set saany [dict get $wave saany]
    foreach time $sae_fall {
        set next {}
        foreach rise $pre_rise {
            if {$rise > $time} {
                set next $rise
                break
            }
        }
        if {$next eq ""} {
            continue
        }
        if {[sample $times $saany $time] < $sa_reset_level} {
            set back $time
        } else {
            set back {}
            foreach crossing [crossings $times $saany $sa_reset_level fall] {
                if {$crossing >= $time} {
                    set back $crossing
                    break
                }
            }
            if {$back eq ""} {
                error "sa_reset_pre_ps: the sense amplifiers never reset after the SAE fall at $time"
            }
        }
        lappend sa_reset [expr {$next - $back}]
    }

    return [dict create \
        pre_wl_ps [expr {1e12 * [least $pre_wl pre_wl_ps]}] \
        sae_pre_ps [expr {1e12 * [least $sae_pre sae_pre_ps]}] \
        wl_pre_ps [expr {1e12 * [least $wl_pre wl_pre_ps]}] \
        sa_reset_pre_ps [expr {1e12 * [least $sa_reset sa_reset_pre_ps]}]]
}

# Each bit of the word read in the SAE rise's cycle is compared with the
# same bit of the previous read, and only bits that follow the opposite
# value count.
proc readcheck::sense_figure {wave edges expect vdd} {
    set half [expr {$vdd / 2.0}]
    set times [dict get $wave time]
    set values [dict create]
    foreach {cycle value} $expect {
        dict set values $cycle $value
    }
    set differentials {}
    set previous {}
    foreach time [crossings $times [dict get $wave sae] $half rise] {
        set cycle [cycle_of $edges $time]
        if {![dict exists $values $cycle] || [dict get $values $cycle] in {Z -}} {
            set previous {}
            continue
        }
        set word [scan [dict get $values $cycle] %x]
        for {set bit 0} {$bit < 4} {incr bit} {
            set value [expr {($word >> $bit) & 1}]
            set differential [expr {[sample $times [dict get $wave dl$bit] $time] - [sample $times [dict get $wave dlb$bit] $time]}]
            if {!$value} {
                set differential [expr {-$differential}]
            }
            if {$previous ne "" && (($previous >> $bit) & 1) != $value} {
                lappend differentials $differential
            }
        }
        set previous $word
    }
    return [expr {1e3 * [least $differentials sa_diff_mv]}]
}

proc readcheck::check {wave_path expect_path vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "VDD '$vdd' is not a positive number"
    }
    set wave [read_wave $wave_path]
    set expect [read_expect $expect_path]
    set edges [crossings [dict get $wave time] [dict get $wave clk] [expr {$vdd / 2.0}] rise]
    if {[llength $edges] == 0} {
        error "no rising clock edge in '$wave_path'"
    }

    lassign [q_figures $wave $edges $expect $vdd] errors margin
    set crossing_errors [crossing_errors $wave $edges $vdd]
    set figures [dict create bit_errors [expr {$errors + $crossing_errors}] q_margin_mv $margin \
        q_crossing_errors $crossing_errors]
    set figures [dict merge $figures [timing_figures $wave $edges $vdd]]
    dict set figures sa_diff_mv [sense_figure $wave $edges $expect $vdd]
    return $figures
}

proc readcheck::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh scripts/readcheck.tcl WAVE.txt EXPECT VDD"
    }
    set figures [check {*}$arguments]
    dict for {name value} $figures {
        if {$name in {bit_errors q_crossing_errors}} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.2f" $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {readcheck::main $argv} message]} {
        puts stderr "readcheck.tcl: $message"
        exit 1
    }
}
