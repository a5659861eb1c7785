# tclsh scripts/snm.tcl HALF0.txt HALF1.txt
source [file join [file dirname [info script]] textfile.tcl]

namespace eval snm {
    variable least_points 20
    variable least_lobe 1e-6
}

# a transfer curve of one half-cell, as wrdata writes it: input and output a line
proc snm::read_curve {path} {
    variable least_points
    set text [read_text $path "transfer curve"]

    set points {}
    foreach {number line} [numeric_rows $path $text 2] {
        lappend points [lindex $line 0] [lindex $line 1]
    }
    if {[llength $points] < 2 * $least_points} {
        error "transfer curve '$path' holds [expr {[llength $points] / 2}] points, fewer than $least_points"
    }
    return $points
}

# Each curve is placed in the plane of q (x) and qb (y) and parametrised by
# t = y - x, which every line of slope 1 holds constant. Half 0 drives q from
# qb and half 1 drives qb from q, so t must rise along half 0 and fall along half 1.
proc snm::place {points half} {
    set placed {}
    foreach {input output} $points {
        if {$half == 0} {
            lappend placed [expr {$input - $output}] $output
        } else {
            lappend placed [expr {$output - $input}] $input
        }
    }
    if {$half == 0} {
        set curve $placed
    } else {
        set curve {}
        for {set i [expr {[llength $placed] - 2}]} {$i >= 0} {incr i -2} {
            lappend curve [lindex $placed $i] [lindex $placed $i+1]
        }
    }
    set last -Inf
    foreach {t x} $curve {
        if {$t <= $last} {
            error "the curve of half $half does not fall steadily as its input rises"
        }
        set last $t
    }
    return $curve
}

proc snm::x_at {curve t} {
    set t0 [lindex $curve 0]
    set x0 [lindex $curve 1]
    foreach {t1 x1} [lrange $curve 2 end] {
        if {$t <= $t1} {
            return [expr {$x0 + ($x1 - $x0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set x0 $x1
    }
    return $x0
}

# The largest square in a lobe has two opposite corners on the two curves,
# on one line of slope 1, and its side is their distance in x. Between the
# curves' points that distance is linear in t, so its extremes lie on them.
proc snm::lobes {points0 points1} {
    variable least_lobe
    set curve0 [place $points0 0]
    set curve1 [place $points1 1]
    set low [expr {max([lindex $curve0 0], [lindex $curve1 0])}]
    set high [expr {min([lindex $curve0 end-1], [lindex $curve1 end-1])}]
    if {$low >= $high} {
        error "the two curves share no line of slope 1"
    }
    set ts [list $low $high]
    foreach {t x} [concat $curve0 $curve1] {
        if {$t > $low && $t < $high} {
            lappend ts $t
        }
    }

    # upper lobe: q low and qb high, where half 1 lies right of half 0.
    # A lobe under a microvolt is rounding, not a lobe.
    set upper $least_lobe
    set upper_t {}
    set lower $least_lobe
    set lower_t {}
    foreach t [lsort -real -unique $ts] {
        set side [expr {[x_at $curve1 $t] - [x_at $curve0 $t]}]
        if {$side > $upper} {
            set upper $side
            set upper_t $t
        }
        if {-$side > $lower} {
            set lower [expr {-$side}]
            set lower_t $t
        }
    }
    # The lower lobe lies at the lower t. One found above the upper lobe is the
    # sliver past the only stable point of a cell that holds one state.
    if {$upper_t eq "" || $lower_t eq "" || $lower_t >= $upper_t} {
        error "the curves do not form two lobes"
    }
    return [dict create upper $upper lower $lower]
}

proc snm::margin {path0 path1} {
    set lobes [lobes [read_curve $path0] [read_curve $path1]]
    return [expr {1e3 * min([dict get $lobes upper], [dict get $lobes lower])}]
}

proc snm::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/snm.tcl HALF0.txt HALF1.txt"
    }
    puts [format "read_snm_mv = %.2f" [margin {*}$arguments]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {snm::main $argv} message]} {
        puts stderr "snm.tcl: $message"
        exit 1
    }
}
