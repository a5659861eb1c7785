package require tcltest
namespace import ::tcltest::*

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] netlist_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts netlist.tcl]
set cases [file join $root tests cases]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set small_ports "clk rst_n en a0 a1 y q0 q1"

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# run the netlister, return its output or "failed: message"
proc netlist {args} {
    global script
    if {[catch {exec [info nameofexecutable] $script {*}$args} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return "failed without exit status: $message"
        }
        return "failed: $message"
    }
    return $message
}

# netlist a module written here, with the small port order
proc netlist_text {text {ports ""}} {
    global kit small_ports
    if {$ports eq ""} {set ports $small_ports}
    set input [makeFile $text case.v]
    set output [makeFile {} case.sp]
    return [netlist -ports $ports $input $kit $output]
}

set header "module tiny(A, CLK, RST_N, EN, Y, Q);\n input \[1:0\] A;\n input CLK;\n input RST_N;\n input EN;\n output Y;\n output \[1:0\] Q;\n"

# known answers

test small-lines {x lines of a small netlist in the kit's pin order} -body {
    set output [makeFile {} small.sp]
    netlist -ports $small_ports [file join $cases netlist_small.v] $kit $output
    read_file $output
} -result [read_file [file join $cases netlist_small.sp]]

test small-cells {list of kit cells used} -body {
    set output [makeFile {} small.sp]
    netlist -ports $small_ports [file join $cases netlist_small.v] $kit $output
} -result "sg13g2_a21oi_1 1\nsg13g2_dfrbp_1 2\nsg13g2_inv_1 1"

test flop-order {flip-flop pins follow the kit, whatever the netlist order} -body {
    netlist_text "$header wire w;\n sg13g2_dfrbp_1 f (.Q_N(w), .D(EN), .RESET_B(A\[1\]), .CLK(CLK), .Q(Q\[0\]));\n sg13g2_inv_1 i (.A(RST_N), .Y(Q\[1\]));\n sg13g2_inv_1 j (.A(A\[0\]), .Y(Y));\nendmodule\n"
    lindex [split [read_file [file join [temporaryDirectory] case.sp]] "\n"] 1
} -result "xf q0 w clk en a1 vdd vss sg13g2_dfrbp_1"

test swapped-inputs {a swapped pair of inputs stays swapped} -body {
    netlist_text "$header sg13g2_a21oi_1 g (.A1(A\[1\]), .A2(A\[0\]), .B1(EN), .Y(Y));\n sg13g2_inv_1 i (.A(CLK), .Y(Q\[0\]));\n sg13g2_inv_1 j (.A(RST_N), .Y(Q\[1\]));\nendmodule\n"
    lindex [split [read_file [file join [temporaryDirectory] case.sp]] "\n"] 1
} -match regexp -result {^xg y a1 a0 en vdd vss sg13g2_a21oi_1$}

test constants {constants become the supplies} -body {
    netlist_text "$header sg13g2_a21oi_1 g (.A1(1'b0), .A2(A\[0\]), .B1(1'b1), .Y(Y));\n sg13g2_inv_1 i (.A(A\[1\]), .Y(Q\[0\]));\n sg13g2_inv_1 j (.A(EN), .Y(Q\[1\]));\n sg13g2_inv_1 k (.A(CLK), .Y(RST_N));\nendmodule\n"
    lindex [split [read_file [file join [temporaryDirectory] case.sp]] "\n"] 1
} -result "xg y vss a0 vdd vdd vss sg13g2_a21oi_1"

test continuation {a long port list wraps into continuation lines} -body {
    set ports {}
    for {set index 0} {$index < 40} {incr index} {
        lappend ports in$index
    }
    netlist_text "module wide(IN);\n input \[39:0\] IN;\n sg13g2_inv_1 i (.A(IN\[0\]), .Y(IN\[1\]));\nendmodule\n" $ports
    set lines [split [string trim [read_file [file join [temporaryDirectory] case.sp]]] "\n"]
    set header_lines [lrange $lines 0 end-2]
    set words {}
    set long 0
    foreach line $header_lines {
        if {[string length $line] > 100} {incr long}
        lappend words {*}[string trimleft $line +]
    }
    list [llength $header_lines] $long [string index [lindex $header_lines 1] 0] [expr {$words eq [concat .subckt wide $ports vdd vss]}]
} -result {3 0 + 1}

test small-kit {pin order read from a hand-written kit file with a continuation line} -body {
    set input [makeFile "module m(A, Y);\n input A;\n output Y;\n wire w;\n sg13g2_nand2_1 n (.B(A), .A(w), .Y(Y));\n sg13g2_inv_1 i (.A(A), .Y(w));\nendmodule\n" case.v]
    set output [makeFile {} case.sp]
    netlist -ports "a y" $input [file join $cases netlist_kit.spice] $output
    read_file $output
} -result ".subckt m a y vdd vss\nxn y w a vdd vss sg13g2_nand2_1\nxi w a vdd vss sg13g2_inv_1\n.ends\n"

# inputs that must fail

test missing-verilog {a missing netlist fails} -body {
    netlist -ports $small_ports [file join $cases no_such_file.v] $kit [makeFile {} case.sp]
} -match glob -result "failed: netlist: cannot read *no_such_file.v"

test missing-kit {a missing kit file fails} -body {
    netlist -ports $small_ports [file join $cases netlist_small.v] [file join $cases no_such_kit.spice] [makeFile {} case.sp]
} -match glob -result "failed: netlist: cannot read *no_such_kit.spice"

test empty-kit {a kit file with no subcircuit fails} -body {
    netlist -ports $small_ports [file join $cases netlist_small.v] [makeFile "* nothing\n" kit.spice] [makeFile {} case.sp]
} -match glob -result "failed: netlist: no .subckt found in *"

test unknown-cell {a cell the kit lacks fails} -body {
    netlist_text "$header sg13g2_inv_99 i (.A(EN), .Y(Y));\nendmodule\n"
} -result "failed: netlist: line 8: unknown cell sg13g2_inv_99"

test comment-lines {line numbers count the lines of a block comment} -body {
    netlist_text "$header /* two\n lines */\n sg13g2_inv_99 i (.A(EN), .Y(Y));\nendmodule\n"
} -result "failed: netlist: line 10: unknown cell sg13g2_inv_99"

test foreign-pin {a pin the kit cell lacks fails} -body {
    netlist_text "$header sg13g2_inv_1 i (.A(EN), .Z(Y));\nendmodule\n"
} -result "failed: netlist: line 8: sg13g2_inv_1 has no signal pin Z"

test open-pin {a kit pin left out fails} -body {
    netlist_text "$header sg13g2_a21oi_1 g (.A1(EN), .A2(CLK), .Y(Y));\nendmodule\n"
} -result "failed: netlist: line 8: pin B1 of g (sg13g2_a21oi_1) is left unconnected"

test empty-pin {an empty connection fails} -body {
    netlist_text "$header sg13g2_dfrbp_1 f (.Q(Y), .Q_N(), .D(EN), .CLK(CLK), .RESET_B(RST_N));\nendmodule\n"
} -result "failed: netlist: line 8: pin Q_N of f is left unconnected"

test unparsed {behavioural code fails} -body {
    netlist_text "$header always @(posedge CLK) Y <= EN;\nendmodule\n"
} -match glob -result "failed: netlist: line 8: *"

test truncated {a netlist cut short fails} -body {
    netlist_text "$header sg13g2_inv_1 i (.A(EN), .Y(Y));\n"
} -result "failed: netlist: unexpected end of file"

test unknown-constant {an x constant fails} -body {
    netlist_text "$header sg13g2_inv_1 i (.A(1'bx), .Y(Y));\nendmodule\n"
} -match glob -result "failed: netlist: line 8: constant *"

test undeclared {an undeclared net fails} -body {
    netlist_text "$header sg13g2_inv_1 i (.A(EN), .Y(nowhere));\nendmodule\n"
} -result "failed: netlist: line 8: undeclared net nowhere"

test joined-ports {an assign between two ports fails} -body {
    netlist_text "$header assign Y = EN;\nendmodule\n"
} -match glob -result "failed: netlist: line 8: assign joins *"

test port-order {a port missing from the order fails} -body {
    netlist_text "$header sg13g2_inv_1 i (.A(EN), .Y(Y));\nendmodule\n" "clk rst_n en a0 a1 y q0"
} -match glob -result "failed: netlist: port bit Q\\\[1\\\] (q1) is not in the port order"

test extra-port {a port in the order but not in the netlist fails} -body {
    netlist_text "$header sg13g2_inv_1 i (.A(EN), .Y(Y));\nendmodule\n" "clk rst_n en a0 a1 y q0 q1 oe"
} -result "failed: netlist: port oe is not in [file join [temporaryDirectory] case.v]"

# open outputs of the flow's clock-tree loads
set kit_verilog [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]

proc netlist_outputs {text} {
    global kit kit_verilog small_ports
    set input [makeFile $text case.v]
    set output [makeFile {} case.sp]
    return [netlist -ports $small_ports -outputs $kit_verilog $input $kit $output]
}

test open-output {an output the kit declares may be left out and gets its own node} -body {
    netlist_outputs "$header sg13g2_inv_2 load (.A(CLK));\n sg13g2_buf_2 loadb (.A(EN), .X());\n sg13g2_inv_1 i (.A(A\[0\]), .Y(Y));\n sg13g2_inv_1 j (.A(A\[1\]), .Y(Q\[0\]));\n sg13g2_inv_1 k (.A(RST_N), .Y(Q\[1\]));\nendmodule\n"
    lrange [split [read_file [file join [temporaryDirectory] case.sp]] "\n"] 1 2
} -result [list "xload open_load_y clk vdd vss sg13g2_inv_2" "xloadb open_loadb_x en vdd vss sg13g2_buf_2"]

test open-input {an input left out still fails with the kit's outputs known} -body {
    netlist_outputs "$header sg13g2_a21oi_1 g (.A1(EN), .A2(CLK), .Y(Y));\nendmodule\n"
} -result "failed: netlist: line 8: pin B1 of g (sg13g2_a21oi_1) is left unconnected"

test open-input-empty {an empty input connection still fails with the kit's outputs known} -body {
    netlist_outputs "$header sg13g2_a21oi_1 g (.A1(EN), .A2(CLK), .B1(), .Y(Y));\nendmodule\n"
} -result "failed: netlist: line 8: pin B1 of g is left unconnected"

test outputs-missing {a missing kit Verilog file fails} -body {
    netlist -outputs [file join [temporaryDirectory] nokit.v] [file join $cases netlist_small.v] $kit [makeFile {} small.sp]
} -match glob -result "failed: netlist: cannot read *nokit.v"

test unknown-option {an unknown option fails} -body {
    netlist -inputs $kit_verilog [file join $cases netlist_small.v] $kit [makeFile {} small.sp]
} -result "failed: netlist: unknown option -inputs"

test arguments {a missing argument fails} -body {
    netlist [file join $cases netlist_small.v] $kit
} -match glob -result "failed: netlist: usage: *"

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
