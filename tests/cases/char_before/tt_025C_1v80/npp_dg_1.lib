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
    cell_leakage_power : 0.491312;
    leakage_power () {
      value : 0.546968;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61348;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.55762;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032325;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.55762;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032325;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.557836;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032325;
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
      capacitance : 0.000783;
      rise_capacitance : 0.000678;
      fall_capacitance : 0.000783;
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
            "-0.026, -0.077", \
            "-0.028, -0.041" \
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
            "0.138, 0.321", \
            "0.205, 0.368" \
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
            "0.131, 0.219", \
            "0.29, 0.348" \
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
            "-0.07, -0.141", \
            "-0.115, -0.182" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000912;
      rise_capacitance : 0.000814;
      fall_capacitance : 0.000912;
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
            "-0.026, -0.076", \
            "-0.027, -0.041" \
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
            "0.138, 0.321", \
            "0.205, 0.368" \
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
            "0.131, 0.219", \
            "0.29, 0.348" \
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
            "-0.07, -0.141", \
            "-0.115, -0.182" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005008;
      rise_capacitance : 0.005008;
      fall_capacitance : 0.004946;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.062685, 0.060565, 0.059216, 0.064006, 0.073856" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.041288, 0.040775, 0.040313, 0.040177, 0.040504" \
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
            "-0.003636, -0.003635, -0.003635, -0.003635, -0.003634" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006017, 0.005426, 0.004843, 0.00455, 0.004419" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.055682;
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.061883, 0.064601, 0.071774, 0.092295, 0.150346", \
            "0.061743, 0.064433, 0.071564, 0.092053, 0.150135", \
            "0.062007, 0.064691, 0.071827, 0.092387, 0.150637", \
            "0.06526, 0.067956, 0.075125, 0.095776, 0.15416", \
            "0.072068, 0.074746, 0.081884, 0.1025, 0.160864" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.020097, 0.01735, 0.010063, -0.010848, -0.069665", \
            "0.020108, 0.017358, 0.010067, -0.010847, -0.069667", \
            "0.020114, 0.017362, 0.010069, -0.010847, -0.069667", \
            "0.020115, 0.017363, 0.01007, -0.010846, -0.069667", \
            "0.020116, 0.017364, 0.010071, -0.010845, -0.069666" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.064209, 0.067006, 0.074402, 0.09552, 0.154547", \
            "0.064598, 0.06738, 0.074752, 0.095846, 0.154893", \
            "0.067051, 0.06981, 0.077138, 0.098182, 0.157265", \
            "0.073658, 0.076376, 0.083614, 0.1045, 0.163471", \
            "0.083614, 0.086287, 0.093421, 0.114093, 0.172787" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.064087, 0.066884, 0.074281, 0.095398, 0.154425", \
            "0.064472, 0.067254, 0.074626, 0.09572, 0.154767", \
            "0.066918, 0.069677, 0.077005, 0.098049, 0.157132", \
            "0.07352, 0.076238, 0.083476, 0.104363, 0.163333", \
            "0.083474, 0.086147, 0.093282, 0.113953, 0.172649" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.146012, 0.150427, 0.161802, 0.192929, 0.278028", \
            "0.153916, 0.158319, 0.169675, 0.200799, 0.285953", \
            "0.173949, 0.178377, 0.189798, 0.221085, 0.306478", \
            "0.214668, 0.219262, 0.231006, 0.262715, 0.348502", \
            "0.263296, 0.268097, 0.280299, 0.3128, 0.399187" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.033493, 0.036829, 0.045672, 0.070959, 0.141953", \
            "0.044455, 0.047793, 0.056649, 0.081982, 0.153066", \
            "0.069242, 0.073806, 0.084828, 0.111298, 0.182296", \
            "0.096441, 0.103887, 0.121746, 0.163436, 0.247837", \
            "0.112997, 0.124037, 0.150367, 0.211167, 0.331987" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.069815, 0.075258, 0.089732, 0.131951, 0.254857", \
            "0.069907, 0.075345, 0.089813, 0.132004, 0.254868", \
            "0.070635, 0.076007, 0.090332, 0.132287, 0.254932", \
            "0.07122, 0.07663, 0.090907, 0.132518, 0.25505", \
            "0.07331, 0.078399, 0.092006, 0.132484, 0.253928" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.040042, 0.044404, 0.056019, 0.089592, 0.184663", \
            "0.040742, 0.044859, 0.056173, 0.089783, 0.184836", \
            "0.056362, 0.059405, 0.06775, 0.095117, 0.184946", \
            "0.090814, 0.095156, 0.105983, 0.133432, 0.204951", \
            "0.13739, 0.14313, 0.15737, 0.19282, 0.27208" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.138107, 0.142626, 0.154275, 0.186126, 0.272437", \
            "0.147886, 0.152401, 0.164048, 0.195897, 0.28225", \
            "0.177125, 0.181627, 0.193244, 0.225068, 0.311492", \
            "0.234668, 0.239187, 0.250842, 0.282637, 0.36889", \
            "0.30289, 0.30747, 0.31921, 0.35106, 0.43727" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.069601, 0.075016, 0.089438, 0.13161, 0.254693", \
            "0.069618, 0.07503, 0.089452, 0.131619, 0.254693", \
            "0.069782, 0.075183, 0.089585, 0.131703, 0.254711", \
            "0.072392, 0.077616, 0.091602, 0.132932, 0.255012", \
            "0.077, 0.08193, 0.09528, 0.13546, 0.25636" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.138179, 0.142698, 0.154346, 0.186196, 0.272506", \
            "0.147953, 0.152468, 0.164114, 0.195963, 0.282315", \
            "0.177183, 0.181683, 0.1933, 0.225123, 0.311547", \
            "0.234724, 0.239244, 0.250898, 0.282693, 0.36895", \
            "0.30294, 0.30752, 0.31926, 0.35112, 0.43732" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.069596, 0.075011, 0.089433, 0.131607, 0.254691", \
            "0.069612, 0.075026, 0.089447, 0.131615, 0.254691", \
            "0.069777, 0.075179, 0.08958, 0.131699, 0.254704", \
            "0.072392, 0.077614, 0.091601, 0.132935, 0.255015", \
            "0.07699, 0.08193, 0.09528, 0.13546, 0.25636" \
          );
        }
      }
    }
  }
}
