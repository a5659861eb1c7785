# device sizes: total width and length in um, and fingers
array set size {
    sa.xiso0   {1.0  0.13 1}
    sa.xiso1   {1.0  0.13 1}
    sa.xn0     {3.9  0.13 2}
    sa.xn1     {3.9  0.13 2}
    sa.xp0     {3.85 0.13 2}
    sa.xp1     {3.85 0.13 2}
    sa.xtail   {1.5  0.13 1}
    sa.xsaep   {0.5  0.13 1}
    sa.xsaen   {0.4  0.13 1}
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
    c1.xna     {2.6  0.13 2}
    c1.xnb     {2.6  0.13 2}
    c2.xpe     {15.0 0.13 5}
    c2.xpa     {5.0  0.13 2}
    c2.xpb     {5.0  0.13 2}
    c2.xne     {10.0 0.13 4}
    c2.xna     {3.4  0.13 2}
    c2.xnb     {3.4  0.13 2}
    kq.xpe     {1.0  0.13 1}
    kq.xpa     {0.4  0.13 1}
    kq.xpb     {0.4  0.13 1}
    kq.xne     {0.5  0.13 1}
    kq.xna     {0.2  0.13 1}
    kq.xnb     {0.2  0.13 1}
    clamp      {0.15 0.13 1}
}

# floor plan in um
# Rows are numbered from the top: 1 holds the sense-amplifier latches and
# C1a, 2 the sense-amplifier outputs and C2, 3 the DICE halves and C1b. Side
# a starts at x = 0.7 and side b is its mirror image about the middle.
set width 33.81
set side 0.7
set c1 10.685
set c2 8.8
set tap_columns {0.0 8.1 25.41 33.51}
# row: p-row edge, gate tracks
array set rows {
    1 {29.84 4}
    2 {19.62 5}
    3 {8.4 6}
}
set track_pitch 0.7

# devices: row, name, kind, size, drain, gate, source, x, gate finger
# Drains take a device's even stripes and sources its odd ones, so a
# switching node is entered as the source of a two-finger device to take only
# the shared middle stripe. The isolation pair and the two latch pairs each
# sit side by side in one orientation. The kit's rules ask for no dummies at
# row ends, so none are drawn. In row 2 the output devices of AT (BT) come
# before those of AF (BF), nearer the port inverter that AT drives.
proc sense_amplifier {p out outb} {
    return [list \
        1 ${p}_xiso0 p sa.xiso0 dl sae ${p}_x 0.0 0 \
        1 ${p}_xiso1 p sa.xiso1 dlb sae ${p}_xb 1.21 0 \
        1 ${p}_xp0 p sa.xp0 vdd ${p}_xb ${p}_x 2.42 0 \
        1 ${p}_xp1 p sa.xp1 vdd ${p}_x ${p}_xb 4.14 0 \
        1 ${p}_xtail n sa.xtail ${p}_tail sae vss 1.21 0 \
        1 ${p}_xn0 n sa.xn0 ${p}_tail ${p}_xb ${p}_x 2.42 0 \
        1 ${p}_xn1 n sa.xn1 ${p}_tail ${p}_x ${p}_xb 4.14 0 \
        2 ${p}_xsaep p sa.xsaep ${p}_saeb sae vdd 0.0 0 \
        2 ${p}_xhead p sa.xhead ${p}_os ${p}_saeb vdd 1.97 1 \
        2 ${p}_xop0 p sa.xop0 $out ${p}_xb ${p}_os 3.69 0 \
        2 ${p}_xop1 p sa.xop1 $outb ${p}_x ${p}_os 4.9 0 \
        2 ${p}_xsaen n sa.xsaen ${p}_saeb sae vss 0.0 0 \
        2 ${p}_xjos n sa.xjos ${p}_os vss vss 1.21 0 \
        2 ${p}_xon0s n sa.xon0s $out ${p}_saeb vss 2.48 0 \
        2 ${p}_xon0 n sa.xon0 $out ${p}_xb vss 3.69 0 \
        2 ${p}_xon1 n sa.xon1 $outb ${p}_x vss 4.9 0 \
        2 ${p}_xon1s n sa.xon1s $outb ${p}_saeb vss 6.11 0]
}

proc dice_half {s true false node next previous other} {
    set bar ${s}tb
    return [list \
        3 xdice_x${s}tp p dice.xtp $bar $true vdd 1.45 0 \
        3 xdice_xwp$s p dice.xwp vdd $bar $node 2.66 0 \
        3 xdice_xp_$node p dice.xp $node $previous vdd 4.38 0 \
        3 xdice_xp_$next p dice.xp $next $node vdd 5.59 0 \
        3 xdice_x${s}tn n dice.xtn $bar $true vss 1.45 0 \
        3 xdice_xwn$s n dice.xwn $node $false vss 3.645 0 \
        3 xdice_xn_$node n dice.xn $node $next vss 4.855 0 \
        3 xdice_xn_$next n dice.xn $next $other vss 6.125 0]
}

# The enable pair drives its gates from different fingers, to keep the two
# gate stubs apart across the channel.
proc c_element {row p stage a b oeb y} {
    return [list \
        $row ${p}_xpe p $stage.xpe ${p}_pe $oeb vdd 1.21 0 \
        $row ${p}_xjne p clamp ${p}_ne vdd vdd 3.95 0 \
        $row ${p}_xpa p $stage.xpa ${p}_pa $a ${p}_pe 5.22 0 \
        $row ${p}_xjna p clamp ${p}_na vdd vdd 6.94 0 \
        $row ${p}_xpb p $stage.xpb ${p}_pa $b $y 8.21 0 \
        $row ${p}_xne n $stage.xne ${p}_ne oe vss 1.21 3 \
        $row ${p}_xjpe n clamp ${p}_pe vss vss 3.95 0 \
        $row ${p}_xna n $stage.xna ${p}_ne $a ${p}_na 5.22 0 \
        $row ${p}_xjpa n clamp ${p}_pa vss vss 6.94 0 \
        $row ${p}_xnb n $stage.xnb ${p}_na $b $y 8.21 0]
}

proc stage_one {row s a b} {
    set y c1$s
    return [concat [list \
        $row xoe${s}p p oe.p oeb$s oe vdd 0.0 0 \
        $row xoe${s}n n oe.n oeb$s oe vss 0.0 0] \
        [c_element $row xc1$s c1 $a $b oeb$s $y] [list \
        $row xk${s}1p p keep.p1 $y ${y}k vdd 9.93 0 \
        $row xk${s}0p p keep.p0 ${y}k $y vdd 11.57 0 \
        $row xk${s}1n n keep.n1 $y ${y}k vss 9.93 0 \
        $row xk${s}0n n keep.n0 ${y}k $y vss 11.57 0]]
}

# the keeper c-element sits right of c2, its output pair first to keep Q
# short and an enable device last to clear the tap beyond it
proc stage_two {} {
    return [list \
        2 xoeqp p oe.p oebq oe vdd 0.0 0 \
        2 xoeqn n oe.n oebq oe vss 0.0 0 \
        2 xc2_xpe p c2.xpe xc2_pe oebq vdd 1.21 0 \
        2 xc2_xjne p clamp xc2_ne vdd vdd 4.46 0 \
        2 xc2_xpa p c2.xpa xc2_pa c1a xc2_pe 5.73 0 \
        2 xc2_xjna p clamp xc2_na vdd vdd 7.45 0 \
        2 xc2_xpb p c2.xpb xc2_pa c1b q 8.72 0 \
        2 xc2_xne n c2.xne xc2_ne oe vss 1.21 3 \
        2 xc2_xjpe n clamp xc2_pe vss vss 3.95 0 \
        2 xc2_xna n c2.xna xc2_na c1a xc2_ne 5.73 0 \
        2 xc2_xjpa n clamp xc2_pa vss vss 7.45 0 \
        2 xc2_xnb n c2.xnb xc2_na c1b q 8.72 0 \
        2 xkq_xpb p kq.xpb q n3 xkq_pa 10.6 0 \
        2 xkq_xjna p clamp xkq_na vdd vdd 11.87 0 \
        2 xkq_xpa p kq.xpa xkq_pa n1 xkq_pe 13.08 0 \
        2 xkq_xjne p clamp xkq_ne vdd vdd 14.35 0 \
        2 xkq_xpe p kq.xpe xkq_pe oebq vdd 15.56 0 \
        2 xkq_xnb n kq.xnb q n3 xkq_na 10.6 0 \
        2 xkq_xjpa n clamp xkq_pa vss vss 11.81 0 \
        2 xkq_xna n kq.xna xkq_na n1 xkq_ne 13.08 0 \
        2 xkq_xjpe n clamp xkq_pe vss vss 14.29 0 \
        2 xkq_xne n kq.xne xkq_ne oe vss 15.56 0]
}

# blocks: origin, mirrored, devices
set blocks [list \
    $side 0 [sense_amplifier xsaa at af] \
    $side 0 [dice_half a at af n0 n1 n3 n2] \
    $side 1 [sense_amplifier xsab bt bf] \
    $side 1 [dice_half b bt bf n2 n3 n1 n0] \
    $c1 0 [stage_one 1 a n0 n2] \
    $c2 0 [stage_two] \
    $c1 0 [stage_one 3 b n2 n0]]

set ports {dl dlb sae oe q vdd vss}
set named {at af bt bf n0 n1 n2 n3 c1a c1b c1ak c1bk oeba oebb oebq atb btb
    xsaa_x xsaa_xb xsab_x xsab_xb
    xc1a_pe xc1a_pa xc1a_ne xc1a_na xc1b_pe xc1b_pa xc1b_ne xc1b_na
    xc2_pe xc2_pa xc2_ne xc2_na xkq_pe xkq_pa xkq_ne xkq_na}

# tracks: channel, then net and index from the row edge or from the top of
# the gate channel
set tracks {
    1.psd {c1a 0 c1ak 0 xc1a_na 0 xc1a_pe 0 xsaa_x 0 xsab_x 0 dl 1 oeba 2 xc1a_ne 2 xc1a_pa 2 xsaa_xb 2 xsab_xb 2 dlb 3}
    1.gate {n0 0 n2 0 xsaa_x 0 xsaa_xb 0 xsab_x 0 xsab_xb 0 c1ak 1 oe 1 c1a 2 oeba 2 sae 3}
    1.nsd {c1a 0 c1ak 0 xc1a_ne 0 xsaa_xb 0 xsab_xb 0 oeba 1 xc1a_na 1 xc1a_pe 1 xsaa_tail 1 xsab_tail 1 xc1a_pa 2 xsaa_x 2 xsab_x 2}
    2.psd {at 0 bt 0 oebq 0 q 0 xc2_pe 0 xsaa_saeb 0 xsab_saeb 0 xc2_ne 1 xc2_pa 1 xkq_pe 1 xsaa_os 1 xsab_os 1 af 2 bf 2 xc2_na 2 xkq_pa 2 xkq_na 3 xkq_ne 3}
    2.gate {oebq 0 xsaa_xb 0 xsab_xb 0 oe 1 xsaa_saeb 1 xsab_saeb 1 n1 2 xsaa_x 2 xsab_x 2 c1a 3 c1b 4 n3 4}
    2.nsd {at 0 bt 0 oebq 0 q 0 xc2_ne 0 xc2_pa 0 xsaa_saeb 0 xsab_saeb 0 xc2_na 1 xc2_pe 1 xkq_na 1 xkq_pe 1 xsaa_os 1 xsab_os 1 af 2 bf 2 xkq_ne 2 xkq_pa 3}
    3.psd {c1b 0 c1bk 0 n0 0 n2 0 xc1b_na 0 xc1b_pe 0 atb 1 btb 1 n1 1 n3 1 oebb 1 xc1b_ne 1 xc1b_pa 1}
    3.gate {atb 0 btb 0 n3 0 af 1 at 1 bt 1 n1 1 bf 2 c1b 2 oe 2 n0 3 n2 4 c1bk 5 oebb 5}
    3.nsd {atb 0 btb 0 c1b 0 c1bk 0 n0 0 n2 0 n3 0 xc1b_ne 0 oebb 1 xc1b_na 1 xc1b_pe 1 n1 2 xc1b_pa 2}
}

# tracks with ends of their own: channel, net, index, left end, right end
set cut {
    2.gate sae 0 0.855 1.85
    2.gate sae 0 31.96 32.955
}

# risers on fifth metal: net, x, first and last channel joined
# The VDD and VSS risers land on the supply rails of every row instead.
set risers {
    xsaa_saeb 1.0 2.psd 2.nsd   sae 1.6 1.gate 2.gate   at 2.75 2.psd 3.gate
    xsaa_xb 3.4 1.psd 2.gate   atb 3.4 3.psd 3.nsd   af 4.1 2.psd 3.gate
    xsaa_x 4.75 1.psd 2.gate   xsaa_os 5.4 2.psd 2.nsd   n0 6.65 1.gate 3.nsd
    n1 8.0 2.gate 3.nsd   oebq 8.95 2.psd 2.nsd   oe 11.1 1.gate 3.gate
    oeba 11.75 1.psd 1.nsd   oebb 11.75 3.psd 3.nsd   xc2_pe 12.9 2.psd 2.nsd
    xc2_ne 13.55 2.psd 2.nsd   xc1a_ne 14.05 1.psd 1.nsd
    xc1b_ne 14.05 3.psd 3.nsd   xc1a_pe 14.7 1.psd 1.nsd
    xc1b_pe 14.7 3.psd 3.nsd   vdd 15.35 1.psd 3.psd
    xc2_pa 16.05 2.psd 2.nsd   vss 16.7 1.nsd 3.nsd   xc1a_pa 17.3 1.psd 1.nsd
    xc2_na 17.3 2.psd 2.nsd   xc1b_pa 17.3 3.psd 3.nsd
    xc1a_na 17.95 1.psd 1.nsd   xc1b_na 17.95 3.psd 3.nsd   q 18.2 2.psd 2.nsd
    c1b 19.0 2.gate 3.nsd   c1a 20.05 1.psd 2.gate   xkq_pa 20.86 2.psd 2.nsd
    xkq_na 21.46 2.psd 2.nsd   c1ak 22.4 1.psd 1.nsd   c1bk 22.4 3.psd 3.nsd
    xkq_ne 22.66 2.psd 2.nsd   xkq_pe 23.26 2.psd 2.nsd   n3 25.81 2.gate 3.nsd
    n2 27.16 1.gate 3.nsd   xsab_os 28.41 2.psd 2.nsd
    xsab_x 29.06 1.psd 2.gate   bf 29.71 2.psd 3.gate
    xsab_xb 30.41 1.psd 2.gate   btb 30.41 3.psd 3.nsd   bt 31.06 2.psd 3.gate
    sae 32.21 1.gate 2.gate   xsab_saeb 32.81 2.psd 2.nsd
}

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

proc fail {message} {
    puts "readpath: $message"
    exit 1
}

# row edges and track heights
foreach row [array names rows] {
    lassign $rows($row) yp count
    set edge(p$row) $yp
    set edge(n$row) [expr {$yp - 1.52 - ($count - 1) * $track_pitch}]
    set base($row.psd) [expr {$yp + 0.35}]
    set stride($row.psd) $track_pitch
    set base($row.gate) [expr {$yp - 0.76}]
    set stride($row.gate) [expr {-$track_pitch}]
    set base($row.nsd) [expr {$edge(n$row) - 0.35}]
    set stride($row.nsd) [expr {-$track_pitch}]
    set depth(p$row) 0.8
    set depth(n$row) 0.8
}

proc track_y {channel index} {
    global base stride
    return [grid [expr {$base($channel) + $index * $stride($channel)}]]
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
# edge: the PMOS above it, the NMOS below it. The generator centres a narrow
# device on its contact heads and not on its gate, so the contact label sets
# the row edge. A mirrored device starts at x from the right-hand edge.
proc place {row name kind key drain gate source x finger mirrored} {
    global size pins ties rails depth edge width
    lassign $size($key) w l ng
    set fw [expr {double($w) / $ng}]
    # Source and drain stripes get no second metal of their own, to keep
    # the coupling between fingers low, and take one via where the stub
    # leaves them.
    set options [list w $fw l $l nf $ng guard 0 conn_gates [expr {$ng > 1}] viasrc 0 viadrn 0]
    if {$kind eq "p"} {
        set generator sg13g2::sg13_lv_pmos
        lappend options topc 0 botc 1
    } else {
        set generator sg13g2::sg13_lv_nmos
        lappend options topc 1 botc 0
    }
    if {$fw < 1.0} {
        # gate contact clear of the contact heads of a narrow device
        lappend options gate_to_polycont 0.36
    }
    box 0um 0um 0um 0um
    magic::gencell $generator $name {*}$options
    lassign [device_geometry [instance list celldef $name] $ng] child labels
    lassign $labels xd yd xs ys xg yg
    select cell $name
    lassign [box values] x1 y1
    set ox [expr {$x1 - [lindex $child 0]}]
    set oy [expr {$y1 - [lindex $child 1]}]
    set pitch [expr {$xs - $xd}]
    if {$mirrored} {
        set x [expr {$width - $x - 0.3 - $ng * $pitch}]
        set finger [expr {$ng - 1 - $finger}]
    }
    set half [expr {max($fw / 2.0, 0.15)}]
    set ye $edge($kind$row)
    set dx [grid [expr {$x - ($ox + $xd - 0.15)}]]
    set dy [grid [expr {$kind eq "p" ? $ye + $half - $oy - $yd : $ye - $half - $oy - $yd}]]
    shift $name $dx $dy
    set ox [expr {$ox + $dx}]
    set oy [expr {$oy + $dy}]
    set channel $row.[expr {$kind eq "p" ? "psd" : "nsd"}]
    set reach [expr {max(0.0, $half - 0.22) * ($kind eq "p" ? 1 : -1)}]
    for {set k 0} {$k <= $ng} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        set px [grid [expr {$ox + $xd + $k * $pitch}]]
        if {$net eq ($kind eq "p" ? "vdd" : "vss")} {
            lappend rails $row $kind $px [expr {$kind eq "p" ? $ye + 2 * $half - 0.1 : $ye - 2 * $half + 0.1}]
        } else {
            lappend pins [list $net $channel $px [grid [expr {$oy + $yd + $reach}]] [expr {$fw < 0.6}] $kind $ye [expr {2 * $half}]]
        }
    }
    set depth($kind$row) [expr {max($depth($kind$row), 2 * $half)}]
    set gx [grid [expr {$ng == 1 ? $ox + $xg : $ox + $xd + ($finger + 0.5) * $pitch}]]
    set gy [grid [expr {$oy + $yg}]]
    if {$gate eq $source && $ng == 1} {
        # a clamp ties its gate to its own source on second metal
        lappend ties $row $kind $gy $gx [grid [expr {$ox + $xd + $pitch}]] [grid [expr {$oy + $yd + $reach}]]
    } else {
        lappend pins [list $gate $row.gate $gx $gy 0 $kind]
    }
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
    return [grid $yc]
}

# devices and taps
set pins {}
set ties {}
set rails {}
foreach {origin mirrored devices} $blocks {
    foreach {row name kind key drain gate source x finger} $devices {
        place $row $name $kind $key $drain $gate $source [expr {$origin + $x}] $finger $mirrored
    }
}
foreach row [array names rows] {
    foreach x $tap_columns {
        lappend rails $row p [expr {$x + 0.15}] [draw_tap p $x $edge(p$row)]
        lappend rails $row n [expr {$x + 0.15}] [draw_tap n $x $edge(n$row)]
    }
}

# supply rails
# Every source on a supply and every tap reaches a first-metal rail beyond
# its row, so that no supply stub runs beside a drain stub.
foreach row [array names rows] {
    set rail(p$row) [grid [expr {$edge(p$row) + $depth(p$row) + 0.45}]]
    set rail(n$row) [grid [expr {$edge(n$row) - $depth(n$row) - 0.45}]]
    foreach kind {p n} {
        draw m1 0.0 [expr {$rail($kind$row) - 0.15}] $width [expr {$rail($kind$row) + 0.15}]
    }
}
foreach {row kind px py} $rails {
    set ry $rail($kind$row)
    draw m1 [expr {$px - 0.08}] [expr {min($py, $ry)}] [expr {$px + 0.08}] [expr {max($py, $ry)}]
}

# track pieces
# A track without ends of its own runs over the pins of its net in its
# channel and the risers that join it. Nets that share a track index must
# keep 0.3 um apart along it.
set order {1.psd 1.gate 1.nsd 2.psd 2.gate 2.nsd 3.psd 3.gate 3.nsd}
proc joins {riser channel} {
    global order
    lassign $riser net x first last
    set place [lsearch -exact $order $channel]
    return [expr {$place >= [lsearch -exact $order $first] && $place <= [lsearch -exact $order $last]}]
}
foreach pin $pins {
    lassign $pin net channel px
    dict lappend spread [list $channel $net] $px
    dict set reach $net $channel 1
}
set entries {}
foreach {channel list} $tracks {
    foreach {net index} $list {
        lappend entries [list $channel $net $index]
    }
}
foreach {channel net index lo hi} $cut {
    lappend entries [list $channel $net $index $lo $hi]
}
set risers [lmap {net x first last} $risers {list $net $x $first $last}]
set pieces {}
foreach entry $entries {
    lassign $entry channel net index lo hi
    if {$lo eq ""} {
        if {![dict exists $spread [list $channel $net]]} {
            fail "the track of $net in $channel meets no pin"
        }
        set xs [dict get $spread [list $channel $net]]
        foreach riser $risers {
            if {[lindex $riser 0] eq $net && [joins $riser $channel]} {
                lappend xs [lindex $riser 1]
            }
        }
        set lo [grid [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]]
        set hi [grid [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $lo + 0.8)}]]
    }
    if {[string match *.gate $channel] && $index >= [lindex $rows([string index $channel 0]) 1]} {
        fail "track $index of $net lies outside $channel"
    }
    foreach other $pieces {
        lassign $other channel2 net2 index2 lo2 hi2
        if {$channel2 eq $channel && $index2 == $index && $lo < $hi2 + 0.3 && $hi + 0.3 > $lo2} {
            fail "$net and $net2 overlap on track $index of $channel"
        }
    }
    lappend pieces [list $channel $net $index $lo $hi [track_y $channel $index]]
}

proc piece_of {channel net x} {
    global pieces
    foreach piece $pieces {
        lassign $piece channel2 net2 index lo hi y
        if {$channel2 eq $channel && $net2 eq $net && $x > $lo && $x < $hi} {
            return $y
        }
    }
    return ""
}

foreach pin $pins {
    lassign $pin net channel px
    if {[piece_of $channel $net $px] eq ""} {
        fail "no track for $net in $channel at x = $px"
    }
}
set joined {}
foreach riser $risers {
    lassign $riser net rx
    if {$net in {vdd vss}} {
        set kind [expr {$net eq "vdd" ? "p" : "n"}]
        dict set rises $riser [lmap row {1 2 3} {set rail($kind$row)}]
        continue
    }
    set ys {}
    foreach channel $order {
        if {[joins $riser $channel] && [set y [piece_of $channel $net $rx]] ne ""} {
            lappend ys $y
            dict set joined [list $channel $net $y] 1
        }
    }
    if {[llength $ys] < 2} {
        fail "the riser of $net at x = $rx joins fewer than two tracks"
    }
    dict set rises $riser $ys
}
foreach piece $pieces {
    lassign $piece channel net index lo hi y
    if {[dict size [dict get $reach $net]] > 1 && ![dict exists $joined [list $channel $net $y]]} {
        fail "the track of $net in $channel meets no riser"
    }
}

# gate stubs from the two rows cross only where the p stub's track lies above the n stub's
foreach first $pins {
    lassign $first net channel px py narrow kind
    if {$kind ne "p" || ![string match *.gate $channel]} continue
    foreach second $pins {
        lassign $second other channel2 qx qy narrow2 kind2
        if {$kind2 ne "n" || $channel2 ne $channel || $other eq $net || abs($px - $qx) >= 0.45} continue
        if {[piece_of $channel $net $px] <= [piece_of $channel $other $qx] + 0.3} {
            fail "gate stubs of $net and $other cross at x = $px in $channel"
        }
    }
}

# A gate stub that runs on past the outermost track must clear the clamp
# ties of the facing row.
foreach {row kind gy gx sx sy} $ties {
    foreach pin $pins {
        lassign $pin net channel px py narrow kind2
        if {$channel ne "$row.gate" || $kind2 eq $kind || $px < min($gx, $sx) - 0.51 || $px > max($gx, $sx) + 0.51} continue
        set end [expr {[piece_of $channel $net $px] + ($kind eq "p" ? 0.15 : -0.15)}]
        if {abs($end - $gy) < 0.36} {
            fail "the gate stub of $net meets a clamp tie at x = $px in $channel"
        }
    }
}

# clamp ties
foreach {row kind gy gx sx sy} $ties {
    draw m1 [expr {$sx - 0.13}] [expr {$sy - 0.2}] [expr {$sx + 0.13}] [expr {$sy + 0.2}]
    draw via1 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
    draw m2 [expr {min($gx, $sx) - 0.1}] [expr {$gy - 0.145}] [expr {max($gx, $sx) + 0.1}] [expr {$gy + 0.145}]
    draw m2 [expr {$sx - 0.1}] [expr {min($gy, $sy) - 0.145}] [expr {$sx + 0.1}] [expr {max($gy, $sy) + 0.145}]
}

# tracks
foreach piece $pieces {
    lassign $piece channel net index lo hi ty
    draw m3 $lo [expr {$ty - 0.1}] $hi [expr {$ty + 0.1}]
}

# stubs
foreach pin $pins {
    lassign $pin net channel px py narrow kind
    set ty [piece_of $channel $net $px]
    if {[string match *.gate $channel]} {
        set sense [expr {$ty > $py ? 1 : -1}]
        # a short stub runs on past its track for the minimum second-metal area
        set overrun [expr {max(0.15, 0.6 - abs($ty - $py))}]
        draw m2 [expr {$px - 0.1}] [expr {$py - $sense * 0.15}] [expr {$px + 0.1}] [expr {$ty + $sense * $overrun}]
    } else {
        # Source and drain stubs leave their stripe level with their track,
        # at least 0.35 um from the row edge to clear the gate stubs, and grow
        # away from the gate contacts to reach the minimum second-metal area.
        lassign [lrange $pin 6 7] ye extent
        set outward [expr {$kind eq "p" ? 1 : -1}]
        if {!$narrow} {
            set near [expr {$ye + $outward * 0.35}]
            set far [expr {$ye + $outward * ($extent - 0.25)}]
            set py [grid [expr {max(min($near, $far), min(max($near, $far), $ty))}]]
        }
        if {$narrow} {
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

# risers
dict for {riser ys} $rises {
    set rx [lindex $riser 1]
    foreach ty $ys {
        if {[lindex $riser 0] in {vdd vss}} {
            draw via1 [expr {$rx - 0.1}] [expr {$ty - 0.1}] [expr {$rx + 0.1}] [expr {$ty + 0.1}]
            draw m2 [expr {$rx - 0.19}] [expr {$ty - 0.19}] [expr {$rx + 0.19}] [expr {$ty + 0.19}]
            draw via2 [expr {$rx - 0.1}] [expr {$ty - 0.1}] [expr {$rx + 0.1}] [expr {$ty + 0.1}]
            draw m3 [expr {$rx - 0.19}] [expr {$ty - 0.19}] [expr {$rx + 0.19}] [expr {$ty + 0.19}]
        }
        draw via3 [expr {$rx - 0.1}] [expr {$ty - 0.1}] [expr {$rx + 0.1}] [expr {$ty + 0.1}]
        draw m4 [expr {$rx - 0.19}] [expr {$ty - 0.19}] [expr {$rx + 0.19}] [expr {$ty + 0.19}]
        draw via4 [expr {$rx - 0.1}] [expr {$ty - 0.1}] [expr {$rx + 0.1}] [expr {$ty + 0.1}]
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 0.8)}]
    draw m5 [expr {$rx - 0.1}] $y1 [expr {$rx + 0.1}] $y2
}

# wells
foreach row [array names rows] {
    draw nwell -0.6 [expr {$edge(p$row) - 0.4}] [expr {$width + 0.6}] [expr {$edge(p$row) + $depth(p$row) + 0.4}]
}

# labels and ports
# The latch nodes and the port-inverter outputs also carry their extracted
# names, which the spacing check looks up in the extracted netlist.
set index 0
set labels {xdice_atb atb xdice_btb btb}
foreach net [concat $ports $named] {
    lappend labels $net $net
}
foreach {text net} $labels {
    if {$net in {vdd vss}} {
        box 0.1um [um $rail([expr {$net eq "vdd" ? "p1" : "n1"}])] 0.1um [um $rail([expr {$net eq "vdd" ? "p1" : "n1"}])]
        label $net c metal1
        port make [incr index]
        continue
    }
    set found [lsearch -inline -index 1 -exact $pieces $net]
    if {$found eq ""} {
        fail "no track to label $net"
    }
    lassign $found channel net slot lo hi ty
    set lx [expr {$text eq $net ? $lo + 0.1 : $hi - 0.1}]
    box [um $lx] [um $ty] [um $lx] [um $ty]
    label $text c metal3
    if {$net in $ports} {
        port make [incr index]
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
