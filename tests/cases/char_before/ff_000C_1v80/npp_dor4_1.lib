library ("npp_dor4_1__ff_000C_1v80") {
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
  nom_temperature : 0;
  default_operating_conditions : "ff_000C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("ff_000C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 0;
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
    area : 31.9056;
    cell_leakage_power : 0.819904;
    leakage_power () {
      value : 1.34235;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 4.00253;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35963;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35963;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35963;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.36019;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35963;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.36019;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.36019;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.36019;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.36034;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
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
      capacitance : 0.000804;
      rise_capacitance : 0.000682;
      fall_capacitance : 0.000804;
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
            "-0.026, -0.113", \
            "0.002, -0.036" \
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
            "0.125, 0.309", \
            "0.174, 0.343" \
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
            "0.118, 0.194", \
            "0.277, 0.311" \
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
            "-0.052, -0.103", \
            "-0.086, -0.135" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000915;
      rise_capacitance : 0.000801;
      fall_capacitance : 0.000915;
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
            "-0.026, -0.113", \
            "0.002, -0.036" \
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
            "0.125, 0.309", \
            "0.174, 0.343" \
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
            "0.118, 0.194", \
            "0.277, 0.311" \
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
            "-0.052, -0.103", \
            "-0.086, -0.135" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.00084;
      rise_capacitance : 0.000725;
      fall_capacitance : 0.00084;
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
            "-0.026, -0.112", \
            "0.003, -0.035" \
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
            "0.125, 0.309", \
            "0.173, 0.343" \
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
            "0.118, 0.194", \
            "0.277, 0.311" \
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
            "-0.052, -0.103", \
            "-0.087, -0.135" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000934;
      rise_capacitance : 0.000819;
      fall_capacitance : 0.000934;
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
            "-0.026, -0.113", \
            "0.002, -0.036" \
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
            "0.125, 0.309", \
            "0.173, 0.343" \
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
            "0.118, 0.194", \
            "0.277, 0.311" \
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
            "-0.052, -0.103", \
            "-0.087, -0.135" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005084;
      rise_capacitance : 0.005084;
      fall_capacitance : 0.005027;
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
            "0.065464, 0.063068, 0.061842, 0.066983, 0.077699" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.045909, 0.045324, 0.044899, 0.045031, 0.04619" \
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
            "-0.003685, -0.003684, -0.003684, -0.003683, -0.003681" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006071, 0.00539, 0.004837, 0.004583, 0.004469" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.073667;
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.061753, 0.065341, 0.074824, 0.101963, 0.178866", \
            "0.061627, 0.065184, 0.074616, 0.101724, 0.178677", \
            "0.062127, 0.065679, 0.075131, 0.10236, 0.179541", \
            "0.066525, 0.070069, 0.079517, 0.106783, 0.184042", \
            "0.075102, 0.078602, 0.087963, 0.115099, 0.192231" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.019516, 0.015879, 0.006235, -0.021405, -0.099173", \
            "0.019523, 0.015884, 0.006238, -0.021404, -0.099173", \
            "0.019527, 0.015887, 0.006239, -0.021403, -0.099172", \
            "0.019529, 0.015888, 0.006241, -0.021402, -0.099171", \
            "0.019532, 0.015891, 0.006244, -0.021399, -0.099168" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.06401, 0.06769, 0.077439, 0.105289, 0.183258", \
            "0.064543, 0.06821, 0.077938, 0.10577, 0.183771", \
            "0.067901, 0.071527, 0.081177, 0.10892, 0.186952", \
            "0.075924, 0.079479, 0.088973, 0.116447, 0.194263", \
            "0.087997, 0.091478, 0.100802, 0.127927, 0.20529" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.063884, 0.067564, 0.077314, 0.105164, 0.183132", \
            "0.064416, 0.068083, 0.077811, 0.105643, 0.183645", \
            "0.067773, 0.071399, 0.081049, 0.108792, 0.186822", \
            "0.075795, 0.079349, 0.088844, 0.116318, 0.194133", \
            "0.087867, 0.091348, 0.100672, 0.127797, 0.205161" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064017, 0.067698, 0.077447, 0.105298, 0.183266", \
            "0.06454, 0.068207, 0.077935, 0.105767, 0.183769", \
            "0.067885, 0.071511, 0.081161, 0.108905, 0.186935", \
            "0.075899, 0.079454, 0.088948, 0.116423, 0.194239", \
            "0.087969, 0.09145, 0.100774, 0.127899, 0.205263" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.063891, 0.067571, 0.077321, 0.105171, 0.18314", \
            "0.064418, 0.068085, 0.077813, 0.105646, 0.183647", \
            "0.067768, 0.071393, 0.081044, 0.108787, 0.186818", \
            "0.075785, 0.07934, 0.088834, 0.116309, 0.194124", \
            "0.087856, 0.091337, 0.100661, 0.127786, 0.20515" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.130004, 0.135505, 0.14965, 0.188627, 0.297108", \
            "0.137455, 0.142936, 0.157043, 0.196004, 0.30455", \
            "0.155275, 0.160787, 0.174986, 0.214149, 0.322978", \
            "0.187565, 0.193284, 0.207864, 0.247237, 0.35633", \
            "0.22091, 0.226861, 0.241871, 0.281964, 0.391265" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.02772, 0.031292, 0.040737, 0.067709, 0.143525", \
            "0.038191, 0.04175, 0.051194, 0.078194, 0.154081", \
            "0.058441, 0.063889, 0.076726, 0.106146, 0.18183", \
            "0.076462, 0.085318, 0.106023, 0.152633, 0.244307", \
            "0.080537, 0.093637, 0.124067, 0.191657, 0.322097" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.065114, 0.071975, 0.090358, 0.144424, 0.30201", \
            "0.065203, 0.072068, 0.090439, 0.14447, 0.302015", \
            "0.066158, 0.072896, 0.091023, 0.144729, 0.302046", \
            "0.066361, 0.073019, 0.090985, 0.144401, 0.301762", \
            "0.069674, 0.075901, 0.092787, 0.144233, 0.300209" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.032325, 0.036989, 0.049421, 0.085325, 0.186954", \
            "0.033867, 0.038062, 0.049758, 0.085478, 0.187088", \
            "0.050991, 0.054715, 0.063753, 0.092062, 0.187172", \
            "0.083752, 0.088902, 0.101457, 0.132183, 0.208689", \
            "0.12764, 0.13455, 0.15129, 0.19152, 0.2781" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.121465, 0.127079, 0.141539, 0.181361, 0.291155", \
            "0.130651, 0.136258, 0.150711, 0.19053, 0.300374", \
            "0.157647, 0.163218, 0.1776, 0.217332, 0.327213", \
            "0.203868, 0.209453, 0.223823, 0.263459, 0.37301", \
            "0.25357, 0.25922, 0.27363, 0.31299, 0.4221" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064968, 0.071808, 0.090144, 0.144191, 0.301949", \
            "0.064988, 0.071824, 0.090159, 0.144198, 0.30195", \
            "0.06529, 0.072098, 0.090373, 0.144307, 0.30196", \
            "0.068505, 0.07503, 0.092734, 0.14562, 0.302271", \
            "0.07358, 0.07966, 0.09633, 0.14765, 0.30315" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.121466, 0.127079, 0.141539, 0.18136, 0.291153", \
            "0.130653, 0.13626, 0.150713, 0.190531, 0.300374", \
            "0.157648, 0.163219, 0.1776, 0.217332, 0.327213", \
            "0.203871, 0.209455, 0.223824, 0.263458, 0.373", \
            "0.25358, 0.25922, 0.27364, 0.31299, 0.4221" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064964, 0.071804, 0.09014, 0.144188, 0.301948", \
            "0.064984, 0.07182, 0.090156, 0.144197, 0.301949", \
            "0.065286, 0.072094, 0.090369, 0.144304, 0.30196", \
            "0.068501, 0.075025, 0.09273, 0.145617, 0.30227", \
            "0.07358, 0.07965, 0.09632, 0.14764, 0.30315" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.121632, 0.127244, 0.141705, 0.181526, 0.291319", \
            "0.130805, 0.136412, 0.150864, 0.190682, 0.300526", \
            "0.157787, 0.163359, 0.177739, 0.217472, 0.327353", \
            "0.204003, 0.209588, 0.22396, 0.263602, 0.37315", \
            "0.2537, 0.25935, 0.27376, 0.31312, 0.42224" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064966, 0.071802, 0.09014, 0.144188, 0.301948", \
            "0.064985, 0.071819, 0.090157, 0.144195, 0.301949", \
            "0.065285, 0.072095, 0.090369, 0.144304, 0.30196", \
            "0.06851, 0.075036, 0.092744, 0.145636, 0.302271", \
            "0.07358, 0.07966, 0.09633, 0.14766, 0.30317" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.121549, 0.127162, 0.141622, 0.181443, 0.291236", \
            "0.130729, 0.136336, 0.150789, 0.190607, 0.30045", \
            "0.157717, 0.163288, 0.177669, 0.217401, 0.327282", \
            "0.203936, 0.209521, 0.223892, 0.263529, 0.37308", \
            "0.25364, 0.25928, 0.2737, 0.31306, 0.42217" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064965, 0.071802, 0.090139, 0.144187, 0.301949", \
            "0.064985, 0.071818, 0.090156, 0.144195, 0.301949", \
            "0.065284, 0.072094, 0.090369, 0.144304, 0.301961", \
            "0.068505, 0.075029, 0.092736, 0.145632, 0.302271", \
            "0.07358, 0.07965, 0.09632, 0.14765, 0.30316" \
          );
        }
      }
    }
  }
}
