library ("npp_dp_1__ss_075C_1v80") {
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
  nom_temperature : 75;
  default_operating_conditions : "ss_075C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("ss_075C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 75;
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
    cell_leakage_power : 1.22506;
    leakage_power () {
      value : 1.23172;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.21606;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 2.4251;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21605;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 2.42509;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.23172;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.027372;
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
      capacitance : 0.000909;
      rise_capacitance : 0.000843;
      fall_capacitance : 0.000909;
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
            "-0.096, -0.212", \
            "-0.185, -0.281" \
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
            "0.162, 0.34", \
            "0.222, 0.402" \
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
            "0.128, 0.231", \
            "0.278, 0.35" \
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
            "-0.071, -0.155", \
            "-0.112, -0.188" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000883;
      rise_capacitance : 0.00078;
      fall_capacitance : 0.000883;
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
            "-0.096, -0.209", \
            "-0.184, -0.282" \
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
            "0.161, 0.339", \
            "0.22, 0.4" \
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
            "0.128, 0.232", \
            "0.279, 0.351" \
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
            "-0.071, -0.155", \
            "-0.113, -0.189" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000764;
      rise_capacitance : 0.000738;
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
            "-0.097, -0.184", \
            "-0.158, -0.222" \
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
            "0.164, 0.33", \
            "0.211, 0.373" \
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
            "0.135, 0.217", \
            "0.286, 0.347" \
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
            "-0.079, -0.146", \
            "-0.121, -0.183" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000938;
      rise_capacitance : 0.000892;
      fall_capacitance : 0.000938;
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
            "-0.093, -0.18", \
            "-0.158, -0.223" \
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
            "0.163, 0.328", \
            "0.209, 0.372" \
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
            "0.135, 0.218", \
            "0.287, 0.347" \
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
            "-0.079, -0.146", \
            "-0.122, -0.184" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003393;
      rise_capacitance : 0.003393;
      fall_capacitance : 0.00334;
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
            "0.034459, 0.03418, 0.034003, 0.035888, 0.041075" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034019, 0.0337, 0.033394, 0.03329, 0.033553" \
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
            "-0.002984, -0.002985, -0.002985, -0.002984, -0.002984" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003363, 0.00326, 0.003184, 0.003148, 0.003131" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.058874;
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.03048, 0.033374, 0.040909, 0.062322, 0.122929", \
            "0.030376, 0.033245, 0.04076, 0.062278, 0.123177", \
            "0.030747, 0.033549, 0.041014, 0.062623, 0.124064", \
            "0.032631, 0.035448, 0.042988, 0.064714, 0.126515", \
            "0.037337, 0.040124, 0.047648, 0.069391, 0.131224" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "-0.0008, -0.003692, -0.01135, -0.033303, -0.095356", \
            "-0.000784, -0.003676, -0.011337, -0.033291, -0.095345", \
            "-0.000752, -0.003646, -0.011309, -0.033267, -0.095317", \
            "-0.000707, -0.003603, -0.01127, -0.033234, -0.095285", \
            "-0.000665, -0.003561, -0.01123, -0.033199, -0.095257" \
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.03241, 0.035345, 0.043126, 0.065066, 0.125815", \
            "0.032714, 0.035636, 0.043407, 0.065434, 0.126484", \
            "0.034656, 0.037555, 0.045296, 0.067389, 0.128996", \
            "0.040817, 0.043642, 0.051276, 0.073307, 0.135335", \
            "0.050311, 0.053059, 0.060554, 0.082426, 0.144503" \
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.032673, 0.035608, 0.043389, 0.065328, 0.126076", \
            "0.032939, 0.035862, 0.043634, 0.065661, 0.126709", \
            "0.034838, 0.037737, 0.045479, 0.067572, 0.12918", \
            "0.040976, 0.043801, 0.051434, 0.073466, 0.135495", \
            "0.050461, 0.053209, 0.060705, 0.082576, 0.144654" \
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.032741, 0.035678, 0.04346, 0.065392, 0.126121", \
            "0.032917, 0.03584, 0.043613, 0.065639, 0.126673", \
            "0.034179, 0.037081, 0.04483, 0.066923, 0.128523", \
            "0.038507, 0.041352, 0.049019, 0.071079, 0.133109", \
            "0.045822, 0.048598, 0.056147, 0.078086, 0.140199" \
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.032466, 0.035404, 0.043186, 0.065118, 0.125843", \
            "0.032624, 0.035547, 0.043321, 0.065347, 0.12638", \
            "0.033869, 0.036771, 0.04452, 0.066614, 0.128215", \
            "0.038181, 0.041026, 0.048692, 0.070753, 0.132783", \
            "0.045489, 0.048265, 0.055814, 0.077754, 0.139866" \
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.14747, 0.162101, 0.193708, 0.267961, 0.465539", \
            "0.156031, 0.17063, 0.202218, 0.276536, 0.474194", \
            "0.174015, 0.188472, 0.220051, 0.294592, 0.492443", \
            "0.207825, 0.223603, 0.256621, 0.332226, 0.530385", \
            "0.254664, 0.272123, 0.307334, 0.384952, 0.58383" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.02556, 0.038454, 0.072799, 0.17069, 0.445763", \
            "0.036603, 0.049499, 0.083933, 0.181928, 0.457013", \
            "0.056635, 0.075973, 0.113465, 0.211374, 0.486417", \
            "0.074623, 0.106729, 0.166459, 0.277177, 0.551767", \
            "0.078787, 0.127137, 0.215077, 0.372207, 0.660857" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.042587, 0.056392, 0.090063, 0.185819, 0.472769", \
            "0.042606, 0.056446, 0.090116, 0.185824, 0.472768", \
            "0.043267, 0.057126, 0.09059, 0.185978, 0.472778", \
            "0.044516, 0.058608, 0.091902, 0.186788, 0.472842", \
            "0.045827, 0.059875, 0.092646, 0.186476, 0.472392" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.022897, 0.039881, 0.085519, 0.217052, 0.587891", \
            "0.024329, 0.040113, 0.085732, 0.217179, 0.587907", \
            "0.038298, 0.053537, 0.090258, 0.217233, 0.587899", \
            "0.063478, 0.08458, 0.126264, 0.230291, 0.58781", \
            "0.09863, 0.12736, 0.18153, 0.29119, 0.60021" \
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.12559, 0.1404, 0.172775, 0.248305, 0.446063", \
            "0.135577, 0.150379, 0.182748, 0.258337, 0.456237", \
            "0.166993, 0.181731, 0.214049, 0.289744, 0.48802", \
            "0.239068, 0.253883, 0.286219, 0.36192, 0.56063", \
            "0.33791, 0.35315, 0.38604, 0.46224, 0.66139" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.042548, 0.056214, 0.089521, 0.185265, 0.472709", \
            "0.042553, 0.056223, 0.089532, 0.185256, 0.472712", \
            "0.042621, 0.056327, 0.089629, 0.185275, 0.472704", \
            "0.044863, 0.058237, 0.090841, 0.18567, 0.47272", \
            "0.04963, 0.06233, 0.09389, 0.18759, 0.47327" \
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.126657, 0.141465, 0.17384, 0.249371, 0.447132", \
            "0.13652, 0.151322, 0.183691, 0.25928, 0.457182", \
            "0.167788, 0.182525, 0.214842, 0.290537, 0.48882", \
            "0.239806, 0.254639, 0.286985, 0.36269, 0.5614", \
            "0.33858, 0.35383, 0.38673, 0.46299, 0.66219" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.042544, 0.05621, 0.089517, 0.185262, 0.47271", \
            "0.042549, 0.056218, 0.089528, 0.185254, 0.472706", \
            "0.042614, 0.056325, 0.089626, 0.185271, 0.472699", \
            "0.044915, 0.058283, 0.090874, 0.185675, 0.47273", \
            "0.04963, 0.06236, 0.09394, 0.1877, 0.47332" \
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.135587, 0.15039, 0.182755, 0.258286, 0.456062", \
            "0.144544, 0.159345, 0.191713, 0.267302, 0.465228", \
            "0.169093, 0.183844, 0.216179, 0.291862, 0.49012", \
            "0.224472, 0.239481, 0.272118, 0.34797, 0.54668", \
            "0.3014, 0.31704, 0.35054, 0.42723, 0.62659" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.04254, 0.056205, 0.089504, 0.185229, 0.472675", \
            "0.042552, 0.056219, 0.08952, 0.185236, 0.472703", \
            "0.04264, 0.056324, 0.089605, 0.185253, 0.472696", \
            "0.045217, 0.058606, 0.091095, 0.185731, 0.47273", \
            "0.04979, 0.0629, 0.09457, 0.18788, 0.47336" \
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
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.136147, 0.150951, 0.183315, 0.258845, 0.456622", \
            "0.145062, 0.159864, 0.192229, 0.267818, 0.465745", \
            "0.169576, 0.184324, 0.216658, 0.29234, 0.4906", \
            "0.224868, 0.239887, 0.272543, 0.3484, 0.54711", \
            "0.30172, 0.31738, 0.35089, 0.42761, 0.62701" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.042531, 0.056195, 0.089498, 0.185224, 0.472665", \
            "0.04254, 0.056211, 0.089514, 0.185232, 0.472696", \
            "0.04263, 0.05632, 0.0896, 0.185249, 0.472696", \
            "0.045247, 0.05864, 0.091126, 0.185737, 0.47273", \
            "0.04981, 0.06291, 0.09461, 0.18795, 0.47341" \
          );
        }
      }
    }
  }
}
