# helpers of the generators in scripts/

proc bus {name first last} {
    set nets {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend nets $name$i
    }
    return [join $nets]
}

# writes the lines to the one file named on the command line
proc write_lines {script lines {usage OUT}} {
    global argc argv
    if {$argc != 1} {
        puts stderr "usage: tclsh scripts/$script $usage"
        exit 2
    }
    set out [open [lindex $argv 0] w]
    puts $out [join $lines \n]
    close $out
}
