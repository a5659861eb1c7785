# whole text of an input file, or an error that names it
proc read_text {path what} {
    if {![file readable $path]} {
        error "$what '$path' cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of numbers of a text file, each with its line number, every row
# checked for its column count and its numbers. With header set, a first
# line of vector names, which wrdata writes when wr_vecnames is set, is
# passed over.
proc numeric_rows {path text columns {header 0}} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$path line $number: garbled line"
        }
        if {$header && $number == 1 && ![string is double -strict [lindex $line 0]]} {
            continue
        }
        if {$count != $columns} {
            error "$path line $number: $count columns, expected $columns"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $number $line
    }
    return $rows
}
