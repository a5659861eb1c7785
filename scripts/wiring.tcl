# tclsh scripts/wiring.tcl NETLIST: wiring capacitance of every net of an extracted netlist, largest first
source [file join [file dirname [info script]] textfile.tcl]

namespace eval wiring {}

# a SPICE value with its scale suffix, in farads
proc wiring::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $text -> number suffix]} {
        error "'$text' is no capacitance"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# Each capacitor counts once in the total and once for each of its two nets.
proc wiring::per_net {path} {
    set nets {}
    set total 0.0
    set number 0
    foreach line [split [read_text $path "netlist"] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} continue
        if {[llength $words] < 4 || [catch {value [lindex $words 3]} farads]} {
            error "line $number of '$path' is no capacitor: $line"
        }
        foreach net [string tolower [lrange $words 1 2]] {
            if {![dict exists $nets $net]} {
                dict set nets $net 0.0
            }
            dict set nets $net [expr {[dict get $nets $net] + $farads}]
        }
        set total [expr {$total + $farads}]
    }
    if {![dict size $nets]} {
        error "'$path' holds no capacitor"
    }
    set sorted [lsort -stride 2 -index 1 -real -decreasing $nets]
    return [list $sorted $total]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/wiring.tcl NETLIST"
        exit 2
    }
    if {[catch {wiring::per_net [lindex $argv 0]} result]} {
        puts stderr "wiring: $result"
        exit 1
    }
    lassign $result nets total
    foreach {net farads} $nets {
        puts [format "%-16s %8.2f fF" $net [expr {$farads * 1e15}]]
    }
    puts [format "%-16s %8.2f fF" total [expr {$total * 1e15}]]
}
