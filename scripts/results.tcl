# tclsh scripts/results.tcl OUTPUT RUN REPORT...: the results table of a signoff run, as reStructuredText
package require json
package require csv
source [file join [file dirname [info script]] textfile.tcl]

namespace eval results {
    # Source of a figure by bench, used only where the report does not say
    # whether the figure came from an extracted layout.
    variable sources {
        readback     {macro, read path extracted}
        access       {macro, read path extracted}
        energy       {macro, read path extracted}
        leakage      {macro, read path extracted}
        penalty      {one bit, read path extracted}
        strike       {one bit, read path extracted}
        strike_sweep {one bit, read path extracted}
        model_read   {one bit, read path extracted}
        offset       schematic
        cell         {schematic bit cell}
        spacing      {drawn layout}
        model        {model against the transistors}
        seq_bench    {logic simulation}
        seq_reset    {logic simulation}
        seq_flow     {OpenROAD flow}
    }
}

# configuration of a run

# Only the keys that the table needs are read: include at the top level, and
# name, figure, min, max, unit and stretch of each [[spec]] row. Every other
# line, multi-line values included, is passed over.
proc results::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $text -> body]} {
        return [string map {\\\" \" \\\\ \\} $body]
    }
    if {[regexp {^(true|false)\s*(?:#.*)?$} $text -> word]} {
        return $word
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?)\s*(?:#.*)?$} $text -> number]} {
        return [string map {_ {}} $number]
    }
    if {[regexp {^\[(.*)\]\s*(?:#.*)?$} $text -> body]} {
        set items {}
        foreach item [split $body ,] {
            if {[string trim $item] ne ""} {
                lappend items [toml_value $item $where]
            }
        }
        return $items
    }
    error "$where is no string, number, boolean or one-line list: $text"
}

proc results::spec_rows {root path} {
    set rows {}
    set row {}
    set table ""
    set number 0
    foreach line [split [read_text $path "configuration"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]\s*(?:#.*)?$} $line -> table]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [expr {$table eq "spec" ? [dict create where "the \[\[spec\]\] row at line $number of '$path'"] : {}}]
            continue
        }
        if {[regexp {^\[\s*([\w.-]+)\s*\]\s*(?:#.*)?$} $line -> table]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key text]} continue
        set where "line $number of '$path'"
        if {$table eq "" && $key eq "include"} {
            foreach included [toml_value $text $where] {
                lappend rows {*}[spec_rows $root [file join $root $included]]
            }
        } elseif {$table eq "spec" && $key in {name figure min max unit stretch}} {
            dict set row $key [toml_value $text $where]
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }

    foreach row $rows {
        set where [dict get $row where]
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "$where has no name or no figure"
        }
        if {![regexp {^[^.]+\..+$} [dict get $row figure]]} {
            error "$where writes its figure as '[dict get $row figure]', not as BENCH.NAME"
        }
        foreach bar {min max} {
            if {[dict exists $row $bar] && ![string is double -strict [dict get $row $bar]]} {
                error "$where has a $bar that is no number"
            }
        }
        if {![limited $row] && ![string is true -strict [dict_or $row stretch false]]} {
            error "$where has neither min nor max, and is no stretch row"
        }
    }
    return $rows
}

# the configuration that the run of a report used, by the report's place
proc results::configuration {path name} {
    set folder [file dirname [file normalize $path]]
    if {[file tail $folder] ne $name || [file tail [file dirname $folder]] ne "signoff"
            || [file tail [file dirname [file dirname $folder]]] ne "build"} {
        error "report '$path' of $name does not stand at ROOT/build/signoff/$name/report.json"
    }
    set root [file dirname [file dirname [file dirname $folder]]]
    return [list $root [file join $root signoff $name.toml]]
}

proc results::dict_or {dictionary key fallback} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $fallback
}

# report and per-corner values

proc results::read_report {path} {
    set text [read_text $path "report"]
    if {[catch {json::json2dict $text} report]} {
        error "report '$path' is no JSON: $report"
    }
    if {[catch {dict size $report}]} {
        error "report '$path' holds no JSON object"
    }
    foreach key {name verdict not_run figures checks} {
        if {![dict exists $report $key]} {
            error "report '$path' has no $key"
        }
    }
    if {![dict exists $report checks spec items] || ![dict exists $report checks spec notes]} {
        error "report '$path' has no spec check with items and notes"
    }
    return $report
}

proc results::read_values {path} {
    set lines [split [string trimright [read_text $path "table of values"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "'$path' does not begin with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "line $number of '$path' is no row of values: $line"
        }
        lassign $fields row where value unit netlist
        dict lappend values $row [dict create where $where value $value unit $unit netlist $netlist]
    }

    # A 3sigma statistic comes as two values of one place, the mean less and
    # the mean plus three sigma, which the table names apart.
    dict for {row list} $values {
        set at {}
        foreach entry $list {
            dict lappend at [dict get $entry where] [dict get $entry value]
        }
        set named {}
        foreach entry $list {
            set where [dict get $entry where]
            set twins [dict get $at $where]
            if {[llength $twins] == 2 && [string match "*3sigma*" $where]} {
                set end [expr {[dict get $entry value] == min([lindex $twins 0], [lindex $twins 1]) ? "mean less" : "mean plus"}]
                dict set entry where [string map [list 3sigma "$end three sigma"] $where]
            } elseif {[llength $twins] > 1} {
                error "'$path' gives row $row [llength $twins] values at $where"
            }
            lappend named $entry
        }
        dict set values $row $named
    }
    return $values
}

# limits and margins, as signoff takes them

proc results::limited {row} {
    return [expr {[dict exists $row min] || [dict exists $row max]}]
}

proc results::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc results::number {value} {
    set text [format %.5g $value]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc results::with_unit {value unit} {
    return [string trim "[number $value] $unit"]
}

proc results::limit_text {row} {
    set unit [dict_or $row unit ""]
    set parts {}
    foreach {bar word} {min "at least" max "at most"} {
        if {[dict exists $row $bar]} {
            lappend parts "$word [with_unit [dict get $row $bar] $unit]"
        }
    }
    if {![llength $parts]} {
        return "no limit"
    }
    return [join $parts ", "]
}

# The limits that signoff prints in a row's text must be those of the
# configuration, so that a report from another configuration is refused.
proc results::check_limits {row text where} {
    if {![regexp {\((at (?:least|most) [^)]*)\)} $text -> printed]} {
        return
    }
    set found {}
    foreach {-> word bar} [regexp -all -inline {at (least|most) ([-+0-9.eE]+)} $printed] {
        dict set found [expr {$word eq "least" ? "min" : "max"}] $bar
    }
    foreach bar {min max} {
        set given [dict exists $row $bar]
        if {$given != [dict exists $found $bar]
                || ($given && abs([dict get $row $bar] - [dict get $found $bar]) > 1e-6 * max(1.0, abs([dict get $row $bar])))} {
            error "$where gives the limit ($printed), but the configuration gives '[limit_text $row]'"
        }
    }
}

proc results::source {row report values path} {
    variable sources
    set name [dict get $row name]
    if {[dict exists $report figures spec.$name.schematic]} {
        return schematic
    }
    set netlists [lsort -unique [lmap value $values {dict get $value netlist}]]
    if {$netlists eq "layout"} {
        return "extracted layout"
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $sources $bench]} {
        error "row $name of report '$path' comes from bench $bench, which has no source in the table of scripts/results.tcl"
    }
    return [dict get $sources $bench]
}

# one configuration's results

proc results::load {path} {
    set report [read_report $path]
    set name [dict get $report name]
    lassign [configuration $path $name] root config
    set rows [spec_rows $root $config]
    set values_path [file join [file dirname $path] spec values.csv]
    set values [read_values $values_path]
    set items {}
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set notes [dict get $report checks spec notes]

    # a report of another configuration has rows that this one lacks
    set row_names [lmap row $rows {dict get $row name}]
    foreach key [dict keys [dict get $report figures] spec.*] {
        regexp {^spec\.(.*?)(?:\.schematic)?$} $key -> row_name
        if {$row_name ni $row_names} {
            error "report '$path' has the figure $key, but '$config' has no row $row_name"
        }
    }
    foreach row_name [dict keys $values] {
        if {$row_name ni $row_names} {
            error "'$values_path' has values of $row_name, but '$config' has no such row"
        }
    }

    set results {}
    foreach row $rows {
        set row_name [dict get $row name]
        set where "row $row_name of report '$path'"
        set figure_key spec.$row_name
        if {![dict exists $report figures $figure_key]} {
            set figure_key spec.$row_name.schematic
        }
        if {![dict exists $report figures $figure_key]} {
            error "$where has no figure"
        }
        if {![dict exists $values $row_name]} {
            error "$where has no values in '$values_path'"
        }
        set figure [dict get $report figures $figure_key]
        if {![string is double -strict $figure]} {
            error "$where has the figure '$figure', which is no number"
        }
        set corners [dict get $values $row_name]
        set unit [dict_or $row unit ""]
        foreach corner $corners {
            if {[dict get $corner unit] ne $unit} {
                error "$where is in '[dict get $corner unit]' in '$values_path', but the configuration gives '$unit'"
            }
        }

        # the worst corner must give the report's figure
        set worst [lindex $corners 0]
        foreach corner $corners {
            if {[margin $row [dict get $corner value]] < [margin $row [dict get $worst value]]} {
                set worst $corner
            }
        }
        set worst_value [dict get $worst value]
        if {abs($worst_value - $figure) > 1e-9 * max(1.0, abs($figure))} {
            error "$where has the figure $figure, but the worst of '$values_path' is $worst_value"
        }
        set missed [llength [lmap corner $corners {
            if {[margin $row [dict get $corner value]] >= 0} continue
            set corner
        }]]

        set stretch_notes [lsearch -all -inline -glob $notes "stretch row $row_name, *"]
        set stretch [string is true -strict [dict_or $row stretch false]]
        set marks {}
        set said ""
        if {$stretch} {
            if {[llength $stretch_notes] != 1 || ![regexp {^stretch row [^,]+, ([^:]+): (.*)$} [lindex $stretch_notes 0] -> status text]} {
                error "$where is a stretch row in the configuration, but the report has no note of it"
            }
            set expected [expr {![limited $row] ? "measured" : $missed ? "missed" : "met"}]
            if {![string match "$expected*" $status]} {
                error "$where is '$status' in the report, but $missed corners of '$values_path' miss it"
            }
            check_limits $row $text $where
            lappend marks stretch
        } else {
            if {[llength $stretch_notes]} {
                error "$where is a stretch row in the report, but not in the configuration"
            }
            if {![dict exists $items $row_name]} {
                error "$where has no item in the spec check"
            }
            set item [dict get $items $row_name]
            set status [dict get $item status]
            set text [dict get $item text]
            switch -- $status {
                pass {
                    if {$missed} {
                        error "$where passes, but $missed corners of '$values_path' miss it"
                    }
                }
                fail {
                    if {!$missed} {
                        lappend marks failed
                        set said $text
                    }
                }
                error {
                    lappend marks error
                    set said $text
                }
                default {
                    error "$where has the status '$status'"
                }
            }
            check_limits $row $text $where
            if {[dict exists $item pending]} {
                lappend marks pending
            }
        }

        lappend results [dict create name $row_name limit [limit_text $row] \
            source [source $row $report $corners $path] marks $marks said $said \
            corners [lmap corner $corners {
                set value [dict get $corner value]
                set margin [margin $row $value]
                set word [expr {![limited $row] ? "measured" : $margin >= 0 ? "met" : "missed"}]
                dict create where [dict get $corner where] figure [with_unit $value $unit] \
                    margin [expr {[limited $row] ? [with_unit $margin $unit] : "no limit"}] \
                    status [join [list $word {*}$marks] ", "]
            }]]
    }

    # every spec item that is no row goes with the other checks
    set checks {}
    set idle {}
    dict for {check entry} [dict get $report checks] {
        if {$check eq "faults"} continue
        set check_items [dict_or $entry items {}]
        if {![llength $check_items] && [dict_or $entry status ""] eq "n/a"} {
            lappend idle $check
        }
        foreach item $check_items {
            if {$check eq "spec" && [dict get $item name] in $row_names} continue
            lappend checks [list $check [dict get $item name] [dict get $item status] [dict get $item text] [dict exists $item pending]]
        }
    }

    set faults {}
    set fault_check [dict_or [dict get $report checks] faults {}]
    foreach item [dict_or $fault_check items {}] {
        set status [dict get $item status]
        set text [dict get $item text]
        switch -- $status {
            pass {
                if {![string match "caught by *" $text]} {
                    error "fault [dict get $item name] of report '$path' passes without 'caught by' in its text: $text"
                }
                set result caught
            }
            fail {
                set result "not caught"
            }
            error {
                set result "not caught, error"
            }
            default {
                error "fault [dict get $item name] of report '$path' has the status '$status'"
            }
        }
        if {[dict exists $item pending]} {
            append result ", pending"
        }
        lappend faults [list [dict get $item name] $result $text]
    }
    set fault_note ""
    if {![llength $faults]} {
        set fault_note [lindex [dict_or $fault_check notes {}] 0]
        if {$fault_note eq ""} {
            error "report '$path' lists no fault and says nothing of faults"
        }
    }

    set others {}
    dict for {key value} [dict get $report figures] {
        if {![string match spec.* $key]} {
            lappend others "$key = [number $value]"
        }
    }

    return [dict create name $name verdict [dict get $report verdict] not_run [dict get $report not_run] \
        rows $results checks $checks idle $idle faults $faults fault_note $fault_note others $others]
}

# reStructuredText

# backslashes keep report text from being read as markup
proc results::escape {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    return [regsub -all {_(?=\W|$)} $text {\\_}]
}

proc results::table {caption columns rows} {
    set lines [list ".. list-table:: [escape $caption]" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $columns] {
        set first 1
        foreach cell $row {
            set cell [escape $cell]
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc results::render {run paths} {
    if {[string trim $run] eq ""} {
        error "the run is not named (RUN=\"CI run of COMMIT\")"
    }
    if {![llength $paths]} {
        error "no report is given"
    }
    set configurations [lmap path $paths {load $path}]

    # a rubric, not a section, so that the datasheet's sections stay as they are
    set title "Results of the [string trim $run]"
    set parts [list \
        ".. Generated by scripts/results.tcl (make results) from [join $paths {, }], with spec/values.csv beside each report and the configuration of the same run. Do not edit by hand." \
        "" ".. rubric:: [escape $title]" "" \
        [join [list \
            "Every figure below comes from the [string trim $run], as signoff reported it, at every corner of its row." \
            "The margin is the distance to the limit, so a negative margin is a miss." \
            "A stretch row gates nothing, and a pending row stands in signoff/pending." \
            "The source \"macro, read path extracted\" is the transistor netlist of the macro with the read path extracted from its layout and the rest schematic, and \"one bit, read path extracted\" is the extracted read path of one bit with schematic columns around it."] " "]]

    foreach configuration $configurations {
        set name [dict get $configuration name]
        set sentence "signoff/$name.toml ended SIGNOFF [dict get $configuration verdict]."
        if {[llength [dict get $configuration not_run]]} {
            append sentence " signoff did not run [join [dict get $configuration not_run] {, }]."
        }
        lappend parts "" [escape $sentence] ""

        set lines {}
        foreach row [dict get $configuration rows] {
            foreach corner [dict get $row corners] {
                lappend lines [list [dict get $row name] [dict get $corner where] [dict get $corner figure] \
                    [dict get $row limit] [dict get $corner margin] [dict get $row source] \
                    [dict get $corner status]]
            }
        }
        lappend parts [table "signoff/$name.toml, rows of the specification" {Row Corner Figure Limit Margin Source Status} $lines]

        set said [lmap row [dict get $configuration rows] {
            if {[dict get $row said] eq ""} continue
            set word [lsearch -inline -regexp [dict get $row marks] {^(error|failed)$}]
            escape "- [dict get $row name] ($word): [dict get $row said]"
        }]
        if {[llength $said]} {
            lappend parts "" "signoff gave these rows a status that their margins do not show:" "" {*}$said
        }

        if {[llength [dict get $configuration faults]]} {
            lappend parts "" [table "signoff/$name.toml, planted faults" {Fault Result Report} [dict get $configuration faults]]
        } else {
            lappend parts "" [escape "signoff/$name.toml plants no fault ([dict get $configuration fault_note])."]
        }

        set checks [lmap check [dict get $configuration checks] {
            lassign $check group item status text pending
            list $group $item [expr {$pending ? "$status, pending" : $status}] $text
        }]
        if {[llength $checks]} {
            lappend parts "" [table "signoff/$name.toml, other checks" {Check Item Status Report} $checks]
        }
        set tail {}
        if {[llength [dict get $configuration others]]} {
            lappend tail "signoff also recorded [join [dict get $configuration others] {, }]."
        }
        if {[llength [dict get $configuration idle]]} {
            lappend tail "These checks had nothing to judge: [join [dict get $configuration idle] {, }]."
        }
        if {[llength $tail]} {
            lappend parts "" [escape [join $tail " "]]
        }
    }
    return "[join $parts \n]\n"
}

proc results::write {output run paths} {
    set text [render $run $paths]
    set channel [open $output.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/results.tcl OUTPUT RUN REPORT..."
        exit 2
    }
    if {[catch {results::write [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "results: $message"
        exit 1
    }
}
