#!/usr/bin/env tclsh

set default_ports {
    clk rst_n cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ra0 ra1 ra2 ra3
    cs0 cs1 cs2 cs3 wd0 wd1 wd2 wd3 pre_n wlen we sae oe
}

proc fail {message} {
    return -code error -errorcode NETLIST $message
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# kit subcircuit pin orders
proc read_kit {path} {
    set pins [dict create]
    set joined [regsub -all {\n\+} [read_text $path] " "]
    foreach line [split $joined "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set list {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend list [string toupper $word]
            }
            dict set pins [string tolower $name] $list
        }
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt found in $path"
    }
    return $pins
}

# output pins of each kit cell, from the kit's Verilog models
proc read_outputs {path} {
    set outputs [dict create]
    set cell ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*module\s+(\S+)\s*\(} $line -> name]} {
            set cell [string tolower $name]
            dict set outputs $cell {}
        } elseif {$cell ne "" && [regexp {^\s*output\s+([^;]*);} $line -> names]} {
            foreach pin [split $names ,] {
                dict lappend outputs $cell [string toupper [string trim $pin]]
            }
        } elseif {[regexp {^\s*endmodule} $line]} {
            set cell ""
        }
    }
    if {[dict size $outputs] == 0} {
        fail "no module found in $path"
    }
    return $outputs
}

# verilog tokens with their line numbers
proc tokenize {text} {
    while {[regexp -indices {/\*.*?\*/} $text span]} {
        lassign $span first last
        set lines [regexp -all "\n" [string range $text $first $last]]
        set text [string replace $text $first $last [string repeat "\n" $lines]]
    }
    set tokens {}
    set line 1
    foreach raw [split $text "\n"] {
        regsub {//.*$} $raw {} raw
        set position 0
        set length [string length $raw]
        while {$position < $length} {
            set rest [string range $raw $position end]
            if {[regexp {^\s+} $rest match]} {
            } elseif {[regexp {^\\\S+} $rest match]} {
                lappend tokens [list id [string range $match 1 end] $line]
            } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest match]} {
                lappend tokens [list id $match $line]
            } elseif {[regexp {^[0-9]+'[bB][01xXzZ_]+} $rest match]} {
                lappend tokens [list const $match $line]
            } elseif {[regexp {^[0-9]+} $rest match]} {
                lappend tokens [list int $match $line]
            } elseif {[regexp {^[()\[\];,.:{}=]} $rest match]} {
                lappend tokens [list $match $match $line]
            } else {
                fail "line $line: cannot parse '[string trim $rest]'"
            }
            incr position [string length $match]
        }
        incr line
    }
    return $tokens
}

proc peek {} {
    global tokens cursor
    if {$cursor >= [llength $tokens]} {
        fail "unexpected end of file"
    }
    return [lindex $tokens $cursor]
}

proc take {{kind ""}} {
    global cursor
    set token [peek]
    if {$kind ne "" && [lindex $token 0] ne $kind} {
        fail "line [lindex $token 2]: expected '$kind', found '[lindex $token 1]'"
    }
    incr cursor
    return [lindex $token 1]
}

proc at {kind} {
    return [expr {[lindex [peek] 0] eq $kind}]
}

proc here {} {
    return "line [lindex [peek] 2]"
}

# bits of an expression, most significant first
proc bits {} {
    global widths
    if {[at "\{"]} {
        take "\{"
        set list [bits]
        while {[at ,]} {
            take ,
            lappend list {*}[bits]
        }
        take "\}"
        return $list
    }
    if {[at const]} {
        regexp {^([0-9]+)'[bB](.*)$} [take] -> size digits
        set digits [string map {_ ""} $digits]
        if {![regexp {^[01]+$} $digits] || [string length $digits] > $size} {
            fail "[here]: constant $size'b$digits is not a plain 0 or 1"
        }
        set digits [format %0${size}s $digits]
        set list {}
        foreach digit [split [string map {" " 0} $digits] ""] {
            lappend list "'$digit"
        }
        return $list
    }
    set where [here]
    set name [take id]
    if {![dict exists $widths $name]} {
        fail "$where: undeclared net $name"
    }
    lassign [dict get $widths $name] msb lsb
    if {[at {[}]} {
        take {[}
        set high [take int]
        set low $high
        if {[at :]} {
            take :
            set low [take int]
        }
        take {]}
    } else {
        if {$msb eq ""} {
            return [list $name]
        }
        set high $msb
        set low $lsb
    }
    if {$msb eq ""} {
        fail "$where: $name is not a vector"
    }
    set list {}
    set step [expr {$high >= $low ? -1 : 1}]
    for {set index $high} {1} {incr index $step} {
        if {$index > max($msb, $lsb) || $index < min($msb, $lsb)} {
            fail "$where: $name\[$index\] is out of range"
        }
        lappend list "$name\[$index\]"
        if {$index == $low} break
    }
    return $list
}

# net aliases from assigns
proc root {bit} {
    global parent
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

proc rank {bit} {
    global port_bits
    if {[string index $bit 0] eq "'"} {return 2}
    if {[dict exists $port_bits $bit]} {return 1}
    return 0
}

proc join_nets {left right where} {
    global parent
    set left [root $left]
    set right [root $right]
    if {$left eq $right} return
    if {[rank $left] > 0 && [rank $left] == [rank $right]} {
        fail "$where: assign joins $left and $right, which cannot share one node"
    }
    if {[rank $left] < [rank $right]} {
        dict set parent $left $right
    } else {
        dict set parent $right $left
    }
}

proc node_name {text {prefix n}} {
    set name [string tolower $text]
    regsub -all {\[([0-9]+)\]} $name {\1} name
    regsub -all {[^a-z0-9_]} $name _ name
    if {$prefix eq "x"} {
        return x$name
    }
    if {![regexp {^[a-z]} $name]} {
        set name n$name
    }
    return $name
}

proc parse_module {} {
    global widths port_bits parent
    set widths [dict create]
    set port_bits [dict create]
    set parent [dict create]
    set declared_ports {}
    set instances {}

    take id
    set module [take id]
    take (
    if {![at )]} {
        lappend declared_ports [take id]
        while {[at ,]} {
            take ,
            lappend declared_ports [take id]
        }
    }
    take )
    take {;}

    while 1 {
        set where [here]
        set keyword [take id]
        switch -- $keyword {
            endmodule {
                break
            }
            input - output - inout - wire {
                set range {}
                if {[at {[}]} {
                    take {[}
                    set msb [take int]
                    take :
                    set lsb [take int]
                    take {]}
                    set range [list $msb $lsb]
                }
                while 1 {
                    set name [take id]
                    if {![dict exists $widths $name] || $range ne ""} {
                        dict set widths $name $range
                    }
                    if {$keyword ne "wire"} {
                        if {[lsearch -exact $declared_ports $name] < 0} {
                            fail "$where: $name is declared $keyword but is not a port"
                        }
                        dict set widths $name $range
                        foreach bit [bits_of $name] {
                            dict set port_bits $bit $keyword
                        }
                    }
                    if {[at {;}]} break
                    take ,
                }
                take {;}
            }
            assign {
                set left [bits]
                take =
                set right [bits]
                take {;}
                if {[llength $left] != [llength $right]} {
                    fail "$where: assign of [llength $right] bits to [llength $left]"
                }
                foreach l $left r $right {
                    join_nets $l $r $where
                }
            }
            default {
                set cell $keyword
                set name [take id]
                set pins [dict create]
                take (
                while {![at )]} {
                    take .
                    set pin [take id]
                    take (
                    if {[at )]} {
                        take )
                        if {[dict exists $pins [string toupper $pin]]} {
                            fail "$where: pin $pin of $name is connected twice"
                        }
                        dict set pins [string toupper $pin] ""
                        if {[at ,]} {take ,}
                        continue
                    }
                    set net [bits]
                    if {[llength $net] != 1} {
                        fail "$where: pin $pin of $name takes [llength $net] bits"
                    }
                    take )
                    if {[dict exists $pins [string toupper $pin]]} {
                        fail "$where: pin $pin of $name is connected twice"
                    }
                    dict set pins [string toupper $pin] [lindex $net 0]
                    if {[at ,]} {take ,}
                }
                take )
                take {;}
                lappend instances [list $cell $name $pins $where]
            }
        }
    }
    foreach port $declared_ports {
        if {![dict exists $widths $port]} {
            fail "port $port has no direction"
        }
    }
    return [list $module $declared_ports $instances]
}

proc bits_of {name} {
    global widths
    lassign [dict get $widths $name] msb lsb
    if {$msb eq ""} {
        return [list $name]
    }
    set list {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set index $msb} {1} {incr index $step} {
        lappend list "$name\[$index\]"
        if {$index == $lsb} break
    }
    return $list
}

proc main {arguments} {
    global tokens cursor port_bits default_ports

    set ports $default_ports
    set outputs [dict create]
    while {[string match -* [lindex $arguments 0]]} {
        switch -- [lindex $arguments 0] {
            -ports {set ports [lindex $arguments 1]}
            -outputs {set outputs [read_outputs [lindex $arguments 1]]}
            default {fail "unknown option [lindex $arguments 0]"}
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 3} {
        fail "usage: tclsh scripts/netlist.tcl ?-ports LIST? ?-outputs KIT.v? MAPPED.v KIT.spice OUT.sp"
    }
    lassign $arguments verilog kit output

    set kit_pins [read_kit $kit]
    set tokens [tokenize [read_text $verilog]]
    set cursor 0
    if {[llength $tokens] == 0 || [lindex [peek] 1] ne "module"} {
        fail "$verilog does not start with a module"
    }
    lassign [parse_module] module declared_ports instances
    if {$cursor != [llength $tokens]} {
        fail "[here]: text after endmodule"
    }

    # node names, ports first
    set names [dict create]
    set used [dict create vdd 1 vss 1]
    foreach bit [dict keys $port_bits] {
        if {[root $bit] ne $bit} {
            fail "port bit $bit is tied to a constant"
        }
        set node [node_name $bit]
        if {[lsearch -exact $ports $node] < 0} {
            fail "port bit $bit ($node) is not in the port order"
        }
        if {[dict exists $used $node]} {
            fail "port bit $bit maps to $node twice"
        }
        dict set names $bit $node
        dict set used $node 1
    }
    foreach node $ports {
        if {![dict exists $used $node]} {
            fail "port $node is not in $verilog"
        }
    }

    set lines {}
    set counts [dict create]
    set instance_names [dict create]
    foreach instance $instances {
        lassign $instance cell name pins where
        set cell [string tolower $cell]
        if {![dict exists $kit_pins $cell]} {
            fail "$where: unknown cell $cell"
        }
        set order [dict get $kit_pins $cell]
        foreach pin [dict keys $pins] {
            if {$pin in {VDD VSS} || [lsearch -exact $order $pin] < 0} {
                fail "$where: $cell has no signal pin $pin"
            }
        }
        set nodes {}
        foreach pin $order {
            if {$pin eq "VDD" || $pin eq "VSS"} {
                lappend nodes [string tolower $pin]
                continue
            }
            # The clock tree's dummy loads leave their outputs open, which the kit's Verilog allows.
            if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                if {![dict exists $outputs $cell] || [lsearch -exact [dict get $outputs $cell] $pin] < 0} {
                    if {[dict exists $pins $pin]} {
                        fail "$where: pin $pin of $name is left unconnected"
                    }
                    fail "$where: pin $pin of $name ($cell) is left unconnected"
                }
                set node [node_name "open_${name}_$pin"]
                if {[dict exists $used $node]} {
                    fail "$where: open pin $pin of $name maps to $node twice"
                }
                dict set used $node 1
                lappend nodes $node
                continue
            }
            set bit [root [dict get $pins $pin]]
            if {$bit eq "'1"} {
                set node vdd
            } elseif {$bit eq "'0"} {
                set node vss
            } elseif {[dict exists $names $bit]} {
                set node [dict get $names $bit]
            } else {
                set node [node_name $bit]
                set base $node
                for {set suffix 1} {[dict exists $used $node]} {incr suffix} {
                    set node ${base}_$suffix
                }
                dict set names $bit $node
                dict set used $node 1
            }
            lappend nodes $node
        }
        set instance_name [node_name $name x]
        if {[dict exists $instance_names $instance_name]} {
            fail "$where: instance name $instance_name is used twice"
        }
        dict set instance_names $instance_name 1
        lappend lines [wrap [concat $instance_name $nodes $cell]]
        dict incr counts $cell
    }

    set channel [open $output w]
    puts $channel [wrap [concat .subckt [string tolower $module] $ports vdd vss]]
    puts $channel [join $lines "\n"]
    puts $channel ".ends"
    close $channel

    foreach cell [lsort [dict keys $counts]] {
        puts "$cell [dict get $counts $cell]"
    }
}

# continuation lines for long cards
proc wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines "\n"]
}

if {[catch {main $argv} message]} {
    puts stderr "netlist: $message"
    exit 1
}
