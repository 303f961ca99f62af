library ("npp_dor4_1__ss_075C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dor4_1.spice";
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
  cell ("npp_dor4_1") {
    area : 22.5216;
    cell_leakage_power : 0.70815;
    leakage_power () {
      value : 1.21724;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 2.45331;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23818;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23818;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23818;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23895;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23818;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23895;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23895;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23895;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23916;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&A2&A3&A4&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A1|A2|A3|A4";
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
    pin ("A1") {
      direction : "input";
      capacitance : 0.000801;
      rise_capacitance : 0.000693;
      fall_capacitance : 0.000801;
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
            "-0.076, -0.171", \
            "-0.056, -0.248" \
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
            "0.136, 0.316", \
            "0.195, 0.38" \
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
            "0.11, 0.2", \
            "0.283, 0.343" \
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
            "-0.062, -0.135", \
            "-0.107, -0.172" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000911;
      rise_capacitance : 0.000811;
      fall_capacitance : 0.000911;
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
            "-0.076, -0.171", \
            "-0.056, -0.248" \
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
            "0.136, 0.316", \
            "0.196, 0.38" \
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
            "0.11, 0.2", \
            "0.283, 0.343" \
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
            "-0.062, -0.135", \
            "-0.107, -0.172" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000836;
      rise_capacitance : 0.000735;
      fall_capacitance : 0.000836;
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
            "-0.076, -0.171", \
            "-0.056, -0.248" \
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
            "0.135, 0.316", \
            "0.195, 0.379" \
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
            "0.111, 0.201", \
            "0.284, 0.343" \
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
            "-0.062, -0.135", \
            "-0.107, -0.172" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000929;
      rise_capacitance : 0.000829;
      fall_capacitance : 0.000929;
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
            "-0.076, -0.171", \
            "-0.056, -0.248" \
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
            "0.136, 0.316", \
            "0.195, 0.38" \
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
            "0.111, 0.201", \
            "0.285, 0.343" \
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
            "-0.062, -0.135", \
            "-0.107, -0.172" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003398;
      rise_capacitance : 0.003398;
      fall_capacitance : 0.003339;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A1|A2|A3|A4";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.031608, 0.031241, 0.031314, 0.034464, 0.040466" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.035577, 0.035225, 0.034887, 0.034783, 0.035049" \
          );
        }
      }
      internal_power () {
        when : "!(A1|A2|A3|A4)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.002987, -0.002987, -0.002987, -0.002986, -0.002986" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003351, 0.003256, 0.003183, 0.003149, 0.003133" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.058882;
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
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.028919, 0.031784, 0.039225, 0.060668, 0.121492", \
            "0.028781, 0.03163, 0.039069, 0.060595, 0.121686", \
            "0.029193, 0.032023, 0.0395, 0.061143, 0.122703", \
            "0.031784, 0.034638, 0.042196, 0.063931, 0.125768", \
            "0.037016, 0.039834, 0.047375, 0.069118, 0.130973" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "-0.000862, -0.003776, -0.011447, -0.033412, -0.095514", \
            "-0.000861, -0.003776, -0.011446, -0.033408, -0.095507", \
            "-0.000861, -0.003775, -0.011445, -0.033404, -0.095491", \
            "-0.00086, -0.003774, -0.011444, -0.033403, -0.095479", \
            "-0.000859, -0.003773, -0.011443, -0.033402, -0.095476" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.030796, 0.033777, 0.041579, 0.063524, 0.124354", \
            "0.031053, 0.034027, 0.041823, 0.06384, 0.124951", \
            "0.033018, 0.035959, 0.043729, 0.065815, 0.127448", \
            "0.038321, 0.041191, 0.048868, 0.07092, 0.132953", \
            "0.046231, 0.049027, 0.056581, 0.078507, 0.140619" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.03067, 0.033651, 0.041453, 0.063398, 0.124228", \
            "0.030925, 0.0339, 0.041696, 0.063713, 0.124825", \
            "0.032889, 0.03583, 0.0436, 0.065686, 0.127318", \
            "0.038191, 0.04106, 0.048738, 0.07079, 0.132822", \
            "0.0461, 0.048896, 0.05645, 0.078377, 0.140489" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.030803, 0.033784, 0.041585, 0.063531, 0.124359", \
            "0.031045, 0.034019, 0.041816, 0.063833, 0.124944", \
            "0.032995, 0.035936, 0.043707, 0.065793, 0.127424", \
            "0.038289, 0.041159, 0.048836, 0.070888, 0.132921", \
            "0.046196, 0.048992, 0.056546, 0.078473, 0.140585" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.030676, 0.033658, 0.041459, 0.063405, 0.124233", \
            "0.030925, 0.0339, 0.041696, 0.063713, 0.124823", \
            "0.032881, 0.035822, 0.043592, 0.065678, 0.127311", \
            "0.038178, 0.041048, 0.048725, 0.070777, 0.132809", \
            "0.046086, 0.048882, 0.056436, 0.078363, 0.140475" \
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
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.115009, 0.127849, 0.156475, 0.228167, 0.425434", \
            "0.124395, 0.137199, 0.165849, 0.237635, 0.434977", \
            "0.145884, 0.158786, 0.187722, 0.259842, 0.457367", \
            "0.187589, 0.201977, 0.232547, 0.305637, 0.503356", \
            "0.23949, 0.255778, 0.288634, 0.363567, 0.56178" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.025578, 0.038539, 0.072869, 0.170634, 0.445623", \
            "0.036598, 0.049555, 0.083963, 0.181836, 0.456853", \
            "0.05661, 0.07602, 0.113476, 0.211283, 0.486277", \
            "0.074576, 0.106802, 0.166475, 0.277117, 0.551677", \
            "0.078717, 0.127247, 0.215117, 0.372147, 0.660807" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.036177, 0.049836, 0.083844, 0.181867, 0.471792", \
            "0.036239, 0.049912, 0.083888, 0.181869, 0.471791", \
            "0.037288, 0.05073, 0.084295, 0.181965, 0.471795", \
            "0.038365, 0.051932, 0.08537, 0.182335, 0.47184", \
            "0.042065, 0.055273, 0.087221, 0.182192, 0.471007" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.022945, 0.040006, 0.085564, 0.216885, 0.587729", \
            "0.024357, 0.040214, 0.085765, 0.217025, 0.587749", \
            "0.03832, 0.053632, 0.090316, 0.217109, 0.587769", \
            "0.06352, 0.08474, 0.126381, 0.230233, 0.5877", \
            "0.09869, 0.1276, 0.18172, 0.29119, 0.60015" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.101683, 0.114914, 0.144583, 0.217546, 0.414725", \
            "0.111953, 0.125171, 0.15484, 0.227876, 0.425205", \
            "0.142857, 0.155997, 0.185637, 0.258823, 0.45656", \
            "0.203721, 0.217293, 0.247452, 0.32096, 0.51916", \
            "0.279, 0.2934, 0.32442, 0.39849, 0.59743" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.03606, 0.049508, 0.083229, 0.181445, 0.471774", \
            "0.036066, 0.049525, 0.08324, 0.18144, 0.471773", \
            "0.036282, 0.049725, 0.083362, 0.181459, 0.471771", \
            "0.040113, 0.052922, 0.085488, 0.182187, 0.47179", \
            "0.04619, 0.05818, 0.089, 0.18406, 0.47254" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.10168, 0.11491, 0.144576, 0.217537, 0.414716", \
            "0.111956, 0.125173, 0.154839, 0.227872, 0.425201", \
            "0.142859, 0.155998, 0.185635, 0.258818, 0.45655", \
            "0.203724, 0.217295, 0.247451, 0.32096, 0.51915", \
            "0.279, 0.2934, 0.32443, 0.39849, 0.59742" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.036057, 0.049504, 0.083224, 0.181443, 0.471773", \
            "0.036063, 0.049519, 0.083235, 0.181436, 0.471767", \
            "0.036278, 0.04972, 0.083358, 0.181455, 0.471766", \
            "0.040109, 0.052917, 0.08548, 0.182177, 0.4718", \
            "0.04618, 0.05819, 0.089, 0.18405, 0.47253" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.101947, 0.115175, 0.144842, 0.217803, 0.414983", \
            "0.112191, 0.12541, 0.155076, 0.22811, 0.425439", \
            "0.143066, 0.156206, 0.185843, 0.259027, 0.45676", \
            "0.203917, 0.217493, 0.247657, 0.32117, 0.51936", \
            "0.27919, 0.29359, 0.32462, 0.39869, 0.59764" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.036051, 0.049504, 0.083225, 0.181443, 0.471766", \
            "0.036069, 0.04952, 0.083235, 0.181436, 0.471768", \
            "0.03628, 0.049719, 0.083357, 0.181454, 0.471766", \
            "0.040119, 0.05293, 0.085498, 0.182192, 0.47179", \
            "0.04619, 0.05818, 0.08901, 0.18408, 0.47256" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.101816, 0.115043, 0.14471, 0.21767, 0.414849", \
            "0.112074, 0.125292, 0.154958, 0.227991, 0.42532", \
            "0.142962, 0.156101, 0.185737, 0.258921, 0.45666", \
            "0.203819, 0.217393, 0.247553, 0.32106, 0.51926", \
            "0.2791, 0.2935, 0.32452, 0.39859, 0.59753" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00236, 0.00707, 0.0206, 0.0589" \
          );
          values ( \
            "0.036052, 0.049503, 0.083224, 0.181442, 0.471769", \
            "0.036066, 0.04952, 0.083235, 0.181436, 0.471768", \
            "0.036279, 0.04972, 0.083357, 0.181455, 0.471762", \
            "0.040112, 0.052924, 0.085489, 0.182186, 0.47179", \
            "0.04619, 0.05819, 0.08901, 0.18407, 0.47254" \
          );
        }
      }
    }
  }
}
