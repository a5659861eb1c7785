# redundant node pairs: name, first node, second node
set pairs {
    at_bt at bt
    af_bf af bf
    n0_n2 n0 n2
    n1_n3 n1 n3
    c1a_c1b c1a c1b
    c1_pe xc1a_pe xc1b_pe
    c1_pa xc1a_pa xc1b_pa
    c1_ne xc1a_ne xc1b_ne
    c1_na xc1a_na xc1b_na
    atb_btb xdice_atb xdice_btb
    atb_n2 xdice_atb n2
    btb_n0 xdice_btb n0
    x_x xsaa_x xsab_x
    xb_xb xsaa_xb xsab_xb
    x_xb xsaa_x xsab_xb
    xb_x xsaa_xb xsab_x
}
set diffusions {ndiff pdiff ndiffc pdiffc}

# layers that a trace may start from, for each label layer
set start {
    metal1 {metal1 pc ndc pdc nsc psc via1}
    metal2 {metal2 via1 via2}
    metal3 {metal3 via2 via3}
    metal4 {metal4 via3 via4}
    metal5 {metal5 via4 via5}
}

set work [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "/tmp"}] spacing_[pid]]

proc fail {message} {
    global work
    file delete -force $work
    puts "spacing: $message"
    exit 1
}

# diffusion of each net
proc diffusion {net} {
    global work diffusions lambda start
    # findlabel leaves the box where it was when the label is missing
    select top cell
    lassign [box values] x1 y1
    set away [list [expr {$x1 - 10.0}]um [expr {$y1 - 10.0}]um]
    box {*}$away {*}$away
    set before [box values]
    if {[catch {findlabel $net}] || [box values] eq $before} {
        fail "no net $net in the layout"
    }
    # the net is traced from the label's own layer, which a well or a
    # diffusion under the label would otherwise take over
    select clear
    select area labels
    set layers [setlabel layer]
    set texts [setlabel text]
    set layer [lindex $layers [lsearch -exact $texts $net]]
    if {$layer eq ""} {
        fail "no net $net in the layout"
    }
    if {![dict exists $start $layer]} {
        fail "the label of $net is on $layer, which is no metal"
    }
    select clear
    select net [join [dict get $start $layer] ,]
    set saved [file join $work net_$net]
    select save $saved
    set channel [open $saved.mag]
    set layer ""
    set scale $lambda
    set rectangles {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {$lambda * $numerator / double($denominator)}]
        }
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer in $diffusions && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            lappend rectangles [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $channel
    if {![llength $rectangles]} {
        fail "the net $net reaches no diffusion"
    }
    return $rectangles
}

proc distance {first second} {
    set least {}
    foreach a $first {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $second {
            lassign $b bx1 by1 bx2 by2
            set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
            set d [expr {hypot($dx, $dy)}]
            if {$least eq {} || $d < $least} {
                set least $d
            }
        }
    }
    return $least
}

# Any error that escapes is a failed check, because Magic would otherwise
# end a script that stops on an error with a clean exit status.
if {[catch {
    set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        fail "usage: spacing.tcl LAYOUT CELL \[PAIRS\]"
    }
    lassign $arguments layout cell pairfile
    if {$pairfile ne ""} {
        if {[catch {open $pairfile} channel]} {
            fail "can't read the pair list $pairfile"
        }
        set pairs {}
        foreach line [split [read $channel] \n] {
            if {[string trim $line] eq ""} continue
            if {[catch {llength $line} count] || $count != 3} {
                close $channel
                fail "a pair needs a name and two nodes: $line"
            }
            lappend pairs {*}$line
        }
        close $channel
    }
    if {![llength $pairs]} {
        fail "the pair list $pairfile holds no pair"
    }

    # extracted netlist
    # Under signoff every node must also be a source or drain in the extracted
    # netlist of the cell, so that the figures belong to the circuit simulated.
    if {[info exists env(SIGNOFF_NETLIST)]} {
        if {[catch {open $env(SIGNOFF_NETLIST)} channel]} {
            fail "can't read the netlist $env(SIGNOFF_NETLIST)"
        }
        set inside 0
        set terminals {}
        foreach line [split [read $channel] \n] {
            set words [split [string tolower [string trim $line]]]
            if {[lindex $words 0] eq ".subckt"} {
                set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            } elseif {[lindex $words 0] eq ".ends"} {
                set inside 0
            } elseif {$inside && [string match {[xm]*} [lindex $words 0]] && [llength $words] > 4} {
                lappend terminals [lindex $words 1] [lindex $words 3]
            }
        }
        close $channel
        foreach {name first second} $pairs {
            foreach node [list $first $second] {
                if {[string tolower $node] ni $terminals} {
                    fail "the node $node is no source or drain of $cell in $env(SIGNOFF_NETLIST)"
                }
            }
        }
    }

    # layout
    if {![file readable $layout]} {
        fail "can't read the layout $layout"
    }
    file mkdir $work
    if {[file extension $layout] eq ".gds"} {
        if {[catch {gds read $layout} message]} {
            fail "can't read the GDS $layout: $message"
        }
        if {$cell ni [cellname list allcells]} {
            fail "no cell $cell in $layout"
        }
    } else {
        if {[file tail $layout] ne "$cell.mag"} {
            fail "the layout $layout does not hold the cell $cell"
        }
        path search [concat [file dirname [file normalize $layout]] [path search]]
        if {[catch {load $cell} message]} {
            fail "can't read the layout $layout: $message"
        }
    }
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 == $x2 || $y1 == $y2} {
        fail "the cell $cell in $layout is empty"
    }

    # Measures go through the flattened copy, so that a net selection holds every
    # piece of diffusion below the device cells in one coordinate system.
    flatten spacing_flat
    load spacing_flat
    units lambda
    box 0 0 100 100
    units microns
    set lambda [expr {[lindex [box values] 2] / 100.0}]

    # pairs
    set figures {}
    set minimum {}
    foreach {name first second} $pairs {
        set d [distance [diffusion $first] [diffusion $second]]
        lappend figures pair_${name}_um $d
        if {$minimum eq {} || $d < $minimum} {
            set minimum $d
        }
    }
    lappend figures min_pair_um $minimum
} message]} {
    fail "stopped: $message"
}
file delete -force $work
foreach {name value} $figures {
    puts [format "%s = %.3f" $name $value]
}
quit -noprompt
