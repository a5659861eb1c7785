# tclsh scripts/stimulus.tcl PATTERN.pat OUT.sp OUT.expect
source [file join [file dirname [info script]] textfile.tcl]

namespace eval stimulus {
    variable period 4.0
    variable first_edge 4.0
    variable high_time 1.6
    variable setup 2.0
    variable edge 0.1
    variable signals {clk rst_n cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3}
}

# pattern reading

proc stimulus::parse_line {text number} {
    set words [regexp -all -inline {\S+} $text]
    set keyword [lindex $words 0]
    set arguments [lrange $words 1 end]
    set expected [dict create reset 0 idle 0 stop 0 read 1 write 2 clock 2]
    if {![dict exists $expected $keyword]} {
        error "line $number: unknown keyword '$keyword'"
    }
    if {[llength $arguments] != [dict get $expected $keyword]} {
        error "line $number: '$keyword' takes [dict get $expected $keyword] argument(s), got '[join $arguments]'"
    }
    set cycle [list $keyword]
    if {$keyword eq "clock"} {
        lassign $arguments period high
        if {![string is double -strict $period] || ![string is double -strict $high]
                || $high < 1.0 || $period - $high < 2.4} {
            error "line $number: clock '$period $high' needs a period and a high time in ns, high at least 1 ns and low at least 2.4 ns"
        }
        return [list clock $period $high]
    }
    if {$keyword in {read write}} {
        set address [lindex $arguments 0]
        if {![regexp {^[0-9]+$} $address] || [scan $address %d] > 63} {
            error "line $number: address '$address' is not 0 to 63"
        }
        lappend cycle [scan $address %d]
    }
    if {$keyword eq "write"} {
        set data [lindex $arguments 1]
        if {![regexp {^[0-9a-fA-F]$} $data]} {
            error "line $number: data '$data' is not one hex digit"
        }
        lappend cycle [scan $data %x]
    }
    return $cycle
}

proc stimulus::read_pattern {path} {
    set text [read_text $path "pattern file"]

    set cycles {}
    set number 0
    set stopped 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set cycle [parse_line $line $number]
        if {[lindex $cycle 0] eq "clock"} {
            if {[llength $cycles]} {
                error "line $number: clock must come before the first cycle"
            }
            variable period [lindex $cycle 1]
            variable high_time [lindex $cycle 2]
            continue
        }
        if {$stopped && [lindex $cycle 0] ne "stop"} {
            error "line $number: '[lindex $cycle 0]' after stop, the clock stops only at the end"
        }
        if {[lindex $cycle 0] eq "stop"} {
            set stopped 1
        }
        lappend cycles $cycle
    }
    if {[llength $cycles] == 0} {
        error "pattern file '$path' holds no cycle"
    }
    return $cycles
}

# pin levels of each cycle

proc stimulus::levels {cycles} {
    set state [dict create rst_n 1 cen 1 wen 1 a0 0 a1 0 a2 0 a3 0 a4 0 a5 0 d0 0 d1 0 d2 0 d3 0]
    set result {}
    foreach cycle $cycles {
        lassign $cycle keyword address data
        dict set state rst_n 1
        dict set state cen 1
        dict set state wen 1
        switch -- $keyword {
            reset {
                dict set state rst_n 0
            }
            read {
                dict set state cen 0
            }
            write {
                dict set state cen 0
                dict set state wen 0
                for {set bit 0} {$bit < 4} {incr bit} {
                    dict set state d$bit [expr {($data >> $bit) & 1}]
                }
            }
        }
        if {$keyword in {read write}} {
            for {set bit 0} {$bit < 6} {incr bit} {
                dict set state a$bit [expr {($address >> $bit) & 1}]
            }
        }
        lappend result $state
    }
    return $result
}

# source waveforms

proc stimulus::ns {time} {
    set text [format %.3f $time]
    set text [string trimright [string trimright $text 0] .]
    return ${text}n
}

# every pin is driven through a kit inverter, so the source carries the
# inverted level. Each edge is centred on its nominal time.
proc stimulus::source_level {value} {
    return [expr {$value ? "0" : "{vdd}"}]
}

proc stimulus::edge_times {cycles} {
    set count 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "stop"} {
            return $count
        }
        incr count
    }
    # one more edge after the last cycle, so its read is sampled
    return [expr {$count + 1}]
}

proc stimulus::clock_points {cycles} {
    variable first_edge
    variable period
    variable high_time
    variable edge
    set points [list 0 [source_level 0]]
    for {set k 0} {$k < [edge_times $cycles]} {incr k} {
        set rise [expr {$first_edge + $period * $k}]
        set fall [expr {$rise + $high_time}]
        lappend points [expr {$rise - $edge / 2}] [source_level 0] [expr {$rise + $edge / 2}] [source_level 1]
        lappend points [expr {$fall - $edge / 2}] [source_level 1] [expr {$fall + $edge / 2}] [source_level 0]
    }
    return $points
}

proc stimulus::input_points {levels signal} {
    variable first_edge
    variable period
    variable setup
    variable edge
    set old [dict get [lindex $levels 0] $signal]
    set points [list 0 [source_level $old]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set new [dict get [lindex $levels $k] $signal]
        if {$new != $old} {
            set change [expr {$first_edge + $period * $k - $setup}]
            lappend points [expr {$change - $edge / 2}] [source_level $old] [expr {$change + $edge / 2}] [source_level $new]
            set old $new
        }
    }
    return $points
}

proc stimulus::pwl_line {signal points stop} {
    lappend points $stop [lindex $points end]
    set pairs {}
    foreach {time level} $points {
        lappend pairs "[ns $time] $level"
    }
    set lines [list "v${signal}_src ${signal}_src 0 pwl("]
    for {set i 0} {$i < [llength $pairs]} {incr i 4} {
        lappend lines "+ [join [lrange $pairs $i [expr {$i + 3}]]]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc stimulus::include_text {cycles pattern_name} {
    variable signals
    variable first_edge
    variable period
    # the edge after the last cycle must find the macro deselected
    set levels [levels [concat $cycles [list idle]]]
    set lines [list "* generated by scripts/stimulus.tcl from $pattern_name"]
    set stop [expr {$first_edge + $period * ([llength $cycles] + 1)}]
    lappend lines ".param tstop=[ns $stop]"
    foreach signal $signals {
        if {$signal eq "clk"} {
            lappend lines [pwl_line clk [clock_points $cycles] $stop]
        } else {
            lappend lines [pwl_line $signal [input_points $levels $signal] $stop]
        }
    }
    return [join $lines \n]
}

# expected q at the rising edge after each cycle

proc stimulus::expectations {cycles pattern_name} {
    set memory [dict create]
    set shown -
    set lines [list "# generated by scripts/stimulus.tcl from $pattern_name"]
    set edges [edge_times $cycles]
    for {set k 0} {$k + 1 < $edges} {incr k} {
        lassign [lindex $cycles $k] keyword address data
        switch -- $keyword {
            reset {
                set shown z
            }
            write {
                dict set memory $address [format %X $data]
            }
            read {
                if {[dict exists $memory $address]} {
                    set shown [dict get $memory $address]
                } else {
                    set shown -
                }
            }
        }
        lappend lines "$k $shown"
    }
    return [join $lines \n]
}

proc stimulus::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc stimulus::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh scripts/stimulus.tcl PATTERN.pat OUT.sp OUT.expect"
    }
    lassign $arguments pattern include expect
    set cycles [read_pattern $pattern]
    write_file $include [include_text $cycles [file tail $pattern]]
    write_file $expect [expectations $cycles [file tail $pattern]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stimulus::main $argv} message]} {
        puts stderr "stimulus.tcl: $message"
        exit 1
    }
}
