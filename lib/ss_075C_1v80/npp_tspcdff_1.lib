library ("npp_tspcdff_1__ss_075C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_tspcdff_1.spice";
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
  nom_temperature : 75;
  default_operating_conditions : "ss_075C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("ss_075C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 75;
  }
  power_lut_template ("energy_inputs_5") {
    variable_1 : input_transition_time;
    index_1 ( \
      "1, 2, 3, 4, 5" \
    );
  }
  lu_table_template ("constraint_2") {
    variable_1 : related_pin_transition;
    index_1 ( \
      "1, 2" \
    );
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
  cell ("npp_tspcdff_1") {
    area : 20.6448;
    cell_leakage_power : 1.24284;
    leakage_power () {
      value : 0.962395;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1.15804;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1.32396;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1.5196;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1.53752;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1.19032;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1.56909;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 0.68179;
      when : "CLK&D&Q";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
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
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005526;
      rise_capacitance : 0.005526;
      fall_capacitance : 0.005488;
      clock : "true";
      max_transition : 8.4;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "!D&!Q";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007483, 0.006991, 0.006058, 0.006122, 0.007236" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.021029, 0.020605, 0.020479, 0.020916, 0.022029" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.007621, -0.007777, -0.00782, -0.007835, -0.00784" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007839, 0.007839, 0.007844, 0.007851, 0.007843" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("constraint_2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          values ( \
            "0.213, 0.488" \
          );
        }
        fall_constraint ("constraint_2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          values ( \
            "0.208, 0.444" \
          );
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002094;
      rise_capacitance : 0.002094;
      fall_capacitance : 0.002094;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.002308, 0.002103, 0.001899, 0.001902, 0.002305" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008864, 0.008626, 0.008471, 0.008456, 0.00876" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.07, 0.114", \
            "0.04, 0.069" \
          );
        }
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.182, 0.261", \
            "0.323, 0.379" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.107, 0.082", \
            "0.264, 0.237" \
          );
        }
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.092, -0.145", \
            "-0.201, -0.246" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.051986;
      power_down_function : "(!VPWR + VGND)";
      max_transition : 0.6;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.4" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.014354, 0.017118, 0.024175, 0.042914, 0.092465", \
            "0.014156, 0.016913, 0.02404, 0.043245, 0.093783", \
            "0.013782, 0.016484, 0.023551, 0.043283, 0.096001", \
            "0.013721, 0.016302, 0.023209, 0.042954, 0.098232", \
            "0.033292, 0.035809, 0.042629, 0.062383, 0.118355" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.4" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.028007, 0.025949, 0.019895, 0.001245, -0.052933", \
            "0.028429, 0.026199, 0.019972, 0.001209, -0.052998", \
            "0.028934, 0.026632, 0.020328, 0.001519, -0.05271", \
            "0.036974, 0.034662, 0.028314, 0.009435, -0.044915", \
            "0.148551, 0.146178, 0.139738, 0.120823, 0.066517" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.4" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.124803, 0.139293, 0.173703, 0.263133, 0.507773", \
            "0.135343, 0.149843, 0.184283, 0.273963, 0.518693", \
            "0.164007, 0.178337, 0.212567, 0.302547, 0.547897", \
            "0.267817, 0.283307, 0.318867, 0.409697, 0.656417", \
            "0.395037, 0.426967, 0.495027, 0.628887, 0.893847" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.4" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.226083, 0.236903, 0.260733, 0.316823, 0.459553", \
            "0.239513, 0.250453, 0.274513, 0.330893, 0.473933", \
            "0.267087, 0.278057, 0.302257, 0.358907, 0.502257", \
            "0.390067, 0.400937, 0.424907, 0.481247, 0.624847", \
            "1.67274, 1.68376, 1.70802, 1.76487, 1.90837" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.4" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.05396, 0.06977, 0.1123, 0.23806, 0.59892", \
            "0.05407, 0.06995, 0.11225, 0.23788, 0.59877", \
            "0.0546, 0.07048, 0.11289, 0.23815, 0.59895", \
            "0.06591, 0.07998, 0.11928, 0.24094, 0.59996", \
            "0.14616, 0.16795, 0.21379, 0.31744, 0.62825" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.4" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.03753, 0.04632, 0.06841, 0.13088, 0.31311", \
            "0.03811, 0.04692, 0.06911, 0.13163, 0.31383", \
            "0.03851, 0.04737, 0.06962, 0.13223, 0.31433", \
            "0.0378, 0.04666, 0.06894, 0.13215, 0.31492", \
            "0.0393, 0.04814, 0.07013, 0.13239, 0.3139" \
          );
        }
      }
    }
  }
}
