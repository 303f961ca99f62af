# ---------------------------------------------------------------------------
# cla8.sdc  Clock and port budgets of cla8
# ---------------------------------------------------------------------------

# Clock
create_clock -name CLK -period 1.0 [get_ports CLK]
set_clock_uncertainty -setup 0.05 [get_clocks CLK]
set_clock_uncertainty -hold 0.02 [get_clocks CLK]

# Drivers, loads and derates
set_driving_cell -lib_cell npp_clkinv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 0.20 $inputs
set_input_delay {*}$outside -min 0.05 $inputs
set_output_delay {*}$outside -max 0.40 [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]
