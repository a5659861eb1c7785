package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root layout spacing.tcl]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set cases [file join $scratch spacing_test_[pid]]
file mkdir $cases

# two nmos devices in Magic's internal units of 5 nm
# The drain of the second device lies 1.5 um right of and 2.0 um above the
# drain of the first, so the two drains are exactly 2.5 um apart corner to
# corner, and either source lies 2.807 um from the other drain.
proc device {x y source drain} {
    set gate [expr {$x + 68}]
    set right [expr {$x + 94}]
    set end [expr {$x + 162}]
    set top [expr {$y + 200}]
    return [dict create \
        ndiff [list "$x $y $gate $top" "$right $y $end $top"] \
        nfet [list "$gate $y $right $top"] \
        poly [list "$gate $top $right [expr {$top + 36}]" "$gate [expr {$y - 36}] $right $y"] \
        ndiffc [list "[expr {$x + 18}] [expr {$y + 84}] [expr {$x + 50}] [expr {$y + 116}]" \
            "[expr {$right + 18}] [expr {$y + 84}] [expr {$right + 50}] [expr {$y + 116}]"] \
        metal1 [list "[expr {$x + 8}] [expr {$y + 74}] [expr {$x + 60}] [expr {$y + 126}]" \
            "[expr {$right + 8}] [expr {$y + 74}] [expr {$right + 60}] [expr {$y + 126}]"] \
        labels [list "[expr {$x + 34}] [expr {$y + 100}] $source" "[expr {$right + 34}] [expr {$y + 100}] $drain"]]
}

proc write_layout {cell devices} {
    global cases
    set channel [open [file join $cases $cell.mag] w]
    puts $channel "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0"
    foreach layer {nfet ndiff ndiffc poly metal1} {
        puts $channel "<< $layer >>"
        foreach device $devices {
            foreach rectangle [dict get $device $layer] {
                puts $channel "rect $rectangle"
            }
        }
    }
    puts $channel "<< labels >>"
    foreach device $devices {
        foreach label [dict get $device labels] {
            lassign $label x y name
            puts $channel "rlabel metal1 $x $y $x $y 0 $name"
        }
    }
    puts $channel "<< end >>"
    close $channel
    return [file join $cases $cell.mag]
}

proc write_pairs {name pairs} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    foreach pair $pairs {
        puts $channel $pair
    }
    close $channel
    return $path
}

# runs the check, and gives its exit status and the figures or the message
proc spacing {args} {
    global script rcfile
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script {*}$args < /dev/null 2>@1} output]
    set figures {}
    set message ""
    foreach line [split $output \n] {
        if {[regexp {^(\w+_um) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^spacing: (.*)$} $line -> text]} {
            set message $text
        }
    }
    return [list $status $figures $message]
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 0.005}]
}

set layout [write_layout twodevices [list [device 0 0 s1 a] [device 462 600 b s2]]]

# measured spacings

test spacing-1.1 {two drains 2.5 um apart across a corner} -body {
    lassign [spacing $layout twodevices [write_pairs drains.txt {{drains a b}}]] status figures
    list $status [near [dict get $figures pair_drains_um] 2.5] [near [dict get $figures min_pair_um] 2.5]
} -result {0 1 1}

test spacing-1.2 {the nearer pair sets the minimum when it comes first} -body {
    lassign [spacing $layout twodevices [write_pairs first.txt {{near a b} {far s1 b}}]] status figures
    list $status [near [dict get $figures pair_near_um] 2.5] [near [dict get $figures pair_far_um] 2.807] \
        [near [dict get $figures min_pair_um] 2.5]
} -result {0 1 1 1}

test spacing-1.3 {the nearer pair sets the minimum when it comes last, nodes swapped} -body {
    lassign [spacing $layout twodevices [write_pairs last.txt {{far b s1} {near b a}}]] status figures
    list $status [near [dict get $figures pair_far_um] 2.807] [near [dict get $figures pair_near_um] 2.5] \
        [near [dict get $figures min_pair_um] 2.5]
} -result {0 1 1 1}

test spacing-1.4 {a gate separates the drain of a device from its own source} -body {
    lassign [spacing $layout twodevices [write_pairs own.txt {{own s1 a}}]] status figures
    list $status [near [dict get $figures pair_own_um] 0.13]
} -result {0 1}

test spacing-1.5 {a label over the diffusion of another net keeps to its own metal} -body {
    # the first drain reaches over the source of the second device on first
    # metal, and its label sits right above that source
    set first [device 0 0 s1 a]
    dict lappend first metal1 "112 116 144 790" "112 760 600 790"
    dict set first labels [list "34 100 s1" "590 775 a"]
    set crossing [write_layout crossing [list $first [device 462 600 b s2]]]
    lassign [spacing $crossing crossing [write_pairs crossing.txt {{drains a b}}]] status figures
    list $status [near [dict get $figures pair_drains_um] 2.5]
} -result {0 1}

# inputs that must fail

test spacing-2.1 {a missing cell fails} -body {
    lassign [spacing [file join $cases nothere.mag] nothere] status figures message
    list $status [dict size $figures] $message
} -result {1 0 {can't read the layout */nothere.mag}} -match glob

test spacing-2.2 {a cell that the layout does not hold fails} -body {
    lassign [spacing $layout other] status figures message
    list $status [dict size $figures] $message
} -result {1 0 {the layout */twodevices.mag does not hold the cell other}} -match glob

test spacing-2.3 {a missing net fails} -body {
    lassign [spacing $layout twodevices [write_pairs missing.txt {{drains a b} {lost a c}}]] status figures message
    list $status [dict exists $figures min_pair_um] $message
} -result {1 0 {no net c in the layout}}

test spacing-2.4 {a garbled layout fails} -body {
    set channel [open [file join $cases garbled.gds] w]
    puts $channel "not a stream file"
    close $channel
    lassign [spacing [file join $cases garbled.gds] garbled] status figures message
    list $status [dict size $figures] $message
} -result {1 0 {no cell garbled in */garbled.gds}} -match glob

test spacing-2.5 {a pair with one node fails} -body {
    lassign [spacing $layout twodevices [write_pairs short.txt {{drains a}}]] status figures message
    list $status [dict size $figures] $message
} -result {1 0 {a pair needs a name and two nodes: drains a}}

test spacing-2.6 {an empty pair list fails} -body {
    lassign [spacing $layout twodevices [write_pairs empty.txt {}]] status figures message
    list $status [dict size $figures] $message
} -result {1 0 {the pair list */empty.txt holds no pair}} -match glob

test spacing-2.7 {a garbled pair list fails} -body {
    lassign [spacing $layout twodevices [write_pairs garbled.txt {"drains \{a b"}]] status figures message
    list $status [dict size $figures] [string match {a pair needs a name and two nodes: drains*} $message]
} -result {1 0 1}

file delete -force $cases
cleanupTests
