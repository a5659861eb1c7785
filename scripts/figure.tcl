# tclsh scripts/figure.tcl LOG NAME: the value that a run printed as NAME = number
source [file join [file dirname [info script]] model.tcl]

proc figure_of {path name} {
    set figures [model::figures [read_text $path "run log"]]
    model::require $figures [list $name] "'$path'"
    return [dict get $figures $name]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/figure.tcl LOG NAME"
        exit 2
    }
    if {[catch {figure_of {*}$argv} value]} {
        puts stderr "figure: $value"
        exit 1
    }
    puts $value
}
