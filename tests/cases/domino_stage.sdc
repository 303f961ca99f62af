# ---------------------------------------------------------------------------
# domino_stage.sdc  Clock and load of domino_stage, from $period and $load
# ---------------------------------------------------------------------------
create_clock -name CLKN -period $period [get_ports CLKN]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell npp_clkinv_2 -pin Y [all_inputs]
set_input_delay 0.1 -clock CLKN [get_ports A]
set_output_delay 0.0 -clock CLKN [get_ports Y]
set_load $load [get_ports Y]
