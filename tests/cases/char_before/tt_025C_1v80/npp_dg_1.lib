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
    area : 18.768;
    cell_leakage_power : 0.486439;
    leakage_power () {
      value : 0.543647;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61348;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.554299;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.554299;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.554515;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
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
            "-0.062, -0.139", \
            "-0.135, -0.209" \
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
            "0.103, 0.307", \
            "0.157, 0.343" \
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
            "0.089, 0.165", \
            "0.272, 0.308" \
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
            "-0.05, -0.104", \
            "-0.09, -0.143" \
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
            "-0.061, -0.139", \
            "-0.135, -0.209" \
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
            "0.103, 0.307", \
            "0.157, 0.343" \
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
            "0.089, 0.165", \
            "0.272, 0.309" \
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
            "-0.05, -0.104", \
            "-0.09, -0.143" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003652;
      rise_capacitance : 0.003652;
      fall_capacitance : 0.003587;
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
            "0.038876, 0.038362, 0.038996, 0.043444, 0.051037" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.032419, 0.032026, 0.031717, 0.031705, 0.032239" \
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
            "-0.00298, -0.00298, -0.00298, -0.00298, -0.002979" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003441, 0.003289, 0.003211, 0.003175, 0.003157" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.110202;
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
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.036003, 0.041409, 0.055408, 0.096118, 0.211504", \
            "0.035953, 0.041299, 0.05528, 0.096036, 0.211465", \
            "0.03668, 0.042031, 0.056131, 0.097033, 0.212541", \
            "0.040555, 0.045881, 0.060025, 0.100984, 0.216508", \
            "0.047537, 0.052754, 0.066802, 0.107703, 0.223176" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "-0.000805, -0.006302, -0.02063, -0.061846, -0.177557", \
            "-0.000804, -0.006301, -0.020631, -0.061847, -0.177558", \
            "-0.000803, -0.006301, -0.02063, -0.061846, -0.177558", \
            "-0.000803, -0.0063, -0.02063, -0.061846, -0.177557", \
            "-0.000802, -0.006299, -0.020629, -0.061845, -0.177556" \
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
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.037872, 0.043458, 0.05801, 0.099369, 0.214654", \
            "0.038299, 0.043867, 0.058407, 0.099794, 0.215153", \
            "0.041065, 0.046538, 0.061011, 0.102446, 0.217993", \
            "0.047635, 0.052939, 0.067204, 0.10854, 0.224275", \
            "0.057408, 0.062539, 0.076536, 0.11761, 0.233355" \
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
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.03775, 0.043336, 0.057888, 0.099246, 0.214534", \
            "0.038171, 0.043739, 0.05828, 0.099667, 0.215025", \
            "0.040931, 0.046404, 0.060876, 0.102312, 0.217858", \
            "0.047496, 0.0528, 0.067065, 0.108401, 0.224136", \
            "0.057268, 0.062399, 0.076396, 0.11747, 0.233215" \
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
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.085006, 0.096925, 0.12178, 0.183548, 0.351733", \
            "0.093112, 0.104965, 0.129826, 0.19167, 0.359914", \
            "0.113043, 0.125271, 0.150524, 0.212642, 0.380995", \
            "0.147844, 0.162152, 0.189281, 0.252378, 0.420879", \
            "0.186927, 0.203957, 0.233451, 0.29795, 0.46684" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.020612, 0.033972, 0.069221, 0.170099, 0.451223", \
            "0.03141, 0.044888, 0.080197, 0.181164, 0.462323", \
            "0.047557, 0.069564, 0.109369, 0.210194, 0.491307", \
            "0.060024, 0.096546, 0.16023, 0.275307, 0.555867", \
            "0.057817, 0.112807, 0.206247, 0.369187, 0.663777" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.025503, 0.037122, 0.065875, 0.14978, 0.396788", \
            "0.025588, 0.037246, 0.065952, 0.149794, 0.396789", \
            "0.027338, 0.038499, 0.06644, 0.149889, 0.396793", \
            "0.029182, 0.040433, 0.067703, 0.150201, 0.396903", \
            "0.035487, 0.046184, 0.071211, 0.150712, 0.396167" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.016832, 0.034034, 0.079992, 0.213165, 0.58641", \
            "0.019293, 0.034571, 0.080163, 0.213275, 0.586427", \
            "0.03248, 0.048909, 0.085394, 0.213329, 0.586443", \
            "0.05542, 0.07918, 0.122251, 0.226746, 0.58638", \
            "0.0869, 0.12005, 0.17732, 0.28847, 0.59862" \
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
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.077695, 0.089875, 0.115427, 0.177935, 0.346006", \
            "0.087669, 0.099832, 0.125383, 0.187937, 0.356111", \
            "0.117071, 0.129185, 0.15472, 0.217372, 0.385789", \
            "0.167554, 0.180766, 0.207208, 0.270449, 0.43908", \
            "0.22595, 0.24091, 0.26875, 0.33238, 0.50152" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.025441, 0.03689, 0.065429, 0.149527, 0.396782", \
            "0.025457, 0.036915, 0.065446, 0.149526, 0.396777", \
            "0.026209, 0.037433, 0.065694, 0.149577, 0.396782", \
            "0.032373, 0.042445, 0.068682, 0.150705, 0.396847", \
            "0.04039, 0.04975, 0.07322, 0.15235, 0.39763" \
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
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.077771, 0.089947, 0.115497, 0.178003, 0.346074", \
            "0.087738, 0.099898, 0.125447, 0.187999, 0.356172", \
            "0.117131, 0.129244, 0.154776, 0.217425, 0.385842", \
            "0.167609, 0.180822, 0.207263, 0.270505, 0.43913", \
            "0.22601, 0.24097, 0.2688, 0.33243, 0.50158" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.00441, 0.0132, 0.0386, 0.11" \
          );
          values ( \
            "0.025442, 0.036884, 0.065424, 0.149525, 0.396774", \
            "0.025457, 0.036911, 0.06544, 0.149524, 0.396775", \
            "0.026202, 0.037428, 0.065688, 0.149573, 0.396779", \
            "0.032372, 0.042445, 0.068681, 0.15071, 0.396851", \
            "0.04038, 0.04975, 0.07322, 0.15236, 0.39764" \
          );
        }
      }
    }
  }
}
