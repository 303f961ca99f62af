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
            "-0.012, -0.017", \
            "-0.006, 0.009" \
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
            "0.16, 0.319", \
            "0.26, 0.403" \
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
            "0.172, 0.261", \
            "0.32, 0.398" \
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
            "-0.191, -0.273" \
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
            "-0.011, -0.017", \
            "-0.006, 0.009" \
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
            "0.16, 0.319", \
            "0.26, 0.403" \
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
            "0.172, 0.261", \
            "0.32, 0.398" \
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
            "-0.191, -0.273" \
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
            "-0.001, 0.016", \
            "0.006, 0.02" \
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
            "0.153, 0.308", \
            "0.255, 0.393" \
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
            "0.173, 0.237", \
            "0.321, 0.376" \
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
            "-0.095, -0.142", \
            "-0.192, -0.241" \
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
            "0.001, 0.016", \
            "0.008, 0.021" \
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
            "0.152, 0.307", \
            "0.254, 0.392" \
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
            "0.173, 0.238", \
            "0.321, 0.377" \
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
            "-0.095, -0.142", \
            "-0.192, -0.242" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004873;
      rise_capacitance : 0.004782;
      fall_capacitance : 0.004873;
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
            "0.078516, 0.077274, 0.085017, 0.106898, 0.13248" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037466, 0.036788, 0.036165, 0.036261, 0.037861" \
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
            "0.007796, 0.007107, 0.006555, 0.006305, 0.006194" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.073357;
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.070258, 0.073836, 0.083309, 0.110397, 0.186965", \
            "0.070435, 0.073967, 0.083377, 0.110397, 0.18695", \
            "0.074349, 0.077842, 0.087192, 0.114186, 0.190787", \
            "0.087626, 0.091082, 0.100369, 0.127309, 0.203903", \
            "0.109207, 0.112601, 0.121747, 0.148428, 0.224732" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.024444, 0.020849, 0.01126, -0.016235, -0.093565", \
            "0.0245, 0.020895, 0.011292, -0.016217, -0.093556", \
            "0.024588, 0.020974, 0.011354, -0.016179, -0.093538", \
            "0.0247, 0.021078, 0.011443, -0.016117, -0.093506", \
            "0.024802, 0.021177, 0.011532, -0.016047, -0.093462" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.073451, 0.077085, 0.086741, 0.114411, 0.192052", \
            "0.074108, 0.077709, 0.08733, 0.114973, 0.192627", \
            "0.077827, 0.081398, 0.09096, 0.11852, 0.196164", \
            "0.089032, 0.092542, 0.101964, 0.129265, 0.206668", \
            "0.106923, 0.110365, 0.119628, 0.146592, 0.223532" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.073193, 0.076827, 0.086483, 0.114154, 0.191794", \
            "0.073853, 0.077454, 0.087075, 0.114718, 0.192372", \
            "0.077584, 0.081155, 0.090717, 0.118276, 0.195921", \
            "0.088797, 0.092307, 0.101729, 0.12903, 0.206432", \
            "0.106691, 0.110133, 0.119397, 0.14636, 0.2233" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.073172, 0.076808, 0.086467, 0.114139, 0.191782", \
            "0.073622, 0.077224, 0.086846, 0.114492, 0.192147", \
            "0.0763, 0.079875, 0.089445, 0.11702, 0.19467", \
            "0.084668, 0.088192, 0.097648, 0.125019, 0.202502", \
            "0.098784, 0.102249, 0.111566, 0.138649, 0.215765" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.073442, 0.077079, 0.086738, 0.11441, 0.192053", \
            "0.073887, 0.077489, 0.087111, 0.114757, 0.192411", \
            "0.076553, 0.080127, 0.089697, 0.117272, 0.194922", \
            "0.084888, 0.088412, 0.097868, 0.125239, 0.202722", \
            "0.098991, 0.102456, 0.111772, 0.138854, 0.215972" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.16166, 0.16753, 0.182483, 0.2225, 0.330901", \
            "0.169782, 0.175635, 0.190551, 0.230518, 0.338909", \
            "0.199594, 0.205423, 0.220307, 0.260281, 0.368735", \
            "0.270879, 0.276757, 0.291732, 0.3318, 0.440247", \
            "0.371167, 0.377115, 0.392222, 0.432429, 0.54072" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.028763, 0.032544, 0.042512, 0.070476, 0.147228", \
            "0.038996, 0.042737, 0.052675, 0.080677, 0.157515", \
            "0.059272, 0.064734, 0.077644, 0.107357, 0.184012", \
            "0.077502, 0.086299, 0.106918, 0.153319, 0.244997", \
            "0.081887, 0.094867, 0.125077, 0.192167, 0.322137" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.072756, 0.079275, 0.096795, 0.148729, 0.302809", \
            "0.072826, 0.079348, 0.096872, 0.148787, 0.302822", \
            "0.073302, 0.079797, 0.097229, 0.148977, 0.302858", \
            "0.075332, 0.081704, 0.098849, 0.149945, 0.303041", \
            "0.075897, 0.082109, 0.098922, 0.149923, 0.302989" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.034312, 0.039155, 0.051937, 0.088011, 0.188334", \
            "0.035401, 0.039825, 0.052019, 0.088142, 0.188468", \
            "0.051252, 0.055074, 0.064439, 0.093609, 0.188542", \
            "0.083247, 0.088428, 0.101165, 0.13235, 0.209375", \
            "0.12649, 0.13342, 0.15038, 0.19111, 0.27812" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.162719, 0.168652, 0.183807, 0.224477, 0.33415", \
            "0.170936, 0.176868, 0.192017, 0.232684, 0.342389", \
            "0.196003, 0.201915, 0.217025, 0.257629, 0.367343", \
            "0.253113, 0.259003, 0.27403, 0.3144, 0.42379", \
            "0.33252, 0.33843, 0.35351, 0.39381, 0.50284" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.07263, 0.079113, 0.096559, 0.148408, 0.302665", \
            "0.072638, 0.079121, 0.096568, 0.148414, 0.302664", \
            "0.07274, 0.079229, 0.096668, 0.148486, 0.302681", \
            "0.074397, 0.080751, 0.09789, 0.149177, 0.302818", \
            "0.07779, 0.08397, 0.10066, 0.1511, 0.30362" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.162616, 0.168549, 0.183706, 0.224379, 0.334053", \
            "0.170822, 0.176753, 0.191904, 0.232572, 0.342278", \
            "0.19591, 0.201823, 0.216934, 0.25754, 0.367254", \
            "0.253035, 0.258925, 0.273954, 0.31432, 0.42372", \
            "0.33244, 0.33836, 0.35344, 0.39374, 0.50277" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.072634, 0.07912, 0.096567, 0.148414, 0.302667", \
            "0.072644, 0.079126, 0.096575, 0.14842, 0.302666", \
            "0.072746, 0.079235, 0.096674, 0.148491, 0.302682", \
            "0.074401, 0.080756, 0.097901, 0.149186, 0.302825", \
            "0.07779, 0.08397, 0.10067, 0.15111, 0.30362" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.165442, 0.171375, 0.186529, 0.227199, 0.336873", \
            "0.171522, 0.177454, 0.192606, 0.233275, 0.34298", \
            "0.188298, 0.194215, 0.209334, 0.249955, 0.359675", \
            "0.226139, 0.23206, 0.24717, 0.287682, 0.3972", \
            "0.27734, 0.28333, 0.29856, 0.33915, 0.4484" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.072625, 0.079111, 0.096556, 0.148402, 0.302659", \
            "0.07263, 0.079117, 0.096562, 0.148408, 0.302662", \
            "0.072725, 0.079211, 0.09665, 0.148468, 0.302673", \
            "0.074534, 0.080891, 0.098025, 0.149272, 0.302838", \
            "0.07788, 0.0841, 0.10089, 0.15129, 0.30362" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.165821, 0.171754, 0.186909, 0.22758, 0.337256", \
            "0.171915, 0.177848, 0.192999, 0.23367, 0.343376", \
            "0.188672, 0.19459, 0.209709, 0.250332, 0.360053", \
            "0.226433, 0.232357, 0.247473, 0.287995, 0.39751", \
            "0.27758, 0.28357, 0.29881, 0.3394, 0.44868" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.072633, 0.079115, 0.096561, 0.148409, 0.302661", \
            "0.072639, 0.079122, 0.096569, 0.148414, 0.302663", \
            "0.072735, 0.079219, 0.096656, 0.148475, 0.302678", \
            "0.074567, 0.08093, 0.098064, 0.149295, 0.302851", \
            "0.0779, 0.08413, 0.10091, 0.15132, 0.30367" \
          );
        }
      }
    }
  }
}
