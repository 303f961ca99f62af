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
    area : 31.9056;
    cell_leakage_power : 1.67374;
    leakage_power () {
      value : 1.3377;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.33253;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.99038;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33253;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.99038;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.3377;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.034367;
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
      capacitance : 0.001117;
      rise_capacitance : 0.001117;
      fall_capacitance : 0.001083;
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
            "-0.014, -0.051", \
            "-0.001, 0.001" \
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
            "0.158, 0.319", \
            "0.258, 0.402" \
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
            "0.166, 0.257", \
            "0.32, 0.399" \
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
            "-0.094, -0.164", \
            "-0.19, -0.256" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001413;
      rise_capacitance : 0.001395;
      fall_capacitance : 0.001413;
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
            "-0.014, -0.051", \
            "-0.001, 0.002" \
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
            "0.158, 0.319", \
            "0.258, 0.402" \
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
            "0.165, 0.257", \
            "0.32, 0.399" \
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
            "-0.094, -0.164", \
            "-0.189, -0.256" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001414;
      rise_capacitance : 0.001414;
      fall_capacitance : 0.001378;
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
            "-0.005, -0.008", \
            "0.01, 0.016" \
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
            "0.152, 0.308", \
            "0.253, 0.392" \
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
            "0.166, 0.233", \
            "0.321, 0.378" \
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
            "-0.095, -0.141", \
            "-0.19, -0.246" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001344;
      rise_capacitance : 0.001344;
      fall_capacitance : 0.001319;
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
            "-0.004, -0.007", \
            "0.01, 0.016" \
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
            "0.15, 0.307", \
            "0.252, 0.391" \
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
            "0.166, 0.233", \
            "0.321, 0.379" \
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
            "-0.095, -0.141", \
            "-0.19, -0.248" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004872;
      rise_capacitance : 0.004783;
      fall_capacitance : 0.004872;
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
            "0.077451, 0.076298, 0.083763, 0.103669, 0.127891" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037253, 0.036575, 0.03597, 0.036106, 0.037737" \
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
            "0.000436, 0.00044, 0.000446, 0.000453, 0.000461" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007869, 0.007146, 0.006583, 0.00633, 0.006217" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.074774;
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.065144, 0.06879, 0.078435, 0.106046, 0.18406", \
            "0.06531, 0.068915, 0.078501, 0.106046, 0.184045", \
            "0.069226, 0.072791, 0.082315, 0.109833, 0.187882", \
            "0.08251, 0.086036, 0.095493, 0.122955, 0.200998", \
            "0.104106, 0.107567, 0.116878, 0.144074, 0.221822" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.024505, 0.020819, 0.011028, -0.017027, -0.095828", \
            "0.02456, 0.020866, 0.011061, -0.01701, -0.09582", \
            "0.024649, 0.020945, 0.011123, -0.016972, -0.095802", \
            "0.024761, 0.021049, 0.011211, -0.016911, -0.09577", \
            "0.024863, 0.021147, 0.0113, -0.016841, -0.095727" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.068325, 0.072026, 0.081854, 0.110059, 0.189157", \
            "0.068967, 0.072641, 0.082439, 0.110619, 0.189733", \
            "0.072685, 0.07633, 0.086069, 0.114165, 0.193271", \
            "0.083904, 0.087484, 0.097079, 0.12491, 0.203773", \
            "0.10181, 0.105321, 0.114752, 0.142238, 0.220632" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.068068, 0.071769, 0.081596, 0.109801, 0.1889", \
            "0.068711, 0.072386, 0.082184, 0.110364, 0.189477", \
            "0.072442, 0.076087, 0.085825, 0.113921, 0.193028", \
            "0.083668, 0.087249, 0.096844, 0.124675, 0.203537", \
            "0.101578, 0.105089, 0.11452, 0.142006, 0.2204" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.068048, 0.071751, 0.08158, 0.109786, 0.188887", \
            "0.06848, 0.072155, 0.081955, 0.110138, 0.189252", \
            "0.071157, 0.074805, 0.084553, 0.112665, 0.191777", \
            "0.079535, 0.083131, 0.092761, 0.120663, 0.199606", \
            "0.093666, 0.0972, 0.106686, 0.134293, 0.212867" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.068318, 0.072021, 0.081851, 0.110058, 0.189159", \
            "0.068745, 0.07242, 0.08222, 0.110403, 0.189517", \
            "0.07141, 0.075058, 0.084805, 0.112917, 0.192029", \
            "0.079756, 0.083351, 0.092981, 0.120883, 0.199828", \
            "0.093873, 0.097407, 0.106892, 0.134499, 0.213074" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.158403, 0.164508, 0.179934, 0.220909, 0.331393", \
            "0.166528, 0.172616, 0.188004, 0.228927, 0.339401", \
            "0.196343, 0.202402, 0.217756, 0.258689, 0.369228", \
            "0.267573, 0.273693, 0.289158, 0.330204, 0.440739", \
            "0.367764, 0.373973, 0.389599, 0.430817, 0.54121" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.025274, 0.029154, 0.039363, 0.067955, 0.146197", \
            "0.035567, 0.039382, 0.04953, 0.078153, 0.156483", \
            "0.053816, 0.059837, 0.073754, 0.104867, 0.18298", \
            "0.068641, 0.078394, 0.100716, 0.149591, 0.243947", \
            "0.068727, 0.083187, 0.116007, 0.186807, 0.320677" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.066447, 0.073232, 0.091242, 0.144285, 0.301345", \
            "0.066514, 0.073304, 0.091318, 0.144341, 0.301357", \
            "0.06699, 0.073754, 0.091681, 0.144532, 0.301393", \
            "0.069006, 0.075661, 0.093305, 0.145503, 0.30157", \
            "0.069511, 0.076015, 0.093342, 0.145419, 0.301515" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.030465, 0.03544, 0.048533, 0.085391, 0.187627", \
            "0.032092, 0.036494, 0.04874, 0.085513, 0.187763", \
            "0.048397, 0.052409, 0.062186, 0.091444, 0.18784", \
            "0.079494, 0.084949, 0.098249, 0.130496, 0.208921", \
            "0.12167, 0.12895, 0.14664, 0.18879, 0.27782" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.159449, 0.165616, 0.181244, 0.222885, 0.334656", \
            "0.167668, 0.173834, 0.189456, 0.231091, 0.342895", \
            "0.192739, 0.198883, 0.214467, 0.256037, 0.36785", \
            "0.24983, 0.255955, 0.271465, 0.3128, 0.4243", \
            "0.32916, 0.33533, 0.35091, 0.39221, 0.50334" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.066329, 0.073081, 0.091014, 0.143964, 0.301204", \
            "0.066338, 0.07309, 0.091022, 0.143968, 0.301203", \
            "0.066441, 0.073192, 0.091121, 0.144041, 0.301217", \
            "0.068105, 0.07473, 0.092357, 0.144732, 0.301352", \
            "0.07148, 0.07792, 0.09513, 0.14665, 0.30214" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.159347, 0.165514, 0.181144, 0.222787, 0.334559", \
            "0.167552, 0.173717, 0.189342, 0.23098, 0.342785", \
            "0.192647, 0.198791, 0.214375, 0.255947, 0.367762", \
            "0.249751, 0.255877, 0.271388, 0.31273, 0.42423", \
            "0.32909, 0.33526, 0.35084, 0.39214, 0.50327" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.066337, 0.073086, 0.091021, 0.14397, 0.301206", \
            "0.066343, 0.073095, 0.091029, 0.143975, 0.301205", \
            "0.066447, 0.073199, 0.091126, 0.144047, 0.301218", \
            "0.068112, 0.074734, 0.092367, 0.144741, 0.301359", \
            "0.07148, 0.07793, 0.09513, 0.14665, 0.30214" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.162174, 0.16834, 0.183969, 0.225607, 0.337379", \
            "0.168254, 0.174419, 0.190046, 0.231683, 0.343486", \
            "0.185033, 0.191182, 0.206774, 0.248362, 0.360183", \
            "0.222841, 0.229002, 0.244597, 0.286087, 0.3977", \
            "0.27395, 0.2802, 0.29595, 0.33754, 0.4489" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.06633, 0.073076, 0.091009, 0.143959, 0.301197", \
            "0.066335, 0.07308, 0.091017, 0.143964, 0.301201", \
            "0.066425, 0.073175, 0.091104, 0.144025, 0.301209", \
            "0.068228, 0.074864, 0.092491, 0.144827, 0.30138", \
            "0.07154, 0.07805, 0.09534, 0.14683, 0.30215" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.162551, 0.168718, 0.184347, 0.225988, 0.337762", \
            "0.168646, 0.174813, 0.190438, 0.232078, 0.343883", \
            "0.185408, 0.191557, 0.207149, 0.248739, 0.360561", \
            "0.223132, 0.229297, 0.244897, 0.2864, 0.39802", \
            "0.27419, 0.28044, 0.29619, 0.3378, 0.44919" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.066333, 0.073084, 0.091017, 0.143963, 0.301199", \
            "0.066339, 0.073091, 0.091023, 0.143968, 0.301202", \
            "0.066434, 0.073186, 0.091111, 0.14403, 0.301214", \
            "0.068259, 0.074899, 0.092527, 0.144851, 0.301383", \
            "0.07155, 0.07807, 0.09536, 0.14687, 0.3022" \
          );
        }
      }
    }
  }
}
