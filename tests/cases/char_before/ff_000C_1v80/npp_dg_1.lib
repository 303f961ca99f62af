library ("npp_dg_1__ff_000C_1v80") {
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
  cell ("npp_dg_1") {
    area : 28.152;
    cell_leakage_power : 1.52245;
    leakage_power () {
      value : 1.34475;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 6.63457;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.35605;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.044032;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.35605;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.044032;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.35605;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.044032;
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
      capacitance : 0.001285;
      rise_capacitance : 0.001285;
      fall_capacitance : 0.001251;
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
            "-0.012, -0.107", \
            "0.044, -0.148" \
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
            "0.102, 0.293", \
            "0.156, 0.328" \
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
            "0.099, 0.175", \
            "0.288, 0.313" \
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
            "-0.057, -0.111", \
            "-0.099, -0.157" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001399;
      rise_capacitance : 0.001399;
      fall_capacitance : 0.001368;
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
            "-0.012, -0.107", \
            "0.043, -0.148" \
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
            "0.102, 0.293", \
            "0.156, 0.328" \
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
            "0.099, 0.175", \
            "0.288, 0.313" \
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
            "-0.057, -0.111", \
            "-0.099, -0.157" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005284;
      rise_capacitance : 0.005117;
      fall_capacitance : 0.005284;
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
            "0.078164, 0.077366, 0.08497, 0.102109, 0.123948" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040664, 0.039289, 0.038461, 0.03887, 0.040948" \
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
            "-0.003068, -0.003063, -0.00306, -0.003054, -0.003045" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008583, 0.007753, 0.007195, 0.006964, 0.006863" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.096586;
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.070167, 0.074826, 0.087232, 0.122778, 0.22387", \
            "0.070236, 0.074862, 0.087223, 0.122759, 0.223913", \
            "0.073297, 0.077905, 0.090271, 0.125901, 0.22719", \
            "0.083563, 0.088057, 0.100209, 0.135553, 0.236591", \
            "0.100198, 0.104539, 0.116357, 0.151127, 0.25154" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.024362, 0.019554, 0.006824, -0.029363, -0.131281", \
            "0.024408, 0.01959, 0.006849, -0.029349, -0.131275", \
            "0.024478, 0.019651, 0.006894, -0.029323, -0.131263", \
            "0.024569, 0.019734, 0.006963, -0.029278, -0.131239", \
            "0.024655, 0.019817, 0.007036, -0.029222, -0.131205" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.073272, 0.078062, 0.090838, 0.127242, 0.229365", \
            "0.073962, 0.078739, 0.091494, 0.127886, 0.230065", \
            "0.078527, 0.083219, 0.095815, 0.132024, 0.234201", \
            "0.08992, 0.094431, 0.106641, 0.142218, 0.243877", \
            "0.106829, 0.111163, 0.122964, 0.157735, 0.258407" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.073143, 0.077933, 0.090709, 0.127113, 0.229236", \
            "0.073834, 0.078611, 0.091366, 0.127759, 0.229936", \
            "0.078401, 0.083092, 0.095688, 0.131898, 0.234073", \
            "0.089798, 0.094309, 0.10652, 0.142096, 0.243755", \
            "0.106711, 0.111045, 0.122846, 0.157616, 0.25829" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.092003, 0.096185, 0.106618, 0.133904, 0.205909", \
            "0.098473, 0.102644, 0.113059, 0.140352, 0.212396", \
            "0.119115, 0.123352, 0.133882, 0.161331, 0.233475", \
            "0.153304, 0.157739, 0.168632, 0.196525, 0.268863", \
            "0.188471, 0.193187, 0.204514, 0.232789, 0.305129" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.023022, 0.02706, 0.037775, 0.068097, 0.152248", \
            "0.031468, 0.035573, 0.046264, 0.076641, 0.160908", \
            "0.040669, 0.047721, 0.063857, 0.099148, 0.183275", \
            "0.034841, 0.046268, 0.072181, 0.127789, 0.233377", \
            "0.000657, 0.017457, 0.055267, 0.135397, 0.284777" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.039048, 0.043578, 0.055475, 0.089456, 0.190229", \
            "0.039167, 0.043697, 0.055583, 0.089512, 0.190242", \
            "0.040629, 0.045098, 0.056625, 0.089941, 0.190323", \
            "0.042397, 0.046721, 0.058044, 0.091004, 0.190901", \
            "0.047459, 0.051514, 0.06198, 0.092654, 0.190605" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.026926, 0.032185, 0.046218, 0.086249, 0.198798", \
            "0.029724, 0.034185, 0.04692, 0.086426, 0.198949", \
            "0.047174, 0.051905, 0.063424, 0.094526, 0.199123", \
            "0.077392, 0.08401, 0.099743, 0.136669, 0.223899", \
            "0.11772, 0.12655, 0.1475, 0.19586, 0.29761" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.094905, 0.099162, 0.109808, 0.137578, 0.210178", \
            "0.1046, 0.108858, 0.119496, 0.147267, 0.219905", \
            "0.132272, 0.136486, 0.147043, 0.174721, 0.247355", \
            "0.180823, 0.185207, 0.19603, 0.223879, 0.296311", \
            "0.23475, 0.23946, 0.25087, 0.27936, 0.35165" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.038878, 0.043365, 0.055176, 0.08913, 0.190095", \
            "0.038894, 0.043378, 0.055188, 0.08914, 0.190094", \
            "0.039368, 0.043817, 0.055536, 0.089322, 0.190132", \
            "0.04485, 0.049003, 0.059873, 0.091818, 0.190783", \
            "0.05177, 0.05591, 0.06635, 0.09635, 0.19242" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.094861, 0.099118, 0.109765, 0.137537, 0.210138", \
            "0.104553, 0.108812, 0.11945, 0.147223, 0.219863", \
            "0.132227, 0.136441, 0.146999, 0.174679, 0.247315", \
            "0.180781, 0.185165, 0.195989, 0.223839, 0.296272", \
            "0.23472, 0.23942, 0.25084, 0.27932, 0.35162" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.038883, 0.043369, 0.05518, 0.089135, 0.190097", \
            "0.038897, 0.043383, 0.055193, 0.089145, 0.190096", \
            "0.039371, 0.04382, 0.05554, 0.089326, 0.190135", \
            "0.044851, 0.049006, 0.059877, 0.091822, 0.190783", \
            "0.05177, 0.0559, 0.06636, 0.09636, 0.19242" \
          );
        }
      }
    }
  }
}
