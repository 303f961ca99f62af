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
    area : 26.2752;
    cell_leakage_power : 0.745387;
    leakage_power () {
      value : 1.21715;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 3.64784;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23808;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23808;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23808;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23886;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23808;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23886;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23886;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23886;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23907;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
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
            "-0.032, -0.105", \
            "-0.053, -0.114" \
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
            "0.148, 0.331", \
            "0.22, 0.401" \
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
            "0.13, 0.221", \
            "0.302, 0.371" \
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
            "-0.068, -0.143", \
            "-0.118, -0.183" \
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
            "-0.031, -0.105", \
            "-0.053, -0.114" \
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
            "0.148, 0.331", \
            "0.22, 0.401" \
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
            "0.13, 0.221", \
            "0.3, 0.371" \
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
            "-0.068, -0.143", \
            "-0.118, -0.183" \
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
            "-0.029, -0.105", \
            "-0.053, -0.113" \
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
            "0.147, 0.331", \
            "0.219, 0.401" \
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
            "0.13, 0.221", \
            "0.302, 0.372" \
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
            "-0.068, -0.143", \
            "-0.118, -0.184" \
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
            "-0.03, -0.105", \
            "-0.053, -0.113" \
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
            "0.147, 0.331", \
            "0.22, 0.401" \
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
            "0.13, 0.221", \
            "0.302, 0.371" \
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
            "-0.068, -0.143", \
            "-0.118, -0.184" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00351;
      rise_capacitance : 0.00351;
      fall_capacitance : 0.003464;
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
            "0.043259, 0.042748, 0.042402, 0.045752, 0.052678" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.038776, 0.038458, 0.038129, 0.038, 0.038205" \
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
            "-0.002994, -0.002994, -0.002994, -0.002993, -0.002992" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004065, 0.003886, 0.003628, 0.003466, 0.003394" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.0666;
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.043665, 0.046888, 0.055435, 0.080009, 0.149917", \
            "0.04355, 0.046757, 0.055296, 0.079883, 0.149811", \
            "0.043955, 0.047157, 0.055709, 0.080341, 0.150322", \
            "0.046639, 0.04986, 0.058459, 0.083161, 0.153187", \
            "0.05219, 0.055384, 0.063949, 0.088625, 0.158624" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.009048, 0.005731, -0.003025, -0.027978, -0.098291", \
            "0.009066, 0.005748, -0.003009, -0.027956, -0.098265", \
            "0.009078, 0.005757, -0.003001, -0.027937, -0.098225", \
            "0.00908, 0.005759, -0.003, -0.027933, -0.098196", \
            "0.009082, 0.005761, -0.002997, -0.02793, -0.098189" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.045746, 0.049086, 0.057914, 0.082903, 0.152821", \
            "0.04598, 0.049306, 0.058123, 0.08313, 0.153092", \
            "0.047741, 0.05105, 0.059851, 0.0849, 0.155005", \
            "0.053308, 0.056557, 0.065266, 0.090262, 0.160524", \
            "0.061793, 0.064965, 0.073527, 0.098341, 0.168598" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.04562, 0.04896, 0.057788, 0.082777, 0.152695", \
            "0.045852, 0.049179, 0.057996, 0.083003, 0.152966", \
            "0.047612, 0.050921, 0.059722, 0.084772, 0.154876", \
            "0.053178, 0.056427, 0.065135, 0.090132, 0.160394", \
            "0.061663, 0.064835, 0.073397, 0.09821, 0.168466" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.045754, 0.049094, 0.057922, 0.082911, 0.152826", \
            "0.045975, 0.049302, 0.058119, 0.083126, 0.153089", \
            "0.047721, 0.05103, 0.059831, 0.084881, 0.154986", \
            "0.053278, 0.056527, 0.065235, 0.090232, 0.160495", \
            "0.061759, 0.064931, 0.073493, 0.098307, 0.168564" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.045627, 0.048967, 0.057795, 0.082784, 0.1527", \
            "0.045854, 0.049181, 0.057998, 0.083005, 0.152968", \
            "0.047606, 0.050915, 0.059716, 0.084766, 0.15487", \
            "0.053166, 0.056416, 0.065124, 0.090121, 0.160383", \
            "0.061649, 0.064821, 0.073383, 0.098197, 0.168454" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.139069, 0.14638, 0.164063, 0.208173, 0.321413", \
            "0.148492, 0.15581, 0.173512, 0.217662, 0.33094", \
            "0.17065, 0.178001, 0.19579, 0.240078, 0.35345", \
            "0.216765, 0.224603, 0.243142, 0.288204, 0.401811", \
            "0.275371, 0.284038, 0.304071, 0.351045, 0.46576" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.050966, 0.06319, 0.095763, 0.188791, 0.448903", \
            "0.061944, 0.074193, 0.106819, 0.199922, 0.460073", \
            "0.090919, 0.103677, 0.136244, 0.229343, 0.489507", \
            "0.131216, 0.151758, 0.197047, 0.295137, 0.554987", \
            "0.163557, 0.193727, 0.259497, 0.395087, 0.664187" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.049458, 0.056975, 0.076127, 0.129861, 0.288581", \
            "0.049507, 0.057016, 0.076147, 0.12986, 0.288577", \
            "0.050002, 0.057443, 0.076436, 0.129974, 0.288596", \
            "0.052581, 0.059873, 0.078445, 0.131049, 0.288853", \
            "0.057899, 0.064838, 0.082527, 0.133525, 0.289515" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.060031, 0.076033, 0.118856, 0.2418, 0.588344", \
            "0.060172, 0.076197, 0.119029, 0.241928, 0.58838", \
            "0.0692, 0.082278, 0.120677, 0.242032, 0.588403", \
            "0.105527, 0.119214, 0.151442, 0.25164, 0.58834", \
            "0.15548, 0.17301, 0.21357, 0.30789, 0.59964" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.12598, 0.133475, 0.151548, 0.196094, 0.309263", \
            "0.136132, 0.143628, 0.161707, 0.206295, 0.319537", \
            "0.166638, 0.174125, 0.192215, 0.23691, 0.350367", \
            "0.23199, 0.239666, 0.258079, 0.30308, 0.41681", \
            "0.31411, 0.3223, 0.34154, 0.3876, 0.50216" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.049077, 0.056487, 0.0755, 0.129345, 0.288459", \
            "0.049093, 0.056501, 0.075511, 0.129337, 0.288451", \
            "0.049287, 0.056679, 0.075638, 0.129375, 0.288443", \
            "0.053176, 0.060114, 0.078144, 0.130536, 0.288625", \
            "0.06122, 0.06749, 0.08404, 0.1342, 0.29015" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.125978, 0.133472, 0.151543, 0.196087, 0.309254", \
            "0.136136, 0.143631, 0.161708, 0.206295, 0.319534", \
            "0.16664, 0.174126, 0.192215, 0.236907, 0.350363", \
            "0.231993, 0.239668, 0.258079, 0.30308, 0.41681", \
            "0.31412, 0.3223, 0.34154, 0.3876, 0.50216" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.049074, 0.056483, 0.075495, 0.12934, 0.288456", \
            "0.049089, 0.056497, 0.075505, 0.129333, 0.288448", \
            "0.049283, 0.056675, 0.075633, 0.12937, 0.288435", \
            "0.053172, 0.060108, 0.078137, 0.130534, 0.288627", \
            "0.06121, 0.06749, 0.08404, 0.13419, 0.29015" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.126247, 0.133743, 0.151814, 0.196356, 0.309524", \
            "0.13638, 0.143877, 0.161953, 0.206539, 0.319779", \
            "0.166852, 0.174339, 0.192427, 0.23712, 0.350575", \
            "0.232193, 0.239869, 0.258286, 0.30329, 0.41702", \
            "0.3143, 0.32249, 0.34173, 0.38779, 0.50237" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.049074, 0.056481, 0.075496, 0.12934, 0.288455", \
            "0.049093, 0.056498, 0.075505, 0.129332, 0.288448", \
            "0.049282, 0.056673, 0.075634, 0.129369, 0.288443", \
            "0.053185, 0.060124, 0.078151, 0.130542, 0.288627", \
            "0.06122, 0.06749, 0.08404, 0.13421, 0.29018" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.126113, 0.133608, 0.151679, 0.196222, 0.309389", \
            "0.136259, 0.143755, 0.161831, 0.206417, 0.319657", \
            "0.166745, 0.174232, 0.19232, 0.237013, 0.350468", \
            "0.232092, 0.239768, 0.258182, 0.30318, 0.41691", \
            "0.31421, 0.32239, 0.34164, 0.38769, 0.50227" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.049071, 0.056481, 0.075495, 0.129339, 0.288456", \
            "0.049091, 0.056496, 0.075506, 0.129332, 0.288447", \
            "0.04928, 0.056673, 0.075634, 0.129368, 0.28844", \
            "0.053177, 0.060115, 0.078143, 0.130534, 0.288623", \
            "0.06121, 0.06748, 0.08404, 0.1342, 0.29016" \
          );
        }
      }
    }
  }
}
