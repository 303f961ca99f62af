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
    area : 22.5216;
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
      value : 0.554297;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.554297;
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
      capacitance : 0.000784;
      rise_capacitance : 0.00067;
      fall_capacitance : 0.000784;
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
            "-0.021, -0.043", \
            "-0.026, -0.033" \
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
            "0.115, 0.303", \
            "0.173, 0.347" \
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
            "0.106, 0.185", \
            "0.281, 0.332" \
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
            "-0.057, -0.12", \
            "-0.102, -0.158" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000915;
      rise_capacitance : 0.00082;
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
            "-0.022, -0.043", \
            "-0.026, -0.033" \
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
            "0.114, 0.303", \
            "0.173, 0.347" \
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
            "0.107, 0.185", \
            "0.281, 0.332" \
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
            "-0.058, -0.12", \
            "-0.102, -0.158" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003651;
      rise_capacitance : 0.003651;
      fall_capacitance : 0.003605;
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
            "0.042746, 0.041752, 0.042193, 0.046966, 0.055382" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034153, 0.033757, 0.033437, 0.033408, 0.033865" \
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
            "-0.00298, -0.002979, -0.002982, -0.002977, -0.002979" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004176, 0.0039, 0.003609, 0.003462, 0.003396" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.104317;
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
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.04608, 0.051105, 0.06443, 0.103022, 0.212073", \
            "0.04597, 0.050981, 0.064317, 0.102943, 0.212028", \
            "0.046725, 0.051773, 0.065186, 0.10392, 0.213083", \
            "0.050577, 0.055637, 0.069084, 0.107866, 0.217048", \
            "0.057467, 0.062481, 0.075882, 0.114616, 0.223759" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.009242, 0.004068, -0.009557, -0.048582, -0.158041", \
            "0.009242, 0.004072, -0.009555, -0.048581, -0.15804", \
            "0.009244, 0.004073, -0.009555, -0.048581, -0.158037", \
            "0.009243, 0.004074, -0.009554, -0.048581, -0.15804", \
            "0.009246, 0.004071, -0.009551, -0.048579, -0.158038" \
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
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.048254, 0.053474, 0.067206, 0.10628, 0.215239", \
            "0.048647, 0.053856, 0.067588, 0.10669, 0.215711", \
            "0.051232, 0.056412, 0.070119, 0.109288, 0.218492", \
            "0.057619, 0.062709, 0.076295, 0.115409, 0.224811", \
            "0.067242, 0.072223, 0.085621, 0.124526, 0.233947" \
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
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.048133, 0.053352, 0.067084, 0.106158, 0.215113", \
            "0.04852, 0.053729, 0.067461, 0.106563, 0.215585", \
            "0.051098, 0.056276, 0.069986, 0.109156, 0.218362", \
            "0.05748, 0.062572, 0.076158, 0.115272, 0.224671", \
            "0.067101, 0.072084, 0.085482, 0.124386, 0.233812" \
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
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.109049, 0.118041, 0.140005, 0.197859, 0.356927", \
            "0.117094, 0.12609, 0.148079, 0.20599, 0.365112", \
            "0.137604, 0.146714, 0.168889, 0.226994, 0.386217", \
            "0.176134, 0.185861, 0.208908, 0.267575, 0.426887", \
            "0.220325, 0.230819, 0.254974, 0.314589, 0.47435" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.040585, 0.053242, 0.086749, 0.182259, 0.448293", \
            "0.051475, 0.064155, 0.09772, 0.193308, 0.459393", \
            "0.078294, 0.093033, 0.126796, 0.222285, 0.488337", \
            "0.11079, 0.13453, 0.184397, 0.287297, 0.552877", \
            "0.133967, 0.168827, 0.241137, 0.384367, 0.660757" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.045428, 0.055741, 0.082709, 0.16238, 0.395806", \
            "0.045536, 0.055855, 0.082765, 0.162391, 0.395795", \
            "0.046434, 0.056523, 0.083085, 0.162461, 0.395802", \
            "0.048458, 0.058252, 0.084201, 0.162793, 0.395894", \
            "0.053804, 0.062815, 0.087069, 0.163277, 0.395258" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.046192, 0.062615, 0.106391, 0.232485, 0.585587", \
            "0.046394, 0.062777, 0.106564, 0.232581, 0.585343", \
            "0.059123, 0.071557, 0.109318, 0.232665, 0.585613", \
            "0.093996, 0.109111, 0.143375, 0.244, 0.58557", \
            "0.14062, 0.16061, 0.20467, 0.30304, 0.59818" \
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
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.102164, 0.111398, 0.133837, 0.192227, 0.351182", \
            "0.112078, 0.121307, 0.143753, 0.20219, 0.361242", \
            "0.141421, 0.150631, 0.173084, 0.231634, 0.390909", \
            "0.194776, 0.204269, 0.227078, 0.28595, 0.44541", \
            "0.2573, 0.26725, 0.2906, 0.34963, 0.50953" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.045121, 0.055368, 0.082261, 0.162091, 0.395787", \
            "0.045152, 0.055389, 0.082296, 0.162121, 0.39578", \
            "0.04554, 0.0557, 0.082459, 0.162165, 0.395798", \
            "0.05009, 0.059477, 0.084979, 0.163191, 0.395823", \
            "0.05716, 0.06548, 0.08893, 0.16492, 0.39666" \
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
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.102239, 0.111471, 0.133905, 0.192297, 0.351247", \
            "0.112141, 0.121373, 0.143817, 0.202257, 0.361301", \
            "0.141473, 0.150689, 0.173143, 0.231686, 0.390969", \
            "0.194834, 0.204321, 0.227137, 0.286002, 0.44545", \
            "0.25736, 0.2673, 0.29065, 0.34968, 0.50959" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00417, 0.0125, 0.0365, 0.104" \
          );
          values ( \
            "0.04512, 0.055371, 0.082268, 0.162129, 0.395796", \
            "0.045151, 0.055376, 0.082291, 0.162071, 0.395798", \
            "0.045544, 0.05568, 0.082456, 0.162169, 0.395724", \
            "0.050092, 0.059474, 0.084998, 0.163189, 0.395861", \
            "0.05717, 0.06548, 0.08892, 0.16494, 0.39661" \
          );
        }
      }
    }
  }
}
