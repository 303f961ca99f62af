library ("npp_dp_1__ff_000C_1v80") {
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
  cell ("npp_dp_1") {
    area : 22.5216;
    cell_leakage_power : 1.34436;
    leakage_power () {
      value : 1.34971;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.33791;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 2.66602;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33791;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 2.66602;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.34971;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.023808;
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
      capacitance : 0.000906;
      rise_capacitance : 0.000834;
      fall_capacitance : 0.000906;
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
            "-0.062, -0.14", \
            "-0.109, -0.171" \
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
            "0.104, 0.296", \
            "0.14, 0.321" \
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
            "0.092, 0.165", \
            "0.23, 0.27" \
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
            "-0.037, -0.09", \
            "-0.053, -0.114" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000888;
      rise_capacitance : 0.000769;
      fall_capacitance : 0.000888;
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
            "-0.06, -0.138", \
            "-0.11, -0.171" \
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
            "0.103, 0.294", \
            "0.139, 0.32" \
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
            "0.092, 0.165", \
            "0.231, 0.27" \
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
            "-0.038, -0.091", \
            "-0.055, -0.115" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000764;
      rise_capacitance : 0.00073;
      fall_capacitance : 0.000764;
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
            "-0.061, -0.126", \
            "-0.089, -0.16" \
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
            "0.102, 0.285", \
            "0.134, 0.298" \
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
            "0.095, 0.154", \
            "0.24, 0.271" \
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
            "-0.042, -0.081", \
            "-0.07, -0.11" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000942;
      rise_capacitance : 0.000872;
      fall_capacitance : 0.000942;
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
            "-0.061, -0.125", \
            "-0.084, -0.16" \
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
            "0.102, 0.284", \
            "0.133, 0.297" \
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
            "0.095, 0.154", \
            "0.241, 0.272" \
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
            "-0.043, -0.082", \
            "-0.07, -0.111" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003477;
      rise_capacitance : 0.003477;
      fall_capacitance : 0.003426;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.032378, 0.032003, 0.032202, 0.036417, 0.044747" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.033664, 0.033251, 0.033021, 0.033322, 0.034719" \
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
            "-0.003038, -0.003039, -0.003038, -0.003038, -0.003037" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003385, 0.003272, 0.003217, 0.003192, 0.003179" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.087474;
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
            "0.029032, 0.033319, 0.044464, 0.076569, 0.168036", \
            "0.028988, 0.033215, 0.044319, 0.076483, 0.16809", \
            "0.02969, 0.033901, 0.045092, 0.077417, 0.169297", \
            "0.033817, 0.037998, 0.049205, 0.081569, 0.173582", \
            "0.041736, 0.04583, 0.056945, 0.089242, 0.181224" \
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
            "-0.001557, -0.005857, -0.017228, -0.049801, -0.141956", \
            "-0.001545, -0.005847, -0.01722, -0.049796, -0.141954", \
            "-0.001522, -0.005825, -0.017201, -0.049784, -0.141947", \
            "-0.00149, -0.005794, -0.017174, -0.049763, -0.141935", \
            "-0.001458, -0.005763, -0.017145, -0.049738, -0.141918" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.030991, 0.035368, 0.046904, 0.079578, 0.171066", \
            "0.031683, 0.036046, 0.047571, 0.080283, 0.171928", \
            "0.035452, 0.039728, 0.05117, 0.083901, 0.175849", \
            "0.043814, 0.047953, 0.059197, 0.091787, 0.183958", \
            "0.056329, 0.060341, 0.071364, 0.103687, 0.195807" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.031249, 0.035627, 0.047163, 0.079836, 0.171323", \
            "0.031904, 0.036268, 0.047794, 0.080506, 0.172149", \
            "0.035639, 0.039915, 0.051358, 0.08409, 0.176038", \
            "0.043983, 0.048122, 0.059367, 0.091957, 0.184127", \
            "0.056495, 0.060507, 0.071529, 0.103853, 0.195973" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.031281, 0.035658, 0.047194, 0.079869, 0.171354", \
            "0.031727, 0.036093, 0.047621, 0.080332, 0.171976", \
            "0.034375, 0.038673, 0.050142, 0.082881, 0.174822", \
            "0.040862, 0.045038, 0.056345, 0.088991, 0.181175", \
            "0.050915, 0.054972, 0.066078, 0.098511, 0.190697" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.031009, 0.035387, 0.046923, 0.079598, 0.171084", \
            "0.031441, 0.035807, 0.047336, 0.080048, 0.17169", \
            "0.03407, 0.038368, 0.049838, 0.082577, 0.174517", \
            "0.040544, 0.04472, 0.056027, 0.088674, 0.180858", \
            "0.050595, 0.054652, 0.065757, 0.098191, 0.190377" \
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
            "0.093277, 0.109045, 0.143999, 0.235476, 0.494269", \
            "0.099491, 0.11511, 0.149994, 0.241571, 0.500478", \
            "0.111156, 0.127213, 0.16263, 0.254634, 0.513793", \
            "0.131495, 0.14914, 0.186027, 0.278555, 0.537879", \
            "0.153798, 0.173155, 0.21138, 0.304576, 0.56383" \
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
            "0.017331, 0.028896, 0.059415, 0.146173, 0.391425", \
            "0.026803, 0.039157, 0.069673, 0.156475, 0.401733", \
            "0.037705, 0.059024, 0.096943, 0.183418, 0.428527", \
            "0.040777, 0.075926, 0.136587, 0.244417, 0.488527", \
            "0.025207, 0.077937, 0.166537, 0.319907, 0.589537" \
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
            "0.032191, 0.048998, 0.092315, 0.222113, 0.601582", \
            "0.032271, 0.049151, 0.092414, 0.222127, 0.601582", \
            "0.034091, 0.050872, 0.093006, 0.222208, 0.601584", \
            "0.033517, 0.050102, 0.092314, 0.221543, 0.601601", \
            "0.038165, 0.053657, 0.093628, 0.220419, 0.6001" \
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
            "0.014436, 0.029595, 0.070272, 0.187325, 0.517719", \
            "0.018644, 0.031081, 0.070419, 0.187401, 0.517725", \
            "0.032021, 0.04741, 0.079066, 0.187403, 0.517712", \
            "0.055214, 0.077794, 0.118789, 0.209146, 0.51762", \
            "0.08697, 0.11849, 0.17358, 0.27885, 0.54201" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.080487, 0.096503, 0.132398, 0.225252, 0.484115", \
            "0.089872, 0.105853, 0.141733, 0.234644, 0.493668", \
            "0.117894, 0.133708, 0.169445, 0.262379, 0.52175", \
            "0.165566, 0.181677, 0.217564, 0.3105, 0.57006", \
            "0.22352, 0.24016, 0.27615, 0.36852, 0.62826" \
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
            "0.032167, 0.048841, 0.091971, 0.221968, 0.601586", \
            "0.032176, 0.048864, 0.091987, 0.221968, 0.601584", \
            "0.032893, 0.049367, 0.092222, 0.222005, 0.601584", \
            "0.036824, 0.052351, 0.094044, 0.222612, 0.60159", \
            "0.04197, 0.0564, 0.09598, 0.22339, 0.60207" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.081117, 0.097132, 0.133025, 0.225879, 0.484744", \
            "0.090423, 0.106407, 0.142287, 0.235197, 0.494222", \
            "0.118408, 0.134218, 0.169955, 0.26289, 0.52226", \
            "0.166011, 0.182134, 0.218049, 0.31103, 0.57059", \
            "0.22394, 0.24059, 0.27659, 0.369, 0.6288" \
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
            "0.032164, 0.048834, 0.091963, 0.221966, 0.601577", \
            "0.032178, 0.048864, 0.091982, 0.221967, 0.601579", \
            "0.032897, 0.049369, 0.09222, 0.222005, 0.601583", \
            "0.036846, 0.052379, 0.094111, 0.222661, 0.60159", \
            "0.04197, 0.05641, 0.09601, 0.22347, 0.60214" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.085959, 0.101969, 0.137858, 0.230714, 0.489593", \
            "0.093765, 0.109752, 0.145636, 0.238542, 0.497575", \
            "0.115357, 0.131247, 0.167051, 0.260005, 0.51936", \
            "0.152286, 0.168657, 0.20481, 0.297904, 0.55751", \
            "0.19518, 0.21226, 0.24881, 0.34156, 0.60142" \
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
            "0.032161, 0.048831, 0.09196, 0.221956, 0.60156", \
            "0.032175, 0.04886, 0.091978, 0.221963, 0.601576", \
            "0.032945, 0.049372, 0.092191, 0.221996, 0.601576", \
            "0.036726, 0.052471, 0.094074, 0.222598, 0.601593", \
            "0.04176, 0.05669, 0.09639, 0.22336, 0.60201" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.086291, 0.102302, 0.138191, 0.231046, 0.489926", \
            "0.094077, 0.110065, 0.145948, 0.238853, 0.497887", \
            "0.115642, 0.131531, 0.167333, 0.260286, 0.51964", \
            "0.152506, 0.168878, 0.205046, 0.298171, 0.55778", \
            "0.19537, 0.21245, 0.24902, 0.34179, 0.6017" \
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
            "0.03216, 0.048829, 0.091955, 0.221955, 0.601568", \
            "0.032175, 0.048853, 0.091971, 0.221962, 0.601584", \
            "0.03296, 0.049366, 0.092188, 0.221994, 0.601584", \
            "0.036732, 0.052485, 0.094113, 0.222633, 0.601595", \
            "0.04176, 0.0567, 0.0964, 0.22341, 0.60205" \
          );
        }
      }
    }
  }
}
