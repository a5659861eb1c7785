source /opt/signoff/sdc.tcl

set clk_period 4.0
create_clock -name CLK -period $clk_period -waveform {0 1.6} [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# drivers, loads and derates
set inputs [get_ports {RST_N CEN WEN A[*] D[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.015 [all_outputs]  ;# ctlbuf and rowdec inputs
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $inputs
set_input_delay {*}$outside -min [expr {0.05 * $clk_period}] $inputs
set_output_delay {*}$outside -max [expr {0.25 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
