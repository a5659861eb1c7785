# tclsh scripts/model.tcl, run by signoff as the command bench model
source [file join [file dirname [info script]] textfile.tcl]
source [file join [file dirname [info script]] stimulus.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # background runs not yet finished
    variable running {}

    # model parameter and the block-bench figure it takes
    variable parameters {
        T_PRE_OFF_NS t_pre_off_ns
        T_WL_ON_NS t_wl_on_ns
        T_WL_OFF_NS t_wl_off_ns
        T_SAE_ON_NS t_sae_on_ns
        W_SAE_NS w_sae_ns
        T_PRE_ON_NS t_pre_on_ns
        T_BL_NS t_bl_ns
        T_WRITE_NS t_write_ns
        T_SA_NS t_sa_ns
        T_DICE_NS t_dice_ns
        T_C1_NS t_c1_ns
        T_C2_NS t_c2_ns
        E_CTL_PJ e_ctl_pj
        E_ROW_PJ e_row_pj
        E_COLUMN_PJ e_column_pj
        E_SENSE_PJ e_sense_pj
        E_WRITE_PJ e_write_pj
        E_Q_PJ e_q_pj
    }
}

# every "name = number" line of a run's output
proc model::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "figure $name has no numeric value: '$value'"
        }
        dict set result $name $value
    }
    return $result
}

proc model::require {figures names what} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$what printed no figure $name"
        }
    }
}

# A deck for a direct ngspice run: title line, the corner's header and the
# cells, then the bench with its includes made absolute and some .param
# values replaced.
proc model::compose {bench header netlist {overrides {}}} {
    set lines [split [string trimright [read_text $bench "bench deck"] \n] \n]
    set directory [file dirname [file normalize $bench]]
    set result [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            set line ".include [file normalize [file join $directory $path]]"
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            dict for {name value} $overrides {
                set pattern "(\\s)${name}=\\S+"
                if {[regsub -- $pattern $line "\\1${name}=$value" line]} {
                    lappend found $name
                }
            }
        }
        lappend result $line
    }
    dict for {name value} $overrides {
        if {$name ni $found} {
            error "bench '$bench' has no .param $name to replace"
        }
    }
    return [join $result \n]\n
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run starts in the background and is read when it has ended, so the
# transistor benches can run beside the block benches and the model.
proc model::start {name bench directory {overrides {}}} {
    variable running
    set deck [file join $directory $name.sp]
    write_file $deck [compose $bench $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $overrides]
    set log [file join $directory $name.log]
    set status [file join $directory $name.status]
    set pidfile [file join $directory $name.pid]
    file delete $status $pidfile
    set shell [exec sh -c {ngspice -b "$1" > "$2" 2>&1 & echo $! > "$4"; wait $!; echo $? > "$3"} \
        sh $deck $log $status $pidfile &]
    set run [list $name $log $status $pidfile $shell]
    lappend running $run
    return $run
}

proc model::ended {run} {
    return [written [lindex $run 2]]
}

proc model::finish {run} {
    variable running
    lassign $run name log status
    while {![ended $run]} {
        after 500
    }
    set running [lsearch -all -inline -exact -not $running $run]
    set code [string trim [read_text $status "exit status of $name"]]
    if {$code ne "0"} {
        error "ngspice failed on $name with exit status $code (see $log)"
    }
    set text [read_text $log "ngspice log"]
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        error "ngspice reported an error on $name: $line"
    }
    return [figures $text]
}

proc model::written {path} {
    return [expr {[file exists $path] && [file size $path] > 0}]
}

# Ends every run still going, its shell and then ngspice, by their process
# ids. The shell goes first, so it reports no killed job. It writes the
# ngspice id just after the start, so a run stopped at once is given up to
# 5 s to write it.
proc model::stop {} {
    variable running
    set stopped {}
    foreach run $running {
        lassign $run name log status pidfile shell
        for {set wait 0} {$wait < 50 && ![ended $run] && ![written $pidfile]} {incr wait} {
            after 100
        }
        if {[ended $run]} {
            continue
        }
        catch {exec kill $shell}
        if {[written $pidfile]} {
            set ngspice [string trim [read_text $pidfile "process id of $name"]]
            if {[string is integer -strict $ngspice] && $ngspice > 1} {
                catch {exec kill $ngspice}
            }
        }
        lappend stopped $name
    }
    set running {}
    return $stopped
}

proc model::simulate {name bench directory {overrides {}}} {
    return [finish [start $name $bench $directory $overrides]]
}

# parameter file of the real-number model
proc model::parameter_file {figures corner} {
    variable parameters
    set text "// generated by scripts/model.tcl (make model-corners) from the block benches at $corner\n"
    foreach {parameter figure} $parameters {
        if {![dict exists $figures $figure]} {
            error "no figure $figure for $parameter"
        }
        set value [dict get $figures $figure]
        if {$value <= 0} {
            error "$figure is $value, not a positive delay or energy"
        }
        append text [format "localparam real %-13s = %.4f;\n" $parameter $value]
    }
    return $text
}

# the model's clock and cycles, one line each, for model_tb.sv
proc model::vectors {pattern} {
    set cycles [stimulus::read_pattern $pattern]
    set text "clock $stimulus::period $stimulus::high_time\n"
    foreach cycle $cycles {
        lassign $cycle keyword address data
        if {$address eq ""} {
            set address 0
        }
        if {$data eq ""} {
            set data 0
        }
        append text "$keyword $address $data\n"
    }
    return $text
}

proc model::error_pct {model transistor} {
    if {![string is double -strict $model] || ![string is double -strict $transistor]} {
        error "cannot compare '$model' with '$transistor'"
    }
    if {$transistor <= 0 || $model <= 0} {
        error "cannot compare $model with $transistor: both must be positive"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

proc model::run_model {directory pattern} {
    variable root
    set name [file rootname [file tail $pattern]]
    set vectors [file join $directory $name.vectors]
    write_file $vectors [vectors $pattern]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set binary [file join $directory model_tb.vvp]
    if {![file exists $binary]} {
        exec iverilog -g2012 -I $directory -o $binary \
            [file join $root bench model_tb.sv] [file join $root model vouchram.sv] \
            [file join $root rtl ctrl.sv] [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v] 2>@1
    }
    set text [exec vvp -n $binary +vectors=$vectors 2>@1]
    write_file [file join $directory $name.model.log] $text
    return [figures $text]
}

proc model::main {} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)
    set bench [file join $root bench]

    # The read energy is specified at typical only, so the energy bench runs
    # there alone, to keep CI within its time.
    set typical [expr {[info exists ::env(SIGNOFF_PROCESS)] && $::env(SIGNOFF_PROCESS) eq "tt"}]

    # transistor benches, in the background
    set access_run [start access [file join $bench access.sp] $directory]
    if {$typical} {
        set energy_run [start energy [file join $bench energy.sp] $directory]
    }

    # block benches
    set control [simulate control [file join $bench model_control.sp] $directory]
    require $control {t_wl_on_ns t_sae_on_ns w_sae_ns} "the control bench"
    stimulus::read_pattern [file join $bench access.pat]
    set high $stimulus::high_time
    set develop [expr {$high - [dict get $control t_wl_on_ns] + [dict get $control t_sae_on_ns]}]
    set read [simulate read [file join $bench model_read.sp] $directory \
        [dict create develop ${develop}n width [dict get $control w_sae_ns]n]]
    set blocks [dict merge $control $read]
    write_file [file join $directory vouchram_params.svh] [parameter_file $blocks $corner]

    # model
    set model_access [run_model $directory [file join $bench access.pat]]
    require $model_access model_access_ns "the model on the access pattern"
    set model_energy [run_model $directory [file join $bench energy.pat]]
    require $model_energy model_read_pj "the model on the energy pattern"

    # transistors
    set access [finish $access_run]
    require $access tck_q_ns "the access bench"
    if {$typical} {
        set energy [finish $energy_run]
        require $energy read_pj "the energy bench"
    }

    # figures printed together, so a failure on the way prints none
    set report {}
    foreach {parameter figure} $model::parameters {
        lappend report "$figure = [dict get $blocks $figure]"
    }
    set model_ns [dict get $model_access model_access_ns]
    set transistor_ns [dict get $access tck_q_ns]
    set model_pj [dict get $model_energy model_read_pj]
    lappend report "model_access_ns = $model_ns" \
        "transistor_access_ns = $transistor_ns" \
        "access_error_pct = [format %.2f [error_pct $model_ns $transistor_ns]]" \
        "model_read_pj = $model_pj"
    if {$typical} {
        set transistor_pj [dict get $energy read_pj]
        lappend report "transistor_read_pj = $transistor_pj" \
            "energy_error_pct = [format %.2f [error_pct $model_pj $transistor_pj]]"
    }
    puts [join $report \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        set stopped [model::stop]
        puts stderr "model: $message"
        if {[llength $stopped]} {
            puts stderr "model: stopped the background runs [join $stopped {, }]"
        }
        exit 1
    }
}
