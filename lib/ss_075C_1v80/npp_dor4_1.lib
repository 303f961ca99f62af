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
    area : 31.9056;
    cell_leakage_power : 0.739033;
    leakage_power () {
      value : 1.21254;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 3.63341;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.03528;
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
      capacitance : 0.001125;
      rise_capacitance : 0.001125;
      fall_capacitance : 0.001103;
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
            "-0.008, -0.019", \
            "-0.03, -0.067" \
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
            "0.215, 0.371", \
            "0.331, 0.482" \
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
            "0.232, 0.324", \
            "0.382, 0.468" \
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
            "-0.146, -0.238", \
            "-0.281, -0.369" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001226;
      rise_capacitance : 0.001226;
      fall_capacitance : 0.001207;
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
            "-0.007, -0.021", \
            "-0.031, -0.067" \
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
            "0.214, 0.371", \
            "0.331, 0.482" \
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
            "0.231, 0.324", \
            "0.382, 0.468" \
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
            "-0.147, -0.238", \
            "-0.281, -0.369" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001143;
      rise_capacitance : 0.001143;
      fall_capacitance : 0.001122;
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
            "-0.006, -0.019", \
            "-0.03, -0.067" \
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
            "0.215, 0.371", \
            "0.331, 0.482" \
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
            "0.232, 0.324", \
            "0.382, 0.468" \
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
            "-0.146, -0.238", \
            "-0.281, -0.369" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001245;
      rise_capacitance : 0.001245;
      fall_capacitance : 0.001226;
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
            "-0.007, -0.019", \
            "-0.03, -0.067" \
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
            "0.214, 0.371", \
            "0.331, 0.482" \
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
            "0.233, 0.324", \
            "0.382, 0.468" \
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
            "-0.147, -0.238", \
            "-0.281, -0.369" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004739;
      rise_capacitance : 0.004674;
      fall_capacitance : 0.004739;
      clock : "true";
      min_pulse_width_high : 0.42;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A1|A2|A3|A4";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.080102, 0.079088, 0.083421, 0.102335, 0.125975" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036783, 0.036336, 0.035738, 0.035301, 0.035442" \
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
            "-0.000993, -0.000991, -0.000986, -0.000975, -0.000974" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007819, 0.00729, 0.006658, 0.006303, 0.006152" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.039617;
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.068944, 0.07104, 0.076394, 0.091223, 0.132422", \
            "0.069328, 0.071258, 0.076389, 0.09107, 0.13222", \
            "0.071557, 0.07345, 0.078512, 0.093118, 0.134232", \
            "0.081696, 0.083572, 0.088612, 0.103205, 0.144369", \
            "0.100768, 0.102626, 0.107611, 0.122107, 0.16318" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.024683, 0.022734, 0.017548, 0.002609, -0.039127", \
            "0.02474, 0.022791, 0.017589, 0.002642, -0.039119", \
            "0.024835, 0.022881, 0.017666, 0.002694, -0.03909", \
            "0.024953, 0.022994, 0.017766, 0.002776, -0.039035", \
            "0.025056, 0.023095, 0.017867, 0.002861, -0.038977" \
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.071949, 0.074097, 0.079571, 0.094771, 0.136788", \
            "0.072804, 0.074779, 0.080024, 0.095068, 0.137053", \
            "0.074766, 0.076702, 0.081891, 0.096862, 0.138818", \
            "0.082498, 0.084413, 0.089544, 0.104399, 0.146232", \
            "0.09655, 0.09843, 0.103491, 0.118185, 0.15976" \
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.071827, 0.073975, 0.079448, 0.094645, 0.136666", \
            "0.072681, 0.074656, 0.079901, 0.094947, 0.136932", \
            "0.074653, 0.076587, 0.081775, 0.096747, 0.138703", \
            "0.082393, 0.084306, 0.089437, 0.104295, 0.146128", \
            "0.09645, 0.098332, 0.103392, 0.118084, 0.159659" \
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.071959, 0.074109, 0.079584, 0.094783, 0.136803", \
            "0.072811, 0.074787, 0.080033, 0.095077, 0.137062", \
            "0.074775, 0.076712, 0.081899, 0.096871, 0.138826", \
            "0.082507, 0.084422, 0.089551, 0.104408, 0.146241", \
            "0.096557, 0.098439, 0.103497, 0.118193, 0.159767" \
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.071817, 0.073966, 0.07944, 0.094639, 0.136657", \
            "0.072669, 0.074644, 0.079889, 0.094937, 0.136918", \
            "0.07464, 0.076573, 0.081761, 0.096732, 0.138691", \
            "0.082375, 0.084289, 0.089419, 0.104276, 0.146108", \
            "0.096428, 0.09831, 0.103369, 0.118064, 0.159638" \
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.220036, 0.223852, 0.233735, 0.2602, 0.328408", \
            "0.229135, 0.232971, 0.242826, 0.269291, 0.337509", \
            "0.261483, 0.265288, 0.275151, 0.301593, 0.36982", \
            "0.35012, 0.35394, 0.363804, 0.390313, 0.458676", \
            "0.49737, 0.50125, 0.5112, 0.53785, 0.60622" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.038979, 0.042237, 0.050901, 0.075408, 0.142336", \
            "0.049982, 0.053254, 0.061933, 0.086513, 0.153544", \
            "0.076537, 0.080579, 0.090521, 0.115317, 0.182335", \
            "0.10814, 0.114673, 0.130658, 0.168787, 0.247267", \
            "0.129737, 0.139427, 0.163007, 0.218677, 0.331177" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.080418, 0.084482, 0.095414, 0.126986, 0.218538", \
            "0.080446, 0.084543, 0.095459, 0.12704, 0.218533", \
            "0.080633, 0.084703, 0.095633, 0.127116, 0.2186", \
            "0.081568, 0.08562, 0.096395, 0.127608, 0.218799", \
            "0.083735, 0.0877, 0.09821, 0.129, 0.21957" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.05003, 0.054146, 0.065307, 0.096978, 0.184927", \
            "0.050189, 0.054273, 0.065432, 0.097193, 0.185155", \
            "0.062901, 0.065891, 0.074292, 0.101017, 0.185146", \
            "0.098391, 0.102119, 0.111732, 0.137063, 0.204279", \
            "0.14725, 0.15202, 0.16428, 0.19619, 0.27001" \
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.22327, 0.227146, 0.237155, 0.264065, 0.333282", \
            "0.23317, 0.237044, 0.247066, 0.273971, 0.343213", \
            "0.259249, 0.263108, 0.273127, 0.300004, 0.369289", \
            "0.32553, 0.32939, 0.33935, 0.36613, 0.4353", \
            "0.4324, 0.43629, 0.44633, 0.47325, 0.54233" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.080165, 0.084255, 0.095087, 0.126544, 0.218099", \
            "0.080167, 0.084242, 0.095087, 0.126514, 0.218101", \
            "0.080202, 0.084293, 0.095107, 0.126582, 0.218105", \
            "0.080591, 0.084648, 0.09545, 0.12685, 0.21819", \
            "0.0838, 0.08779, 0.09835, 0.12908, 0.21932" \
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.223142, 0.227009, 0.237029, 0.263927, 0.333157", \
            "0.233006, 0.236901, 0.246915, 0.273816, 0.34307", \
            "0.259113, 0.262977, 0.27297, 0.299872, 0.369156", \
            "0.32542, 0.32926, 0.33922, 0.36602, 0.43518", \
            "0.4323, 0.43619, 0.44625, 0.47315, 0.54223" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.080169, 0.084241, 0.095067, 0.126521, 0.218089", \
            "0.080183, 0.08427, 0.095092, 0.126558, 0.21805", \
            "0.080217, 0.084299, 0.095132, 0.12659, 0.218103", \
            "0.080596, 0.084626, 0.095478, 0.12684, 0.21821", \
            "0.08379, 0.0878, 0.09833, 0.12905, 0.21935" \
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.223321, 0.227192, 0.237208, 0.264118, 0.333346", \
            "0.233208, 0.237106, 0.247112, 0.274019, 0.34326", \
            "0.259286, 0.263151, 0.273168, 0.300049, 0.369336", \
            "0.32557, 0.32942, 0.33938, 0.36618, 0.43534", \
            "0.43243, 0.43632, 0.44636, 0.47328, 0.54237" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.080169, 0.084244, 0.09508, 0.126545, 0.218065", \
            "0.080174, 0.084256, 0.095092, 0.126525, 0.218055", \
            "0.08019, 0.084296, 0.095106, 0.126589, 0.218104", \
            "0.080602, 0.084624, 0.095487, 0.12685, 0.2182", \
            "0.08381, 0.08777, 0.09835, 0.12906, 0.21934" \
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
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.223286, 0.227141, 0.237147, 0.264066, 0.333288", \
            "0.233159, 0.237034, 0.247033, 0.273945, 0.343179", \
            "0.259214, 0.263076, 0.273093, 0.29999, 0.369269", \
            "0.32553, 0.32938, 0.33935, 0.36613, 0.43529", \
            "0.43239, 0.43629, 0.44634, 0.47325, 0.54233" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000396, 0.00158, 0.00475, 0.0139, 0.0396" \
          );
          values ( \
            "0.080185, 0.08425, 0.095084, 0.126546, 0.218108", \
            "0.080174, 0.084273, 0.095094, 0.126556, 0.218067", \
            "0.080208, 0.084288, 0.095133, 0.126586, 0.218077", \
            "0.080602, 0.084677, 0.09546, 0.12687, 0.21822", \
            "0.0838, 0.08781, 0.09834, 0.12908, 0.21934" \
          );
        }
      }
    }
  }
}
