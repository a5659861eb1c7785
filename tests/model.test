package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]
set cases [file join $root tests cases]

# figures

test figures-1 {name = number lines, other lines ignored} -body {
    model::figures "Note: something\nt_bl_ns = 0.285685\n  e_q_pj=2.88e-02 \nx = 1 = 2\n"
} -result {t_bl_ns 0.285685 e_q_pj 2.88e-02}

test figures-2 {a figure without a number fails} -body {
    model::figures "t_sa_ns = failed\n"
} -returnCodes error -match glob -result {figure t_sa_ns has no numeric value*}

test figures-3 {nan fails} -body {
    model::figures "t_sa_ns = nan\n"
} -returnCodes error -match glob -result {figure t_sa_ns*}

test require-1 {a missing figure fails} -body {
    model::require {a 1} {a b} "the bench"
} -returnCodes error -result {the bench printed no figure b}

# deck composition

test compose-1 {header, netlist, absolute includes and a replaced .param} -body {
    set text [model::compose [file join $cases model_bench.sp] /h/header.sp /n/netlist.sp {develop 2.1n}]
    split [string trimright $text \n] \n
} -result [list "Small bench for the deck composer" ".include /h/header.sp" ".include /n/netlist.sp" \
    ".param cq=20f develop=2.1n width=1.3n" ".include [file join $cases fixture.sp]" \
    ".include [file join $root tests spice array.sp]" "vdd vdd 0 {vdd}" ".end"]

test compose-2 {a .param that the bench lacks fails} -body {
    model::compose [file join $cases model_bench.sp] h n {period 4n}
} -returnCodes error -match glob -result {*has no .param period*}

test compose-3 {a missing bench fails} -body {
    model::compose [file join $cases no_such_bench.sp] h n
} -returnCodes error -match glob -result {bench deck*cannot be read}

# parameter file

proc all_figures {value} {
    set result {}
    foreach {parameter figure} $model::parameters {
        lappend result $figure $value
    }
    return $result
}

test parameters-1 {every parameter written with its value} -body {
    set figures [all_figures 0.5]
    dict set figures t_sa_ns 0.12216
    set text [model::parameter_file $figures tt_1p20V_27C]
    list [llength [regexp -all -inline {localparam real} $text]] \
        [regexp -inline {T_SA_NS\s+= \S+} $text] [regexp -inline {E_Q_PJ\s+= \S+} $text]
} -result {18 {{T_SA_NS       = 0.1222;}} {{E_Q_PJ        = 0.5000;}}}

test parameters-2 {a missing figure fails} -body {
    set figures [all_figures 0.5]
    dict unset figures t_c2_ns
    model::parameter_file $figures tt
} -returnCodes error -result {no figure t_c2_ns for T_C2_NS}

test parameters-3 {a negative delay fails} -body {
    set figures [all_figures 0.5]
    dict set figures t_wl_on_ns -0.3
    model::parameter_file $figures tt
} -returnCodes error -match glob -result {t_wl_on_ns is -0.3*}

# comparison

test error-1 {model 10% slow} -body {
    format %.3f [model::error_pct 3.3 3.0]
} -result 10.000

test error-2 {model slow and fast give their own errors, against the transistors} -body {
    list [format %.3f [model::error_pct 3.0 2.5]] [format %.3f [model::error_pct 2.5 3.0]]
} -result {20.000 16.667}

test error-3 {a transistor figure of zero fails} -body {
    model::error_pct 3.0 0
} -returnCodes error -match glob -result {*must be positive}

test error-4 {a garbled figure fails} -body {
    model::error_pct 3.0 abc
} -returnCodes error -match glob -result {cannot compare*}

# model vectors

test vectors-1 {clock and every cycle with address and data} -body {
    model::vectors [file join $cases model.pat]
} -result "clock 4.4 2.0\nreset 0 0\nidle 0 0\nwrite 60 10\nread 60 0\n"

test vectors-2 {a garbled pattern fails} -body {
    model::vectors [makeFile "read 99" garbled.pat]
} -cleanup {
    removeFile garbled.pat
} -returnCodes error -match glob -result {*address '99'*}

# one figure of a run log

source [file join $root scripts figure.tcl]

test figure-1 {the named figure of a log} -body {
    figure_of [makeFile "strike_delay_ps = 532.4\nupsets = 0\n" strike.log] strike_delay_ps
} -cleanup {
    removeFile strike.log
} -result 532.4

test figure-2 {a log without the figure fails} -body {
    figure_of [makeFile "upsets = 0\n" strike.log] strike_delay_ps
} -cleanup {
    removeFile strike.log
} -returnCodes error -match glob -result {*printed no figure strike_delay_ps}

test figure-3 {a missing log fails} -body {
    figure_of [file join $cases no_such.log] strike_delay_ps
} -returnCodes error -match glob -result {run log*cannot be read}

cleanupTests
