# device sizes: total width and length in um, and fingers
array set size {
    sa.xiso0   {1.0  0.13 1}
    sa.xiso1   {1.0  0.13 1}
    sa.xn0     {3.9  0.13 2}
    sa.xn1     {3.9  0.13 2}
    sa.xp0     {3.85 0.13 2}
    sa.xp1     {3.85 0.13 2}
    sa.xtail   {1.5  0.13 1}
    sa.xsaep   {0.8  0.13 1}
    sa.xsaen   {0.6  0.13 1}
    sa.xhead   {5.0  0.13 2}
    sa.xop0    {2.5  0.13 1}
    sa.xon0    {1.5  0.13 1}
    sa.xon0s   {0.5  0.13 1}
    sa.xop1    {2.5  0.13 1}
    sa.xon1    {1.5  0.13 1}
    sa.xon1s   {0.5  0.13 1}
    sa.xjos    {0.15 0.13 1}
    dice.xp    {0.3  0.13 1}
    dice.xn    {0.15 0.13 1}
    dice.xtn   {2.0  0.13 1}
    dice.xtp   {1.0  0.13 1}
    dice.xwp   {6.0  0.13 2}
    dice.xwn   {3.0  0.13 1}
    oe.n       {2.0  0.13 1}
    oe.p       {1.0  0.13 1}
    keep.n0    {0.15 0.13 1}
    keep.p0    {0.15 0.13 1}
    keep.n1    {0.15 0.5  1}
    keep.p1    {0.15 0.5  1}
    c1.xpe     {12.0 0.13 4}
    c1.xpa     {3.4  0.13 2}
    c1.xpb     {3.4  0.13 2}
    c1.xne     {8.0  0.13 4}
    c1.xna     {2.2  0.13 1}
    c1.xnb     {2.2  0.13 1}
    c2.xpe     {15.0 0.13 5}
    c2.xpa     {5.0  0.13 2}
    c2.xpb     {5.0  0.13 2}
    c2.xne     {10.0 0.13 4}
    c2.xna     {3.4  0.13 2}
    c2.xnb     {3.4  0.13 2}
    kq.xpe     {1.0  0.13 1}
    kq.xpa     {1.0  0.13 1}
    kq.xpb     {1.0  0.13 1}
    kq.xne     {0.5  0.13 1}
    kq.xna     {0.5  0.13 1}
    kq.xnb     {0.5  0.13 1}
    clamp      {0.15 0.13 1}
}

# placement and routing pitches in um
set device_gap 0.4
set section_gap 0.6
set track_pitch 0.7
set riser_pitch 0.5
set channel_margin 0.4

# block netlists: device, kind, size, drain, gate, source
proc sense_amplifier {prefix out outb} {
    set x ${prefix}_x
    set xb ${prefix}_xb
    set tail ${prefix}_tail
    set saeb ${prefix}_saeb
    set os ${prefix}_os
    return [list \
        ${prefix}_xiso0 p sa.xiso0 dl sae $x \
        ${prefix}_xp0 p sa.xp0 vdd $xb $x \
        ${prefix}_xp1 p sa.xp1 vdd $x $xb \
        ${prefix}_xiso1 p sa.xiso1 dlb sae $xb \
        ${prefix}_xsaep p sa.xsaep $saeb sae vdd \
        ${prefix}_xhead p sa.xhead $os $saeb vdd \
        ${prefix}_xop1 p sa.xop1 $outb $x $os \
        ${prefix}_xop0 p sa.xop0 $out $xb $os \
        ${prefix}_xn0 n sa.xn0 $tail $xb $x \
        ${prefix}_xtail n sa.xtail $tail sae vss \
        ${prefix}_xn1 n sa.xn1 $tail $x $xb \
        ${prefix}_xsaen n sa.xsaen $saeb sae vss \
        ${prefix}_xjos n sa.xjos $os vss vss \
        ${prefix}_xon1s n sa.xon1s $outb $saeb vss \
        ${prefix}_xon1 n sa.xon1 $outb $x vss \
        ${prefix}_xon0 n sa.xon0 $out $xb vss \
        ${prefix}_xon0s n sa.xon0s $out $saeb vss]
}

proc dice_half {side true false node next previous other} {
    set bar ${side}tb
    return [list \
        xdice_x${side}tp p dice.xtp $bar $true vdd \
        xdice_xwp${side} p dice.xwp $node $bar vdd \
        xdice_xp_$node p dice.xp $node $previous vdd \
        xdice_xp_$next p dice.xp $next $node vdd \
        xdice_x${side}tn n dice.xtn $bar $true vss \
        xdice_xwn${side} n dice.xwn $node $false vss \
        xdice_xn_$node n dice.xn $node $next vss \
        xdice_xn_$next n dice.xn $next $other vss]
}

# Each clamp stands across the channel from the stack node that it holds.
proc c_element {prefix stage a b oeb y} {
    foreach node {pe pa ne na} {
        set $node ${prefix}_$node
    }
    return [list \
        ${prefix}_xpe p $stage.xpe $pe $oeb vdd \
        ${prefix}_xjne p clamp $ne vdd vdd \
        ${prefix}_xpa p $stage.xpa $pa $a $pe \
        ${prefix}_xjna p clamp $na vdd vdd \
        ${prefix}_xpb p $stage.xpb $y $b $pa \
        ${prefix}_xne n $stage.xne $ne oe vss \
        ${prefix}_xjpe n clamp $pe vss vss \
        ${prefix}_xna n $stage.xna $na $a $ne \
        ${prefix}_xjpa n clamp $pa vss vss \
        ${prefix}_xnb n $stage.xnb $y $b $na]
}

proc oe_inverter {name out} {
    return [list ${name}p p oe.p $out oe vdd ${name}n n oe.n $out oe vss]
}

proc keeper {prefix node} {
    return [list \
        ${prefix}1p p keep.p1 $node ${node}k vdd \
        ${prefix}0p p keep.p0 ${node}k $node vdd \
        ${prefix}1n n keep.n1 $node ${node}k vss \
        ${prefix}0n n keep.n0 ${node}k $node vss]
}

# right-hand blocks face the Q driver
proc mirror {devices} {
    set mirrored {}
    for {set index [expr {[llength $devices] - 6}]} {$index >= 0} {incr index -6} {
        lappend mirrored {*}[lrange $devices $index [expr {$index + 5}]]
    }
    return $mirrored
}

# sections from left to right
set sections [list \
    saa [sense_amplifier xsaa at af] \
    dicea [dice_half a at af n0 n1 n3 n2] \
    c1a [concat [oe_inverter xoea oeba] [c_element xc1a c1 n0 n2 oeba c1a] [keeper xka c1a]] \
    c2 [concat [oe_inverter xoeq oebq] [c_element xc2 c2 c1a c1b oebq q] [c_element xkq kq n1 n3 oebq q]] \
    c1b [mirror [concat [oe_inverter xoeb oebb] [c_element xc1b c1 n2 n0 oebb c1b] [keeper xkb c1b]]] \
    diceb [mirror [dice_half b bt bf n2 n3 n1 n0]] \
    sab [mirror [sense_amplifier xsab bt bf]]]

set ports {dl dlb sae oe q vdd vss}
set named {at af bt bf n0 n1 n2 n3 c1a c1b c1ak c1bk oeba oebb oebq atb btb
    xc1a_pe xc1a_pa xc1a_ne xc1a_na xc1b_pe xc1b_pa xc1b_ne xc1b_na
    xc2_pe xc2_pa xc2_ne xc2_na xkq_pe xkq_pa xkq_ne xkq_na}

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag *.gds] {
    file delete $old
}

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc draw {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

cellname create readpath
load readpath
units microns

# generated device geometry, in the device's own coordinates
proc device_geometry {cell ng} {
    global geometry
    if {[info exists geometry($cell)]} {
        return $geometry($cell)
    }
    load $cell
    select top cell
    set bbox [box values]
    set labels {}
    foreach label [expr {$ng == 1 ? {D S G} : {D0 S1 G}}] {
        select top cell
        findlabel $label
        lappend labels {*}[lrange [box values] 0 1]
    }
    load readpath
    set geometry($cell) [list $bbox $labels]
    return $geometry($cell)
}

proc shift {name dx dy} {
    select cell $name
    if {$dx != 0} {
        move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]]
    }
    if {$dy != 0} {
        move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]]
    }
}

# A device is placed with its diffusion starting at x and meeting its row
# edge at y = 0: the PMOS above it, the NMOS below it. The generator centres
# a narrow device on its contact heads and not on its gate, so the contact
# label sets the row edge. Gates face the shared gate channel between the
# rows, and an NMOS moves right until its gate column clears every PMOS gate
# column, or meets one of its own net exactly.
proc place_device {name kind key drain gate source x} {
    global size pins columns ptop ties
    lassign $size($key) w l ng
    set finger [expr {double($w) / $ng}]
    # Source and drain stripes get no second metal of their own, to keep
    # the coupling between fingers low, and take one via where the stub
    # leaves them.
    set options [list w $finger l $l nf $ng guard 0 conn_gates [expr {$ng > 1}] viasrc 0 viadrn 0]
    if {$kind eq "p"} {
        set generator sg13g2::sg13_lv_pmos
        lappend options topc 0 botc 1
    } else {
        set generator sg13g2::sg13_lv_nmos
        lappend options topc 1 botc 0
    }
    if {$finger < 1.0} {
        # gate contact clear of the contact heads of a narrow device
        lappend options gate_to_polycont 0.36
    }
    box [um $x] 0um [um $x] 0um
    magic::gencell $generator $name {*}$options
    lassign [device_geometry [instance list celldef $name] $ng] child labels
    lassign $labels xd yd xs ys xg yg
    select cell $name
    lassign [box values] x1 y1
    set ox [expr {$x1 - [lindex $child 0]}]
    set oy [expr {$y1 - [lindex $child 1]}]
    set pitch [expr {$xs - $xd}]
    set half [expr {max($finger / 2.0, 0.15)}]
    set dx [grid [expr {$x - ($ox + $xd - 0.15)}]]
    set dy [grid [expr {$kind eq "p" ? $half - $oy - $yd : -$half - $oy - $yd}]]
    if {$ng == 1} {
        set candidates [list $xg]
    } else {
        set candidates {}
        for {set k 0} {$k < $ng} {incr k} {
            lappend candidates [expr {$xd + ($k + 0.5) * $pitch}]
        }
    }
    while 1 {
        set clear {}
        foreach candidate $candidates {
            set gx [grid [expr {$ox + $dx + $candidate}]]
            set blocked 0
            if {$kind eq "n"} {
                foreach {cx cnet} $columns {
                    set gap [expr {abs($cx - $gx)}]
                    if {$gap < 0.45 && ($cnet ne $gate || $gap > 0.01)} {
                        set blocked 1
                    }
                }
            }
            if {!$blocked} {
                set clear $gx
                break
            }
        }
        if {$clear ne {}} break
        set dx [grid [expr {$dx + 0.1}]]
    }
    shift $name $dx $dy
    set ox [expr {$ox + $dx}]
    set oy [expr {$oy + $dy}]
    set sd [expr {$kind eq "p" ? "psd" : "nsd"}]
    set reach [expr {max(0.0, $half - 0.22) * ($kind eq "p" ? 1 : -1)}]
    for {set k 0} {$k <= $ng} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        lappend pins [list $net $sd [grid [expr {$ox + $xd + $k * $pitch}]] [grid [expr {$oy + $yd + $reach}]] [expr {$finger < 0.6}]]
    }
    if {$kind eq "p"} {
        set ptop [expr {max($ptop, 2 * $half)}]
    }
    if {$gate eq $source && $ng == 1} {
        # a clamp ties its gate to its own source on second metal
        lappend ties $kind [grid [expr {$oy + $yg}]] $clear [grid [expr {$ox + $xd + $pitch}]] [grid [expr {$oy + $yd + $reach}]]
        return [expr {$ox + $xd + $ng * $pitch + 0.15}]
    }
    lappend pins [list $gate gate $clear [grid [expr {$oy + $yg}]]]
    if {$kind eq "p"} {
        lappend columns $clear $gate
    }
    return [expr {$ox + $xd + $ng * $pitch + 0.15}]
}

# substrate and well taps, one contact column each
proc draw_tap {kind x y} {
    set xc [expr {$x + 0.15}]
    if {$kind eq "p"} {
        draw nsd $x $y [expr {$x + 0.3}] [expr {$y + 0.8}]
        draw nsc [expr {$xc - 0.08}] [expr {$y + 0.07}] [expr {$xc + 0.08}] [expr {$y + 0.73}]
        set yc [expr {$y + 0.4}]
    } else {
        draw psd $x [expr {$y - 0.8}] [expr {$x + 0.3}] $y
        draw psc [expr {$xc - 0.08}] [expr {$y - 0.73}] [expr {$xc + 0.08}] [expr {$y - 0.07}]
        set yc [expr {$y - 0.4}]
    }
    draw m1 [expr {$xc - 0.13}] [expr {$yc - 0.38}] [expr {$xc + 0.13}] [expr {$yc + 0.38}]
    draw via1 [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
}

# rows
set pins {}
set ties {}
set columns {}
set ptop 0.8
set taps {}
set lower {}
set x 0.0
foreach {section devices} $sections {
    set ends {}
    foreach kind {p n} {
        lappend taps $kind $x
        if {$kind eq "p"} {
            lappend pins [list vdd psd [expr {$x + 0.15}] 0.4]
        } else {
            lappend pins [list vss nsd [expr {$x + 0.15}] -0.4]
        }
        set cursor [expr {$x + 0.3 + $device_gap}]
        foreach {name type key drain gate source} $devices {
            if {$type ne $kind} continue
            set cursor [expr {[place_device $name $type $key $drain $gate $source $cursor] + $device_gap}]
            if {$kind eq "n"} {
                lappend lower $name
            }
        }
        lappend ends $cursor
    }
    set x [expr {max([lindex $ends 0], [lindex $ends 1]) + $section_gap}]
}
lappend taps p $x n $x
lappend pins [list vdd psd [expr {$x + 0.15}] 0.4] [list vss nsd [expr {$x + 0.15}] -0.4]
set right [expr {$x + 0.3}]

# risers
# A net that reaches more than one channel climbs on its own Metal5 column,
# placed on the free slot nearest the middle of its pins. Risers keep three
# slots apart, because they run in parallel over the whole height.
set channels {psd gate nsd}
foreach pin $pins {
    lassign $pin net channel px
    dict lappend reach $net $channel
    dict lappend spread $net $px
}
proc apart {slot taken} {
    foreach other $taken {
        if {abs($slot - $other) < 3} {
            return 0
        }
    }
    return 1
}

set riser {}
set taken {}
dict for {net list} $reach {
    if {[llength [lsort -unique $list]] < 2} continue
    set xs [lsort -real [dict get $spread $net]]
    set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $riser_pitch)}]
    for {set step 0} {1} {incr step} {
        set found {}
        foreach candidate [list [expr {$slot + $step}] [expr {$slot - $step}]] {
            if {$candidate > 0 && $candidate * $riser_pitch < $right && [apart $candidate $taken]} {
                set found $candidate
                break
            }
        }
        if {$found ne {}} break
    }
    lappend taken $found
    dict set riser $net [grid [expr {$found * $riser_pitch}]]
}

# tracks
# Nets share a Metal3 track where their spans leave room, first fit from the
# left. Nets with a riser take the inner tracks first, and nets without one,
# such as the supplies and the data lines, fill in after.
proc free {intervals lo hi} {
    foreach {a b} $intervals {
        if {$lo < $b + 0.3 && $hi + 0.3 > $a} {
            return 0
        }
    }
    return 1
}

set track {}
foreach channel $channels {
    set spans {}
    foreach net [lsort -unique [lmap pin $pins {expr {[lindex $pin 1] eq $channel ? [lindex $pin 0] : [continue]}}]] {
        set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net && [lindex $pin 1] eq $channel ? [lindex $pin 2] : [continue]}}]
        if {[dict exists $riser $net]} {
            lappend xs [dict get $riser $net]
        }
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set hi [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $lo + 0.8)}]
        lappend spans [list $net [grid $lo] [grid $hi] [expr {![dict exists $riser $net]}]]
    }
    set used {}
    foreach span [lsort -integer -index 3 [lsort -real -index 1 $spans]] {
        lassign $span net lo hi
        set index 0
        while {$index < [llength $used] && ![free [lindex $used $index] $lo $hi]} {
            incr index
        }
        if {$index == [llength $used]} {
            lappend used {}
        }
        lset used $index [concat [lindex $used $index] [list $lo $hi]]
        dict set track $channel $net [list $index $lo $hi]
    }
    dict set count $channel [llength $used]
}

# channel heights
# The PMOS row stands on y = 0 with its source and drain tracks over it, and
# the NMOS row is moved down below the gate channel.
set high 0.0
set low 0.0
foreach pin $pins {
    lassign $pin net channel px py
    if {$channel eq "gate"} {
        if {$py < 0.1} {
            set high [expr {min($high, $py)}]
        } else {
            set low [expr {max($low, $py)}]
        }
    }
}
set base(psd) 0.35
set stride(psd) $track_pitch
set base(gate) [grid [expr {$high - $channel_margin}]]
set stride(gate) [expr {-$track_pitch}]
set row [grid [expr {$base(gate) - ([dict get $count gate] - 1) * $track_pitch - $channel_margin - $low}]]
set base(nsd) [grid [expr {$row - 0.35}]]
set stride(nsd) [expr {-$track_pitch}]
foreach name $lower {
    shift $name 0 $row
}
set moved {}
foreach pin $pins {
    lassign $pin net channel px py narrow
    if {$channel eq "nsd" || ($channel eq "gate" && $py >= 0.1)} {
        set py [grid [expr {$py + $row}]]
    }
    lappend moved [list $net $channel $px $py $narrow]
}
set pins $moved
set moved {}
foreach {kind gy gx sx sy} $ties {
    if {$kind eq "n"} {
        set gy [grid [expr {$gy + $row}]]
        set sy [grid [expr {$sy + $row}]]
    }
    lappend moved $kind $gy $gx $sx $sy
}
set ties $moved
foreach {kind tx} $taps {
    draw_tap $kind $tx [expr {$kind eq "p" ? 0.0 : $row}]
}

proc track_y {channel net} {
    global track base stride
    return [grid [expr {$base($channel) + [lindex [dict get $track $channel $net] 0] * $stride($channel)}]]
}

# wires
foreach {kind gy gx sx sy} $ties {
    draw m2 [expr {min($gx, $sx) - 0.1}] [expr {$gy - 0.145}] [expr {max($gx, $sx) + 0.1}] [expr {$gy + 0.145}]
    draw m2 [expr {$sx - 0.1}] [expr {min($gy, $sy) - 0.145}] [expr {$sx + 0.1}] [expr {max($gy, $sy) + 0.145}]
}
foreach channel $channels {
    dict for {net span} [dict get $track $channel] {
        lassign $span index lo hi
        set ty [track_y $channel $net]
        draw m3 $lo [expr {$ty - 0.1}] $hi [expr {$ty + 0.1}]
    }
}
foreach pin $pins {
    lassign $pin net channel px py narrow
    set ty [track_y $channel $net]
    if {$channel eq "gate"} {
        set sense [expr {$ty > $py ? 1 : -1}]
        # a short stub runs on past its track for the minimum second-metal area
        set overrun [expr {max(0.15, 0.6 - abs($ty - $py))}]
        draw m2 [expr {$px - 0.1}] [expr {$py - $sense * 0.15}] [expr {$px + 0.1}] [expr {$ty + $sense * $overrun}]
    } else {
        # Source and drain stubs run along their stripe to a track over the
        # row, and grow away from the gate contacts to reach the minimum
        # second-metal area.
        set outward [expr {$channel eq "psd" ? 1 : -1}]
        if {$narrow eq "1"} {
            # extra first metal for the minimum area of a narrow contact head
            draw m1 [expr {$px - 0.13}] [expr {$py - $outward * 0.15}] [expr {$px + 0.13}] [expr {$py + $outward * 0.4}]
        }
        draw via1 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
        set y1 [expr {min($py, $ty) - 0.15}]
        set y2 [expr {max($py, $ty) + 0.15}]
        if {$outward > 0} {
            set y2 [expr {max($y2, $y1 + 0.75)}]
        } else {
            set y1 [expr {min($y1, $y2 - 0.75)}]
        }
        draw m2 [expr {$px - 0.1}] $y1 [expr {$px + 0.1}] $y2
    }
    draw via2 [expr {$px - 0.1}] [expr {$ty - 0.1}] [expr {$px + 0.1}] [expr {$ty + 0.1}]
}
dict for {net rx} $riser {
    set ys {}
    foreach channel $channels {
        if {[dict exists $track $channel $net]} {
            set ty [track_y $channel $net]
            lappend ys $ty
            draw via3 [expr {$rx - 0.1}] [expr {$ty - 0.1}] [expr {$rx + 0.1}] [expr {$ty + 0.1}]
            draw m4 [expr {$rx - 0.19}] [expr {$ty - 0.19}] [expr {$rx + 0.19}] [expr {$ty + 0.19}]
            draw via4 [expr {$rx - 0.1}] [expr {$ty - 0.1}] [expr {$rx + 0.1}] [expr {$ty + 0.1}]
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 0.8)}]
    draw m5 [expr {$rx - 0.1}] $y1 [expr {$rx + 0.1}] $y2
}

# well
draw nwell -0.6 -0.4 [expr {$right + 0.6}] [expr {$ptop + 0.4}]

# labels and ports
set index 0
foreach net [concat $ports $named] {
    foreach channel $channels {
        if {[dict exists $track $channel $net]} {
            lassign [dict get $track $channel $net] slot lo hi
            set ty [track_y $channel $net]
            box [um [expr {$lo + 0.1}]] [um $ty] [um [expr {$lo + 0.1}]] [um $ty]
            label $net c metal3
            if {$net in $ports} {
                port make [incr index]
            }
            break
        }
    }
}

# output
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "readpath [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um"
cd $out
cellname delete (UNNAMED)
writeall force
gds write readpath.gds
quit -noprompt
