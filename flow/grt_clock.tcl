# The stock global route step recreates CLK for updated_clks.sdc with the
# default waveform, which moves the falling edge to 2 ns in 5_1_grt.sdc and
# every later SDC. This file runs before that step keeps the waveform, and
# after it restores the clock.
set clock [get_clocks CLK]
if {![info exists ::clock_waveform]} {
    set ::clock_waveform [lmap edge [$clock waveform] {sta::time_sta_ui $edge}]
} else {
    create_clock -name CLK -period [sta::time_sta_ui [$clock period]] \
        -waveform $::clock_waveform [$clock sources]
    set_propagated_clock $clock
}
