package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts results.tcl]
source $script

set given [file join $root tests cases]
set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set cases [file join $scratch results_test_[pid]]
file mkdir $cases

# A report is read from a run's tree, with its values beside it and its
# configuration under signoff/, so each case lays out such a tree.
proc make_run {case name report values config {limits ""}} {
    global cases given
    set tree [file join $cases $case]
    set folder [file join $tree build signoff $name]
    file mkdir [file join $folder spec] [file join $tree signoff]
    if {$report ne ""} {
        file copy -force [file join $given $report] [file join $folder report.json]
    }
    file copy -force [file join $given $values] [file join $folder spec values.csv]
    file copy -force [file join $given $config] [file join $tree signoff $name.toml]
    if {$limits ne ""} {
        file copy -force [file join $given $limits] [file join $tree signoff $name.limits.toml]
    }
    return [file join $folder report.json]
}

# the two ends of a 3sigma statistic, in both orders
foreach {number first second} {1 135.5 211.0 2 211.0 135.5} {
    test sigma-ends-$number "mean less and mean plus three sigma named apart, case $number" -body {
        set path [file join $cases sigma_$number.csv]
        set channel [open $path w]
        puts $channel "row,where,value,unit,netlist"
        puts $channel "read_snm,\"fs_1p32V_125C, 3sigma of 25 samples\",$first,mV,schematic"
        puts $channel "read_snm,\"fs_1p32V_125C, 3sigma of 25 samples\",$second,mV,schematic"
        close $channel
        lmap entry [dict get [results::read_values $path] read_snm] {list [dict get $entry where] [dict get $entry value]}
    } -result [expr {$first < $second
        ? [list [list "fs_1p32V_125C, mean less three sigma of 25 samples" $first] [list "fs_1p32V_125C, mean plus three sigma of 25 samples" $second]]
        : [list [list "fs_1p32V_125C, mean plus three sigma of 25 samples" $first] [list "fs_1p32V_125C, mean less three sigma of 25 samples" $second]]}]
}

test sigma-three {three values at one place fail} -body {
    set path [file join $cases sigma_three.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    foreach value {1 2 3} {
        puts $channel "read_snm,\"fs_1p32V_125C, 3sigma of 25 samples\",$value,mV,schematic"
    }
    close $channel
    results::read_values $path
} -returnCodes error -match glob -result "*gives row read_snm 3 values*"

set vouchram [make_run base vouchram results_vouchram.json results_vouchram.csv results_vouchram.toml results_vouchram.limits.toml]
set readpath [make_run base readpath results_readpath.json results_readpath.csv results_readpath.toml]

# figure, limit, margin, source and status of one corner of a row
proc line_of {report row where} {
    foreach entry [dict get [results::load $report] rows] {
        if {[dict get $entry name] ne $row} continue
        foreach corner [dict get $entry corners] {
            if {[dict get $corner where] eq $where} {
                return [list [dict get $corner figure] [dict get $entry limit] [dict get $corner margin] \
                    [dict get $entry source] [dict get $corner status]]
            }
        }
    }
    error "no line of $row at $where"
}

# rows

test rows-1.1 {a max row gives its figure, its limit and a positive margin below the limit} -body {
    line_of $vouchram access_time {ss_1p08V_125C cq=2e-14}
} -result {{3.2514 ns} {at most 4 ns} {0.74864 ns} {macro, read path extracted} met}

test rows-1.2 {a min row gives a positive margin above the limit} -body {
    line_of $vouchram pair_spacing tt_1p20V_27C
} -result {{14.526 um} {at least 4 um} {10.526 um} {drawn layout} met}

test rows-1.3 {a corner over a max limit is missed with a negative margin, and the others are met} -body {
    list [line_of $vouchram hardening_penalty {sf_1p08V_m40C cq=2e-14}] \
        [lindex [line_of $vouchram hardening_penalty {tt_1p20V_27C cq=2e-14}] end]
} -result {{{210.5 ps} {at most 200 ps} {-10.5 ps} {one bit, read path extracted} missed} met}

test rows-1.4 {a pending row that signoff could not judge is marked, and its text is kept} -body {
    set entry [lsearch -inline -index 1 [dict get [results::load $vouchram] rows] read_energy]
    list [line_of $vouchram read_energy {tt_1p20V_27C cq=2e-14}] [dict get $entry said]
} -result {{{2.3207 pJ} {at most 1.2 pJ} {-1.1207 pJ} {macro, read path extracted} {missed, error, pending}} {out_of_reach of read_energy: there is no file first cut}}

test rows-1.5 {a stretch row is marked at every corner} -body {
    list [lindex [line_of $vouchram strike_200fc {sf_1p08V_m40C cq=2e-14 qstrike=2e-13}] end] \
        [lindex [line_of $vouchram strike_200fc {tt_1p20V_27C cq=2e-14 qstrike=2e-13}] end]
} -result {{missed, stretch} {met, stretch}}

test rows-1.6 {rows follow the configuration, included rows first, and every corner is listed} -body {
    lmap entry [dict get [results::load $vouchram] rows] {
        list [dict get $entry name] [llength [dict get $entry corners]]
    }
} -result {{strike_200fc 3} {access_time 1} {hardening_penalty 3} {read_energy 1} {pair_spacing 1}}

test rows-1.7 {an extracted layout is taken from the report, not from the bench table} -body {
    line_of $readpath hardening_penalty {ss_1p08V_125C cq=2e-14}
} -result {{148.06 ps} {at most 200 ps} {51.937 ps} {extracted layout} met}

test rows-1.8 {a stretch row with no limit is measured, with no margin} -body {
    set report [make_run measured vouchram results_vouchram.json results_vouchram.csv results_vouchram.toml results_vouchram.limits.toml]
    set tree [file dirname [file dirname [file dirname [file dirname $report]]]]
    # signoff takes the first value as the figure of a row with no limit
    foreach {path changes} [list \
            $report {"missed on the schematic: 4 (at most 0)" "measured on the schematic: 0 (no limit)" "\"spec.strike_200fc\": 4.0" "\"spec.strike_200fc\": 0.0"} \
            [file join $tree signoff vouchram.limits.toml] {"figure = \"strike.upsets\"\nmax = 0" "figure = \"strike.upsets\""}] {
        set text [read_text $path "case"]
        set channel [open $path w]
        puts -nonewline $channel [string map $changes $text]
        close $channel
    }
    line_of $report strike_200fc {sf_1p08V_m40C cq=2e-14 qstrike=2e-13}
} -result {4 {no limit} {no limit} {one bit, read path extracted} {measured, stretch}}

# faults and other checks

test faults-2.1 {faults are caught or not caught as the report says} -body {
    lmap fault [dict get [results::load $vouchram] faults] {lrange $fault 0 1}
} -result {{layout_pair_spacing caught} {dice_port_narrow {not caught}}}

test faults-2.2 {a configuration with no fault says so from the report's note} -body {
    dict get [results::load $readpath] fault_note
} -result {no [[fault]] is listed for this run}

test checks-2.3 {items of other checks and figures outside the rows are kept} -body {
    set configuration [results::load $readpath]
    list [dict get $configuration checks] [dict get $configuration others]
} -result {{{lvs readpath pass {104 devices and 7 ports match} 0} {spec corners pass {tt_1p20V_27C, ss_1p08V_125C} 0}} {{readpath.area_um2 = 1181.2}}}

# the written file

test write-3.1 {the command writes a generated mark, the run in the heading and the list tables} -body {
    set output [file join $cases results.rst]
    exec [info nameofexecutable] $script $output "CI run of 1234567" $vouchram $readpath
    set lines [split [read_text $output "output"] \n]
    list [string match ".. Generated by scripts/results.tcl *$vouchram*$readpath*" [lindex $lines 0]] \
        [lindex $lines 2] \
        [expr {[lsearch $lines "   * - hardening_penalty"] >= 0}] \
        [expr {[lsearch $lines {     - missed, error, pending}] >= 0}]
} -result {1 {.. rubric:: Results of the CI run of 1234567} 1 1}

test write-3.2 {markup in report text is escaped} -body {
    results::escape {a *b* `c` d|e name_ x_y}
} -result {a \*b\* \`c\` d\|e name\_ x_y}

# inputs that must fail

test fail-4.1 {a missing report fails with a non-zero exit and writes nothing} -body {
    set output [file join $cases missing.rst]
    set missing [make_run missing vouchram "" results_vouchram.csv results_vouchram.toml results_vouchram.limits.toml]
    list [catch {exec [info nameofexecutable] $script $output "CI run of 1234567" $missing} message] \
        [string match "*report '*report.json' cannot be read*" $message] [file exists $output]
} -result {1 1 0}

test fail-4.2 {a garbled report fails} -body {
    set garbled [make_run garbled vouchram results_garbled.json results_vouchram.csv results_vouchram.toml results_vouchram.limits.toml]
    list [catch {results::load $garbled} message] [string match "report '*' is no JSON: *" $message]
} -result {1 1}

test fail-4.3 {a row missing its figure fails} -body {
    set report [make_run no_figure vouchram results_no_figure.json results_vouchram.csv results_vouchram.toml results_vouchram.limits.toml]
    list [catch {results::load $report} message] $message
} -result [list 1 "row access_time of report '[file join $cases no_figure build signoff vouchram report.json]' has no figure"]

test fail-4.4 {a row from a bench that has no source fails} -body {
    set report [make_run unknown_bench vouchram results_vouchram.json results_vouchram.csv results_vouchram.toml results_unknown_bench.limits.toml]
    list [catch {results::load $report} message] [string match "row access_time of report '*' comes from bench access_fast, which has no source*" $message]
} -result {1 1}

test fail-4.5 {a run with no name fails} -body {
    list [catch {results::render "" [list $vouchram]} message] $message
} -result {1 {the run is not named (RUN="CI run of COMMIT")}}

test fail-4.6 {a report outside a run's tree fails} -body {
    list [catch {results::load [file join $given results_vouchram.json]} message] \
        [string match "*does not stand at ROOT/build/signoff/vouchram/report.json" $message]
} -result {1 1}

test fail-4.7 {values whose worst is not the report's figure fail} -body {
    set report [make_run disagree readpath results_readpath.json results_readpath.csv results_readpath.toml]
    set path [file join [file dirname $report] spec values.csv]
    set channel [open $path a]
    puts $channel "hardening_penalty,ff_1p32V_m40C cq=2e-14,250.0,ps,layout"
    close $channel
    list [catch {results::load $report} message] [string match "*has the figure 148.063, but the worst of * is 250.0" $message]
} -result {1 1}

test fail-4.8 {a report with a row that its configuration lacks fails} -body {
    set report [make_run other_configuration vouchram results_vouchram.json results_vouchram.csv results_readpath.toml]
    list [catch {results::load $report} message] [string match "report '*' has the figure spec.strike_200fc, but '*vouchram.toml' has no row strike_200fc" $message]
} -result {1 1}

file delete -force $cases
cleanupTests
