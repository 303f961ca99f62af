library ("npp_dg_1__tt_025C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dg_1.spice";
  technology (cmos);
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "1, 2" \
    );
    index_2 ( \
      "1, 2" \
    );
  }
  power_lut_template ("energy_inputs_5") {
    variable_1 : input_transition_time;
    index_1 ( \
      "1, 2, 3, 4, 5" \
    );
  }
  power_lut_template ("energy_5x5") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5" \
    );
  }
  lu_table_template ("delay_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5" \
    );
  }
  cell ("npp_dg_1") {
    area : 28.152;
    cell_leakage_power : 0.487405;
    leakage_power () {
      value : 0.543847;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61629;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.547124;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032575;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.547124;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032575;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.547124;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032575;
      when : "A_N&B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A_N|B_N";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001259;
      rise_capacitance : 0.001259;
      fall_capacitance : 0.001224;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.004, -0.003", \
            "-0.005, -0.011" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.148, 0.314", \
            "0.251, 0.404" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.154, 0.234", \
            "0.32, 0.387" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.094, -0.168", \
            "-0.204, -0.27" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001371;
      rise_capacitance : 0.001371;
      fall_capacitance : 0.001339;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.003, -0.001", \
            "-0.005, -0.011" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.147, 0.314", \
            "0.251, 0.404" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.155, 0.234", \
            "0.32, 0.387" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.095, -0.168", \
            "-0.204, -0.27" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004808;
      rise_capacitance : 0.004733;
      fall_capacitance : 0.004808;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.067918, 0.067086, 0.073642, 0.092885, 0.118281" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037445, 0.036747, 0.036091, 0.035783, 0.036265" \
          );
        }
      }
      internal_power () {
        when : "!(A_N|B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.002802, -0.002801, -0.002799, -0.002796, -0.002793" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00784, 0.007197, 0.00659, 0.006295, 0.00617" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.056705;
      power_down_function : "(!VPWR + VGND)";
      max_transition : 0.6;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.063722, 0.066483, 0.073778, 0.094587, 0.153779", \
            "0.063789, 0.066527, 0.073782, 0.094555, 0.153753", \
            "0.067038, 0.069761, 0.077006, 0.097805, 0.157078", \
            "0.078163, 0.080879, 0.088124, 0.108977, 0.168338", \
            "0.096266, 0.098948, 0.106126, 0.126863, 0.186129" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.02188, 0.019073, 0.011618, -0.009636, -0.069576", \
            "0.021906, 0.019088, 0.01163, -0.009623, -0.06957", \
            "0.02196, 0.019136, 0.011668, -0.0096, -0.069557", \
            "0.02202, 0.019196, 0.011722, -0.009559, -0.069532", \
            "0.022084, 0.019258, 0.011777, -0.009513, -0.069501" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.066849, 0.069692, 0.077212, 0.098622, 0.158797", \
            "0.067304, 0.070132, 0.077629, 0.099015, 0.159202", \
            "0.070178, 0.072988, 0.080445, 0.10178, 0.161992", \
            "0.078837, 0.081606, 0.088981, 0.110177, 0.170293", \
            "0.092812, 0.095536, 0.102812, 0.123807, 0.183677" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.06672, 0.069564, 0.077084, 0.098492, 0.158669", \
            "0.067176, 0.070002, 0.077502, 0.098885, 0.159072", \
            "0.070057, 0.072862, 0.080322, 0.101657, 0.161868", \
            "0.07872, 0.081488, 0.088865, 0.110059, 0.170176", \
            "0.0927, 0.095423, 0.102698, 0.123696, 0.183566" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.150239, 0.154827, 0.166608, 0.198407, 0.285238", \
            "0.159442, 0.164025, 0.175778, 0.207573, 0.294434", \
            "0.190727, 0.195314, 0.207093, 0.238973, 0.325939", \
            "0.263769, 0.268437, 0.280358, 0.312455, 0.399564", \
            "0.365223, 0.369999, 0.382166, 0.414622, 0.50184" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.030264, 0.033788, 0.043061, 0.069165, 0.142143", \
            "0.041151, 0.044663, 0.053954, 0.080124, 0.153195", \
            "0.064215, 0.06925, 0.081201, 0.108903, 0.181822", \
            "0.087968, 0.096189, 0.115533, 0.159273, 0.246507", \
            "0.100217, 0.112447, 0.141017, 0.204847, 0.329547" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.064592, 0.070109, 0.084686, 0.127201, 0.252178", \
            "0.064688, 0.070186, 0.084779, 0.127252, 0.252183", \
            "0.065132, 0.070605, 0.085107, 0.127431, 0.252293", \
            "0.066818, 0.072161, 0.086364, 0.1283, 0.252375", \
            "0.067795, 0.072906, 0.08672, 0.127987, 0.252136" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.036578, 0.041115, 0.053128, 0.087439, 0.184151", \
            "0.037489, 0.041683, 0.053267, 0.087639, 0.184273", \
            "0.053122, 0.056586, 0.065106, 0.092924, 0.18434", \
            "0.08593, 0.090588, 0.102063, 0.130828, 0.204311", \
            "0.13065, 0.13678, 0.15188, 0.18909, 0.27136" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.151482, 0.156168, 0.168205, 0.200724, 0.288766", \
            "0.160222, 0.164907, 0.17695, 0.209463, 0.297541", \
            "0.184818, 0.189498, 0.201507, 0.233998, 0.322138", \
            "0.239352, 0.244032, 0.256043, 0.288464, 0.37648", \
            "0.31403, 0.3188, 0.33096, 0.36353, 0.45145" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.064345, 0.069805, 0.084354, 0.126824, 0.252034", \
            "0.064371, 0.06983, 0.084364, 0.12683, 0.251974", \
            "0.064463, 0.069912, 0.08445, 0.126888, 0.252035", \
            "0.066152, 0.071495, 0.085722, 0.127627, 0.252143", \
            "0.06965, 0.07479, 0.08865, 0.1297, 0.25309" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.151418, 0.156114, 0.16815, 0.200672, 0.288711", \
            "0.160145, 0.164841, 0.176877, 0.209392, 0.297475", \
            "0.184751, 0.189434, 0.201442, 0.233934, 0.32207", \
            "0.239293, 0.243971, 0.255992, 0.288407, 0.37643", \
            "0.31398, 0.31876, 0.33091, 0.36349, 0.4514" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.064361, 0.069811, 0.084359, 0.126847, 0.252069", \
            "0.064372, 0.069828, 0.084372, 0.126838, 0.252003", \
            "0.06447, 0.069925, 0.084453, 0.126887, 0.252082", \
            "0.066148, 0.071501, 0.085737, 0.127615, 0.252177", \
            "0.06962, 0.0748, 0.08866, 0.1297, 0.25305" \
          );
        }
      }
    }
  }
}
