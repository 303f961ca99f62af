library ("npp_dp_1__ss_075C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dp_1.spice";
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
  cell ("npp_dp_1") {
    area : 31.9056;
    cell_leakage_power : 1.52075;
    leakage_power () {
      value : 1.21826;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.21132;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61816;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21131;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.61814;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "A&!A_N&B&!B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "(A&B)|(A_N&B_N)";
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
    pin ("A") {
      direction : "input";
      capacitance : 0.000995;
      rise_capacitance : 0.000995;
      fall_capacitance : 0.000971;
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
            "-0.026, -0.105", \
            "-0.375, -0.48" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.336, 0.476", \
            "0.456, 0.59" \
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
            "0.362, 0.466", \
            "0.482, 0.582" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.244, -0.347", \
            "-0.395, -0.5" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001256;
      rise_capacitance : 0.001244;
      fall_capacitance : 0.001256;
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
            "-0.025, -0.103", \
            "-0.375, -0.48" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.335, 0.476", \
            "0.456, 0.59" \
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
            "0.363, 0.466", \
            "0.482, 0.582" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.243, -0.347", \
            "-0.395, -0.5" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00127;
      rise_capacitance : 0.00127;
      fall_capacitance : 0.001241;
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
            "-0.012, -0.041", \
            "-0.367, -0.448" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.33, 0.466", \
            "0.452, 0.578" \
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
            "0.366, 0.444", \
            "0.486, 0.56" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.248, -0.325", \
            "-0.399, -0.476" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001193;
      rise_capacitance : 0.001193;
      fall_capacitance : 0.001173;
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
            "-0.011, -0.037", \
            "-0.365, -0.448" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.329, 0.464", \
            "0.45, 0.576" \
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
            "0.367, 0.444", \
            "0.486, 0.562" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.247, -0.325", \
            "-0.399, -0.476" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004742;
      rise_capacitance : 0.004678;
      fall_capacitance : 0.004742;
      clock : "true";
      min_pulse_width_high : 0.42;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.108114, 0.107516, 0.109662, 0.121265, 0.144405" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036861, 0.036545, 0.035968, 0.035426, 0.035481" \
          );
        }
      }
      internal_power () {
        when : "!((A&B)|(A_N&B_N))";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.000156, 0.000159, 0.000168, 0.000177, 0.000182" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007828, 0.007289, 0.006661, 0.006309, 0.006157" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.039417;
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
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.086589, 0.088463, 0.093434, 0.106527, 0.148239", \
            "0.086353, 0.085136, 0.091593, 0.106978, 0.148007", \
            "0.087489, 0.089382, 0.09438, 0.108756, 0.149529", \
            "0.096649, 0.098496, 0.103421, 0.117704, 0.158407", \
            "0.118004, 0.119836, 0.124713, 0.138894, 0.179502" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.025804, 0.023862, 0.018729, 0.003942, -0.037606", \
            "0.025887, 0.023941, 0.018779, 0.003978, -0.037596", \
            "0.026005, 0.02405, 0.018874, 0.004043, -0.037559", \
            "0.026145, 0.024185, 0.018994, 0.004141, -0.037504", \
            "0.026271, 0.024307, 0.019112, 0.004242, -0.037429" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.089744, 0.091618, 0.096614, 0.10979, 0.152006", \
            "0.090059, 0.088677, 0.095252, 0.110809, 0.152352", \
            "0.091378, 0.093268, 0.098296, 0.112805, 0.154103", \
            "0.099299, 0.101157, 0.106112, 0.120524, 0.161705", \
            "0.117514, 0.119348, 0.124262, 0.138535, 0.179455" \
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
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.089477, 0.091355, 0.096352, 0.10953, 0.151744", \
            "0.089798, 0.088418, 0.094992, 0.110548, 0.152089", \
            "0.091117, 0.093016, 0.09804, 0.112548, 0.153847", \
            "0.099057, 0.100914, 0.105868, 0.120284, 0.161464", \
            "0.117278, 0.119112, 0.124018, 0.138297, 0.179217" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.089477, 0.091359, 0.096354, 0.109444, 0.151736", \
            "0.089714, 0.091581, 0.09481, 0.110442, 0.152003", \
            "0.090526, 0.092423, 0.097441, 0.111951, 0.153251", \
            "0.097141, 0.098999, 0.103957, 0.118363, 0.159541", \
            "0.112598, 0.114434, 0.119328, 0.133588, 0.174471" \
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
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.089752, 0.091632, 0.096624, 0.109704, 0.152012", \
            "0.089979, 0.091844, 0.095059, 0.110705, 0.152264", \
            "0.090783, 0.092677, 0.097699, 0.112214, 0.153511", \
            "0.097406, 0.099264, 0.104219, 0.118625, 0.159804", \
            "0.112855, 0.11469, 0.11959, 0.133846, 0.174726" \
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
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.345745, 0.350096, 0.361082, 0.38986, 0.461308", \
            "0.353627, 0.357957, 0.368964, 0.397749, 0.469177", \
            "0.384512, 0.388859, 0.399845, 0.428587, 0.500021", \
            "0.47757, 0.481864, 0.492811, 0.521558, 0.592929", \
            "0.65745, 0.66174, 0.67264, 0.70127, 0.77255" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.039085, 0.04241, 0.051135, 0.075709, 0.142813", \
            "0.050095, 0.053415, 0.062141, 0.086804, 0.154043", \
            "0.076605, 0.080671, 0.090614, 0.115396, 0.182583", \
            "0.108182, 0.11475, 0.13067, 0.168607, 0.247127", \
            "0.129777, 0.139477, 0.162947, 0.218277, 0.330687" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.09619, 0.100227, 0.110839, 0.140986, 0.228348", \
            "0.096205, 0.100203, 0.110791, 0.141005, 0.228394", \
            "0.096227, 0.100283, 0.110841, 0.141038, 0.228419", \
            "0.09635, 0.100368, 0.110988, 0.141211, 0.228519", \
            "0.09699, 0.10098, 0.11162, 0.14171, 0.22879" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.050615, 0.054836, 0.065983, 0.097477, 0.185035", \
            "0.050767, 0.054902, 0.066096, 0.097732, 0.185211", \
            "0.063238, 0.066289, 0.074702, 0.101365, 0.185202", \
            "0.098598, 0.102335, 0.111888, 0.137059, 0.20409", \
            "0.14735, 0.15217, 0.16427, 0.19597, 0.26975" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.346801, 0.351103, 0.362115, 0.391011, 0.462974", \
            "0.356252, 0.360597, 0.371596, 0.400503, 0.472482", \
            "0.384029, 0.38833, 0.399309, 0.428231, 0.50022", \
            "0.46132, 0.46559, 0.47658, 0.50547, 0.57741", \
            "0.60865, 0.61293, 0.62387, 0.65259, 0.72421" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.096169, 0.100226, 0.110723, 0.140836, 0.228033", \
            "0.096173, 0.100202, 0.110755, 0.140836, 0.228046", \
            "0.096182, 0.100213, 0.110719, 0.14082, 0.228047", \
            "0.0962, 0.10026, 0.11083, 0.14093, 0.22811", \
            "0.09653, 0.1006, 0.11124, 0.14132, 0.22841" \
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
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.34673, 0.351051, 0.362053, 0.390959, 0.462927", \
            "0.356184, 0.360508, 0.371506, 0.400409, 0.472387", \
            "0.383908, 0.388215, 0.399219, 0.428124, 0.50011", \
            "0.46129, 0.46557, 0.47655, 0.50546, 0.5774", \
            "0.60863, 0.61295, 0.62388, 0.65259, 0.72421" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.096165, 0.10023, 0.110762, 0.140839, 0.228063", \
            "0.096158, 0.100209, 0.110751, 0.140818, 0.228035", \
            "0.096163, 0.100244, 0.110757, 0.140826, 0.22806", \
            "0.09618, 0.10026, 0.11085, 0.14093, 0.22813", \
            "0.09662, 0.10066, 0.1112, 0.14131, 0.22843" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.35127, 0.355624, 0.366604, 0.395508, 0.467455", \
            "0.359474, 0.363787, 0.374784, 0.403686, 0.475676", \
            "0.379864, 0.384193, 0.395172, 0.424099, 0.49609", \
            "0.43801, 0.44231, 0.45329, 0.48218, 0.55409", \
            "0.54996, 0.55425, 0.56515, 0.59386, 0.66543" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.096133, 0.100217, 0.110708, 0.140798, 0.228038", \
            "0.096167, 0.100219, 0.110746, 0.140821, 0.228034", \
            "0.096169, 0.100202, 0.110713, 0.140837, 0.228041", \
            "0.09624, 0.1003, 0.11085, 0.14094, 0.22809", \
            "0.09704, 0.10108, 0.11154, 0.14157, 0.22851" \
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
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.351878, 0.356219, 0.367194, 0.396089, 0.468051", \
            "0.360042, 0.364365, 0.375374, 0.404265, 0.476259", \
            "0.380482, 0.384786, 0.395775, 0.424715, 0.49669", \
            "0.43862, 0.44294, 0.45391, 0.48281, 0.55472", \
            "0.55053, 0.55481, 0.56573, 0.59446, 0.66601" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000394, 0.00158, 0.00473, 0.0138, 0.0394" \
          );
          values ( \
            "0.096174, 0.100181, 0.110745, 0.140811, 0.228026", \
            "0.096197, 0.100233, 0.110754, 0.140841, 0.228052", \
            "0.096184, 0.100227, 0.110722, 0.140828, 0.228057", \
            "0.09621, 0.10031, 0.11086, 0.14095, 0.22812", \
            "0.09708, 0.10112, 0.11156, 0.14157, 0.22851" \
          );
        }
      }
    }
  }
}
