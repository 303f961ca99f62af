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
      capacitance : 0.000907;
      rise_capacitance : 0.000834;
      fall_capacitance : 0.000907;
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
            "-0.073, -0.149", \
            "-0.118, -0.194" \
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
            "0.105, 0.295", \
            "0.14, 0.322" \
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
            "0.085, 0.159", \
            "0.229, 0.268" \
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
            "-0.042, -0.098", \
            "-0.055, -0.114" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.00089;
      rise_capacitance : 0.000767;
      fall_capacitance : 0.00089;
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
            "-0.072, -0.147", \
            "-0.118, -0.194" \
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
            "0.104, 0.295", \
            "0.138, 0.322" \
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
            "0.086, 0.159", \
            "0.229, 0.27" \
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
            "-0.043, -0.098", \
            "-0.058, -0.116" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000761;
      rise_capacitance : 0.00073;
      fall_capacitance : 0.000761;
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
            "-0.065, -0.125", \
            "-0.11, -0.17" \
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
            "0.101, 0.281", \
            "0.134, 0.294" \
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
            "0.089, 0.147", \
            "0.239, 0.27" \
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
            "-0.047, -0.089", \
            "-0.069, -0.111" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000944;
      rise_capacitance : 0.000872;
      fall_capacitance : 0.000944;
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
            "-0.066, -0.125", \
            "-0.11, -0.17" \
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
            "0.1, 0.281", \
            "0.134, 0.292" \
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
            "0.09, 0.147", \
            "0.239, 0.27" \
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
            "-0.047, -0.088", \
            "-0.07, -0.112" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003477;
      rise_capacitance : 0.003477;
      fall_capacitance : 0.003429;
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
            "0.032376, 0.032003, 0.032203, 0.036422, 0.044753" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.033678, 0.033258, 0.033025, 0.033334, 0.034734" \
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
            "-0.003039, -0.003039, -0.003039, -0.003039, -0.003036" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003393, 0.003274, 0.003216, 0.003192, 0.003178" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.087432;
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.029029, 0.033315, 0.044461, 0.076524, 0.167838", \
            "0.028989, 0.033217, 0.044321, 0.07644, 0.167903", \
            "0.029691, 0.033905, 0.045096, 0.077386, 0.169114", \
            "0.033824, 0.038004, 0.04921, 0.081552, 0.173401", \
            "0.041741, 0.045834, 0.05695, 0.089243, 0.181035" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "-0.001568, -0.00587, -0.017241, -0.049815, -0.141809", \
            "-0.001557, -0.005859, -0.017233, -0.049809, -0.141806", \
            "-0.001533, -0.005837, -0.017214, -0.049796, -0.141801", \
            "-0.001502, -0.005807, -0.017188, -0.049775, -0.141786", \
            "-0.001468, -0.005775, -0.017157, -0.049751, -0.141769" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.030993, 0.035373, 0.046908, 0.079552, 0.170882", \
            "0.031687, 0.036053, 0.047577, 0.080265, 0.171748", \
            "0.035459, 0.039738, 0.05118, 0.083872, 0.175669", \
            "0.043819, 0.047959, 0.059205, 0.091768, 0.183774", \
            "0.056336, 0.060349, 0.071369, 0.103694, 0.195624" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.03125, 0.035631, 0.047166, 0.07981, 0.171141", \
            "0.031908, 0.036273, 0.0478, 0.080476, 0.171967", \
            "0.035647, 0.039925, 0.051367, 0.084073, 0.175858", \
            "0.043988, 0.048128, 0.059374, 0.091938, 0.183947", \
            "0.056502, 0.060514, 0.071534, 0.10386, 0.195789" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.031281, 0.035661, 0.047197, 0.07984, 0.171175", \
            "0.031728, 0.036095, 0.047624, 0.08031, 0.171791", \
            "0.034378, 0.038679, 0.050148, 0.082861, 0.174638", \
            "0.040864, 0.045043, 0.056349, 0.08897, 0.180991", \
            "0.050917, 0.054974, 0.06608, 0.098512, 0.19051" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.031012, 0.035391, 0.046927, 0.079571, 0.170905", \
            "0.031442, 0.03581, 0.047339, 0.080015, 0.171505", \
            "0.034072, 0.038373, 0.049844, 0.082554, 0.174334", \
            "0.040545, 0.044722, 0.056029, 0.088651, 0.180671", \
            "0.050594, 0.05465, 0.065757, 0.09819, 0.190186" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.093278, 0.109051, 0.14401, 0.235483, 0.493825", \
            "0.099489, 0.115113, 0.150001, 0.241577, 0.500078", \
            "0.111133, 0.127212, 0.162635, 0.254642, 0.513391", \
            "0.131468, 0.149143, 0.18603, 0.278562, 0.537469", \
            "0.153767, 0.173142, 0.211374, 0.304565, 0.5634" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.017329, 0.028899, 0.059439, 0.146202, 0.391034", \
            "0.026793, 0.039152, 0.069708, 0.156487, 0.401343", \
            "0.037678, 0.058996, 0.096921, 0.183451, 0.428127", \
            "0.040714, 0.075821, 0.136503, 0.244387, 0.488127", \
            "0.025117, 0.077877, 0.166567, 0.319937, 0.589177" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.032246, 0.049068, 0.092405, 0.222463, 0.601191", \
            "0.03236, 0.049188, 0.092476, 0.222516, 0.60098", \
            "0.034137, 0.050901, 0.093105, 0.222309, 0.601024", \
            "0.033579, 0.050195, 0.092402, 0.221932, 0.60109", \
            "0.038252, 0.053781, 0.093702, 0.220564, 0.599736" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.014436, 0.029605, 0.070414, 0.187585, 0.517465", \
            "0.018642, 0.03112, 0.070465, 0.187775, 0.517554", \
            "0.032041, 0.047479, 0.079178, 0.187852, 0.517528", \
            "0.055296, 0.07791, 0.118941, 0.209436, 0.51734", \
            "0.08708, 0.11875, 0.17411, 0.27934, 0.54192" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.080485, 0.096507, 0.132404, 0.225271, 0.483723", \
            "0.089867, 0.105862, 0.141746, 0.234661, 0.493232", \
            "0.117885, 0.133712, 0.16945, 0.262387, 0.52131", \
            "0.165526, 0.181661, 0.217552, 0.3105, 0.56964", \
            "0.22343, 0.24009, 0.27608, 0.36847, 0.62776" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.032221, 0.048877, 0.092049, 0.222258, 0.601124", \
            "0.032254, 0.048895, 0.092072, 0.22209, 0.601199", \
            "0.03293, 0.049399, 0.092305, 0.22241, 0.601161", \
            "0.036952, 0.052442, 0.094121, 0.222981, 0.60115", \
            "0.04211, 0.05651, 0.09608, 0.22369, 0.60161" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.081119, 0.097136, 0.13303, 0.225896, 0.484351", \
            "0.090433, 0.106415, 0.1423, 0.235213, 0.493834", \
            "0.118407, 0.134221, 0.169961, 0.262892, 0.52182", \
            "0.165972, 0.182116, 0.218035, 0.31103, 0.57013", \
            "0.22386, 0.24052, 0.27653, 0.36895, 0.62833" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.032244, 0.048847, 0.092045, 0.22211, 0.601145", \
            "0.032247, 0.048887, 0.092002, 0.222371, 0.601007", \
            "0.032933, 0.049421, 0.092294, 0.222327, 0.601188", \
            "0.036998, 0.052433, 0.094209, 0.222961, 0.60119", \
            "0.04205, 0.05648, 0.09606, 0.22373, 0.60157" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.085941, 0.101964, 0.137857, 0.23072, 0.489203", \
            "0.093761, 0.109763, 0.145652, 0.238563, 0.49718", \
            "0.115342, 0.131246, 0.167052, 0.260004, 0.51895", \
            "0.152255, 0.168642, 0.204797, 0.297904, 0.55705", \
            "0.19511, 0.21221, 0.24877, 0.34152, 0.60096" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.03223, 0.048871, 0.092008, 0.222345, 0.601006", \
            "0.032198, 0.04888, 0.092072, 0.222113, 0.601077", \
            "0.033023, 0.04943, 0.092267, 0.222214, 0.60106", \
            "0.036801, 0.052552, 0.094098, 0.222939, 0.6012", \
            "0.04197, 0.0568, 0.09646, 0.22366, 0.60143" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.086275, 0.102296, 0.138187, 0.231054, 0.489489", \
            "0.094075, 0.110075, 0.145963, 0.238876, 0.497504", \
            "0.115624, 0.13153, 0.167333, 0.260295, 0.51923", \
            "0.152472, 0.168868, 0.205037, 0.298163, 0.55736", \
            "0.1953, 0.2124, 0.24897, 0.34175, 0.60124" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.032221, 0.048877, 0.092033, 0.222123, 0.601178", \
            "0.032213, 0.048885, 0.092049, 0.222349, 0.601025", \
            "0.033021, 0.049428, 0.092266, 0.222257, 0.601017", \
            "0.036867, 0.052571, 0.094137, 0.222896, 0.601168", \
            "0.04193, 0.05679, 0.09647, 0.22363, 0.60144" \
          );
        }
      }
    }
  }
}
