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
    area : 22.5216;
    cell_leakage_power : 0.772617;
    leakage_power () {
      value : 1.33883;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 2.68101;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35612;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35612;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35612;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35667;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35612;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35667;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35667;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35667;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35682;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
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
      capacitance : 0.000806;
      rise_capacitance : 0.000689;
      fall_capacitance : 0.000806;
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
            "-0.061, -0.118", \
            "-0.107, -0.165" \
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
            "0.09, 0.285", \
            "0.131, 0.307" \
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
            "0.08, 0.134", \
            "0.253, 0.269" \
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
            "-0.04, -0.08", \
            "-0.06, -0.102" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000916;
      rise_capacitance : 0.000795;
      fall_capacitance : 0.000916;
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
            "-0.06, -0.118", \
            "-0.107, -0.165" \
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
            "0.091, 0.285", \
            "0.131, 0.307" \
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
            "0.079, 0.134", \
            "0.253, 0.269" \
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
            "-0.04, -0.079", \
            "-0.061, -0.103" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000843;
      rise_capacitance : 0.000719;
      fall_capacitance : 0.000843;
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
            "-0.061, -0.118", \
            "-0.107, -0.165" \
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
            "0.09, 0.285", \
            "0.131, 0.307" \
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
            "0.08, 0.134", \
            "0.255, 0.269" \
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
            "-0.04, -0.08", \
            "-0.06, -0.102" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000936;
      rise_capacitance : 0.000814;
      fall_capacitance : 0.000936;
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
            "-0.06, -0.118", \
            "-0.107, -0.165" \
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
            "0.091, 0.285", \
            "0.131, 0.307" \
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
            "0.081, 0.134", \
            "0.253, 0.269" \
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
            "-0.04, -0.079", \
            "-0.061, -0.103" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003481;
      rise_capacitance : 0.003481;
      fall_capacitance : 0.003429;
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
            "0.030368, 0.029881, 0.031038, 0.036017, 0.044566" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034714, 0.034242, 0.034011, 0.034344, 0.03577" \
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
            "-0.003039, -0.003039, -0.003039, -0.003041, -0.00304" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003389, 0.003274, 0.003219, 0.003195, 0.003185" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.087495;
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.027959, 0.032198, 0.043263, 0.07536, 0.166929", \
            "0.027967, 0.032145, 0.043211, 0.075375, 0.167085", \
            "0.029124, 0.033347, 0.044548, 0.07687, 0.168798", \
            "0.033789, 0.037973, 0.049187, 0.081537, 0.173563", \
            "0.04183, 0.045934, 0.057057, 0.089348, 0.181332" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "-0.001579, -0.005885, -0.017268, -0.04987, -0.142067", \
            "-0.001579, -0.005885, -0.017269, -0.04987, -0.142066", \
            "-0.001579, -0.005884, -0.017269, -0.049867, -0.142065", \
            "-0.001576, -0.005884, -0.017266, -0.049868, -0.142063", \
            "-0.001578, -0.005882, -0.017262, -0.049865, -0.142064" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.029885, 0.034304, 0.045848, 0.078475, 0.169967", \
            "0.030571, 0.034969, 0.04651, 0.079186, 0.170831", \
            "0.034005, 0.038315, 0.049789, 0.082506, 0.174449", \
            "0.041137, 0.045314, 0.05662, 0.089236, 0.181418", \
            "0.051785, 0.055836, 0.066935, 0.099354, 0.191504" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.029759, 0.034177, 0.045723, 0.078352, 0.169843", \
            "0.030444, 0.034842, 0.046382, 0.079059, 0.170703", \
            "0.033877, 0.038184, 0.04966, 0.082377, 0.174321", \
            "0.041007, 0.045185, 0.056489, 0.089106, 0.181288", \
            "0.051655, 0.055706, 0.066805, 0.099225, 0.191373" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.029889, 0.034307, 0.045852, 0.078482, 0.169972", \
            "0.030562, 0.03496, 0.046502, 0.079173, 0.17082", \
            "0.033986, 0.038293, 0.04977, 0.082487, 0.174429", \
            "0.04111, 0.045287, 0.056594, 0.08921, 0.181391", \
            "0.051758, 0.05581, 0.066907, 0.099326, 0.191474" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.029765, 0.034183, 0.045728, 0.078355, 0.169846", \
            "0.030443, 0.034841, 0.046383, 0.07906, 0.170701", \
            "0.033869, 0.038177, 0.049652, 0.082369, 0.174312", \
            "0.040996, 0.045174, 0.056477, 0.089097, 0.181276", \
            "0.051643, 0.055694, 0.066794, 0.099212, 0.19136" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.076267, 0.090543, 0.123772, 0.214811, 0.473837", \
            "0.083814, 0.097951, 0.131213, 0.222391, 0.481494", \
            "0.099905, 0.114741, 0.148614, 0.240153, 0.499431", \
            "0.124051, 0.140559, 0.175775, 0.267586, 0.527023", \
            "0.146099, 0.164887, 0.201623, 0.29393, 0.55312" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.017351, 0.028939, 0.059494, 0.146228, 0.391419", \
            "0.026803, 0.039162, 0.069734, 0.156499, 0.401713", \
            "0.037679, 0.05897, 0.096914, 0.183428, 0.428457", \
            "0.040713, 0.075705, 0.13658, 0.244367, 0.488517", \
            "0.025107, 0.077657, 0.166527, 0.319747, 0.589557" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.028216, 0.045051, 0.089406, 0.221482, 0.601465", \
            "0.028367, 0.045197, 0.089488, 0.221564, 0.601609", \
            "0.029661, 0.046215, 0.089995, 0.221611, 0.601618", \
            "0.031293, 0.04696, 0.089227, 0.220335, 0.601493", \
            "0.037345, 0.051854, 0.090943, 0.219506, 0.599861" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.014477, 0.029671, 0.070407, 0.187577, 0.518106", \
            "0.01867, 0.031121, 0.070463, 0.187718, 0.517858", \
            "0.032078, 0.047476, 0.0792, 0.187686, 0.518109", \
            "0.055318, 0.077967, 0.119159, 0.209384, 0.51793", \
            "0.08713, 0.11871, 0.17427, 0.27952, 0.54242" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.068374, 0.083099, 0.117479, 0.209814, 0.468709", \
            "0.077884, 0.092573, 0.126952, 0.21937, 0.478396", \
            "0.103246, 0.117894, 0.152181, 0.244656, 0.50407", \
            "0.139321, 0.154528, 0.189111, 0.281715, 0.54133", \
            "0.1771, 0.19327, 0.22818, 0.32016, 0.58017" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.028135, 0.044817, 0.089134, 0.221295, 0.601509", \
            "0.028133, 0.044841, 0.08915, 0.221335, 0.601567", \
            "0.029582, 0.045719, 0.089444, 0.221281, 0.601371", \
            "0.034433, 0.049292, 0.091244, 0.221937, 0.601638", \
            "0.04056, 0.05423, 0.09351, 0.22263, 0.6022" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.068362, 0.083098, 0.117477, 0.209818, 0.468706", \
            "0.07789, 0.092573, 0.126952, 0.219369, 0.478405", \
            "0.103245, 0.117898, 0.152181, 0.244656, 0.50407", \
            "0.139327, 0.154533, 0.189109, 0.281715, 0.54137", \
            "0.17711, 0.19327, 0.22818, 0.32016, 0.58016" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.028149, 0.044808, 0.089136, 0.221457, 0.601523", \
            "0.028131, 0.044832, 0.089155, 0.221193, 0.60157", \
            "0.029566, 0.045746, 0.089434, 0.221281, 0.601411", \
            "0.034506, 0.049269, 0.091286, 0.222077, 0.601401", \
            "0.04061, 0.05423, 0.09352, 0.22268, 0.602" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.068536, 0.083259, 0.117639, 0.209983, 0.468841", \
            "0.078032, 0.09272, 0.127097, 0.219513, 0.47857", \
            "0.103399, 0.118036, 0.152321, 0.244794, 0.5042", \
            "0.139446, 0.154657, 0.189243, 0.281868, 0.54149", \
            "0.17723, 0.19339, 0.22831, 0.3203, 0.58031" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.028132, 0.044795, 0.08915, 0.221315, 0.601566", \
            "0.028177, 0.044842, 0.089152, 0.221456, 0.601397", \
            "0.029566, 0.04574, 0.089415, 0.221324, 0.601396", \
            "0.034408, 0.0493, 0.09125, 0.222133, 0.601592", \
            "0.0405, 0.05423, 0.09353, 0.22255, 0.60207" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.068444, 0.083181, 0.117559, 0.209892, 0.46879", \
            "0.077962, 0.092644, 0.127024, 0.219447, 0.478499", \
            "0.103321, 0.117967, 0.15225, 0.244724, 0.50413", \
            "0.139378, 0.154592, 0.189173, 0.281796, 0.54145", \
            "0.17717, 0.19333, 0.22824, 0.32023, 0.58024" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.02815, 0.044811, 0.089153, 0.221256, 0.601478", \
            "0.028142, 0.044847, 0.089152, 0.221299, 0.601373", \
            "0.029547, 0.045742, 0.089437, 0.221335, 0.601512", \
            "0.034454, 0.049283, 0.091305, 0.222072, 0.6015", \
            "0.04059, 0.05423, 0.09346, 0.2227, 0.60204" \
          );
        }
      }
    }
  }
}
