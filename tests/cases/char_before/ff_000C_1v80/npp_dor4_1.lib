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
            "-0.049, -0.116", \
            "-0.099, -0.149" \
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
            "0.13, 0.309" \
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
            "0.083, 0.139", \
            "0.254, 0.272" \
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
            "-0.036, -0.074", \
            "-0.061, -0.101" \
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
            "-0.049, -0.116", \
            "-0.099, -0.149" \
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
            "0.13, 0.309" \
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
            "0.083, 0.139", \
            "0.254, 0.272" \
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
            "-0.036, -0.074", \
            "-0.061, -0.101" \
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
            "-0.049, -0.116", \
            "-0.099, -0.149" \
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
            "0.13, 0.309" \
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
            "0.083, 0.139", \
            "0.254, 0.272" \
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
            "-0.036, -0.074", \
            "-0.061, -0.102" \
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
            "-0.049, -0.116", \
            "-0.099, -0.149" \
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
            "0.13, 0.309" \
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
            "0.083, 0.139", \
            "0.254, 0.272" \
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
            "-0.036, -0.074", \
            "-0.061, -0.101" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003481;
      rise_capacitance : 0.003481;
      fall_capacitance : 0.003425;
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
            "0.030364, 0.029878, 0.031037, 0.036016, 0.044566" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034699, 0.034233, 0.034005, 0.034336, 0.035762" \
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
            "-0.003039, -0.003039, -0.003039, -0.003038, -0.003038" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003379, 0.003272, 0.003219, 0.003195, 0.003183" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.087538;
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
            "0.027956, 0.032195, 0.043262, 0.075401, 0.166959", \
            "0.027962, 0.03214, 0.043208, 0.07542, 0.167109", \
            "0.029119, 0.033343, 0.044546, 0.076901, 0.168818", \
            "0.033782, 0.037972, 0.049185, 0.081562, 0.173591", \
            "0.041828, 0.045932, 0.057058, 0.089366, 0.181361" \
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
            "-0.001579, -0.005885, -0.017269, -0.049869, -0.142065", \
            "-0.001579, -0.005885, -0.017269, -0.04987, -0.142066", \
            "-0.001578, -0.005885, -0.017269, -0.049869, -0.142065", \
            "-0.001577, -0.005884, -0.017268, -0.049868, -0.142064", \
            "-0.001576, -0.005882, -0.017266, -0.049867, -0.142063" \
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
            "0.029879, 0.034297, 0.045844, 0.078503, 0.16999", \
            "0.030564, 0.034962, 0.046504, 0.079209, 0.170851", \
            "0.033999, 0.038306, 0.049782, 0.082525, 0.174468", \
            "0.041128, 0.045305, 0.05661, 0.089254, 0.181436", \
            "0.051775, 0.055828, 0.066925, 0.099346, 0.191522" \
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
            "0.029753, 0.034171, 0.045718, 0.078377, 0.169864", \
            "0.030437, 0.034835, 0.046377, 0.079081, 0.170723", \
            "0.03387, 0.038177, 0.049653, 0.082396, 0.174339", \
            "0.040998, 0.045176, 0.056481, 0.089125, 0.181306", \
            "0.051645, 0.055698, 0.066795, 0.099216, 0.191391" \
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
            "0.029884, 0.034301, 0.045848, 0.078508, 0.169994", \
            "0.030556, 0.034954, 0.046496, 0.079201, 0.170844", \
            "0.033978, 0.038285, 0.049762, 0.082505, 0.174449", \
            "0.041101, 0.045278, 0.056583, 0.089228, 0.181409", \
            "0.051746, 0.055799, 0.066897, 0.099317, 0.191493" \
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
            "0.029759, 0.034176, 0.045723, 0.078382, 0.16987", \
            "0.030436, 0.034834, 0.046376, 0.079081, 0.170723", \
            "0.033862, 0.038169, 0.049645, 0.082389, 0.174332", \
            "0.040988, 0.045165, 0.05647, 0.089114, 0.181295", \
            "0.051633, 0.055687, 0.066784, 0.099204, 0.19138" \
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
            "0.076268, 0.09054, 0.123771, 0.214804, 0.473794", \
            "0.083808, 0.09794, 0.131201, 0.222376, 0.481469", \
            "0.0999, 0.11474, 0.148613, 0.240153, 0.499424", \
            "0.124069, 0.140565, 0.175779, 0.267597, 0.52699", \
            "0.146152, 0.164914, 0.20165, 0.293932, 0.55314" \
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
            "0.017349, 0.02893, 0.059458, 0.146177, 0.391376", \
            "0.026809, 0.039168, 0.069686, 0.156453, 0.401663", \
            "0.037706, 0.059023, 0.096943, 0.183396, 0.428457", \
            "0.040773, 0.075918, 0.136583, 0.244417, 0.488487", \
            "0.025197, 0.077927, 0.166537, 0.319907, 0.589517" \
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
            "0.028161, 0.045007, 0.089346, 0.221159, 0.601342", \
            "0.028312, 0.045171, 0.089415, 0.221165, 0.601341", \
            "0.029587, 0.046179, 0.089905, 0.22121, 0.601342", \
            "0.031239, 0.046878, 0.089127, 0.220212, 0.601357", \
            "0.037235, 0.051724, 0.090916, 0.219038, 0.59968" \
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
            "0.014469, 0.029621, 0.07025, 0.187243, 0.517639", \
            "0.018661, 0.031088, 0.070391, 0.187326, 0.517651", \
            "0.032031, 0.047409, 0.079044, 0.187346, 0.517647", \
            "0.055221, 0.077795, 0.118777, 0.209117, 0.51757", \
            "0.08698, 0.11849, 0.17357, 0.27883, 0.54197" \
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
            "0.068361, 0.083094, 0.117475, 0.209808, 0.468645", \
            "0.077879, 0.092565, 0.126946, 0.219357, 0.478365", \
            "0.103241, 0.117885, 0.152175, 0.244638, 0.504", \
            "0.139342, 0.154541, 0.18912, 0.281729, 0.54134", \
            "0.17718, 0.19332, 0.22823, 0.3202, 0.58018" \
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
            "0.028099, 0.044772, 0.089047, 0.221082, 0.601342", \
            "0.02812, 0.044812, 0.089062, 0.221082, 0.601342", \
            "0.029524, 0.045699, 0.089345, 0.221106, 0.601339", \
            "0.034351, 0.049214, 0.091212, 0.22175, 0.601355", \
            "0.04035, 0.05412, 0.09343, 0.2223, 0.60191" \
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
            "0.068362, 0.083094, 0.117473, 0.209806, 0.468643", \
            "0.077882, 0.092566, 0.126946, 0.219356, 0.478365", \
            "0.103244, 0.117886, 0.152175, 0.244637, 0.504", \
            "0.139347, 0.154544, 0.189121, 0.281728, 0.54134", \
            "0.17719, 0.19332, 0.22823, 0.3202, 0.58018" \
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
            "0.028095, 0.044768, 0.089044, 0.221081, 0.601345", \
            "0.028116, 0.044808, 0.08906, 0.221081, 0.601343", \
            "0.029521, 0.045694, 0.08934, 0.221105, 0.60134", \
            "0.03435, 0.049211, 0.091207, 0.221749, 0.601356", \
            "0.04035, 0.05412, 0.09342, 0.22229, 0.60191" \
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
            "0.068524, 0.083255, 0.117635, 0.209968, 0.468805", \
            "0.078024, 0.092711, 0.127091, 0.219501, 0.478509", \
            "0.103385, 0.118027, 0.152316, 0.244778, 0.50414", \
            "0.139472, 0.154669, 0.189254, 0.281876, 0.54148", \
            "0.1773, 0.19345, 0.22836, 0.32034, 0.58034" \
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
            "0.028095, 0.044768, 0.089042, 0.221081, 0.601343", \
            "0.028117, 0.044807, 0.089059, 0.221081, 0.601338", \
            "0.029525, 0.0457, 0.089342, 0.221105, 0.601338", \
            "0.034352, 0.049218, 0.091224, 0.221757, 0.601358", \
            "0.04035, 0.05413, 0.09343, 0.22232, 0.60193" \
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
            "0.068443, 0.083175, 0.117554, 0.209887, 0.468724", \
            "0.077953, 0.092639, 0.127018, 0.219428, 0.478437", \
            "0.103315, 0.117956, 0.152244, 0.244707, 0.50407", \
            "0.139409, 0.154606, 0.189187, 0.281801, 0.54141", \
            "0.17724, 0.19338, 0.22829, 0.32027, 0.58026" \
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
            "0.028095, 0.044767, 0.089043, 0.22108, 0.601344", \
            "0.028116, 0.044808, 0.089059, 0.221082, 0.601341", \
            "0.029521, 0.045696, 0.089341, 0.221105, 0.60134", \
            "0.034349, 0.049214, 0.091216, 0.221754, 0.601353", \
            "0.04035, 0.05412, 0.09343, 0.2223, 0.60192" \
          );
        }
      }
    }
  }
}
