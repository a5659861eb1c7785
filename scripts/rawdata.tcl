# tclsh scripts/rawdata.tcl RUN.raw OUT.dat VECTOR ...
source [file join [file dirname [info script]] textfile.tcl]

namespace eval rawdata {
    variable numeral {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# first plot of an ngspice ascii raw file: its vector names and one list of values a point
proc rawdata::read_raw {path} {
    variable numeral
    set lines [split [read_text $path "raw file"] \n]

    # header
    set count ""
    set points ""
    set names {}
    set body ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^Flags:(.*)$} $line -> flags] && [string match *complex* $flags]} {
            error "$path: complex values, so it is no transient raw file"
        }
        if {[regexp {^Binary:} $line]} {
            error "$path: binary raw file, written without 'set filetype=ascii'"
        }
        regexp {^No\. Variables:\s*(\S+)} $line -> count
        regexp {^No\. Points:\s*(\S+)} $line -> points
        if {$line eq "Variables:"} {
            if {![string is integer -strict $count] || $count < 1} {
                error "$path line $number: no vector count before the vector list"
            }
            for {set index 0} {$index < $count} {incr index} {
                set entry [lindex $lines [expr {$number + $index}]]
                if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $entry -> place name] || $place != $index} {
                    error "$path line [expr {$number + $index + 1}]: garbled vector entry '$entry'"
                }
                lappend names $name
            }
        }
        if {$line eq "Values:"} {
            set body $number
            break
        }
    }
    if {$body eq ""} {
        error "$path: no 'Values:' line, so it is no ascii raw file"
    }
    if {![llength $names]} {
        error "$path: no vector list before the values"
    }
    if {![string is integer -strict $points] || $points < 1} {
        error "$path: no point count in the header"
    }

    # values, up to the header of a second plot
    set tokens {}
    foreach line [lrange $lines $body end] {
        if {[regexp {^[A-Za-z]} $line]} {
            break
        }
        lappend tokens {*}[regexp -all -inline {\S+} $line]
    }
    set width [expr {$count + 1}]
    if {[llength $tokens] != $points * $width} {
        error "$path: [llength $tokens] values where $points points of $count vectors need [expr {$points * $width}]"
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set group [lrange $tokens [expr {$point * $width}] [expr {$point * $width + $count}]]
        if {[lindex $group 0] ne $point} {
            error "$path: point $point is numbered '[lindex $group 0]'"
        }
        set row [lrange $group 1 end]
        foreach value $row {
            if {![regexp $numeral $value]} {
                error "$path: point $point holds '$value', which is no number"
            }
        }
        lappend rows $row
    }
    return [dict create names $names rows $rows]
}

# the scale and the named vectors, in the order asked, one list a point
proc rawdata::columns {raw vectors} {
    set names [string tolower [dict get $raw names]]
    set places [list 0]
    foreach vector $vectors {
        set place [lsearch -exact $names [string tolower $vector]]
        if {$place < 0} {
            error "no vector '$vector' in the raw file, which holds [join [dict get $raw names] {, }]"
        }
        lappend places $place
    }
    set table {}
    foreach row [dict get $raw rows] {
        set picked {}
        foreach place $places {
            lappend picked [lindex $row $place]
        }
        lappend table $picked
    }
    return $table
}

proc rawdata::write_table {path header table} {
    set channel [open $path w]
    puts $channel "# [join $header { }]"
    foreach row $table {
        puts $channel [join $row { }]
    }
    close $channel
}

proc rawdata::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh scripts/rawdata.tcl RUN.raw OUT.dat VECTOR ..."
    }
    set raw [read_raw [lindex $arguments 0]]
    set vectors [lrange $arguments 2 end]
    set table [columns $raw $vectors]
    write_table [lindex $arguments 1] [list [lindex [dict get $raw names] 0] {*}$vectors] $table
}

if {[info script] eq $::argv0} {
    if {[catch {rawdata::main $argv} message]} {
        puts stderr "rawdata: $message"
        exit 1
    }
}
