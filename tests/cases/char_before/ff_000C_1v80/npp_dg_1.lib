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
    cell_leakage_power : 1.18265;
    leakage_power () {
      value : 1.33549;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98356;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34767;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032949;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.34767;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032949;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34794;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032949;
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
      rise_capacitance : 0.000673;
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
            "-0.019, -0.061", \
            "0.01, -0.001" \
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
            "0.119, 0.304", \
            "0.174, 0.335" \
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
            "0.116, 0.19", \
            "0.274, 0.307" \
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
            "-0.052, -0.102", \
            "-0.087, -0.136" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000913;
      rise_capacitance : 0.000809;
      fall_capacitance : 0.000913;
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
            "-0.019, -0.061", \
            "0.01, -0.001" \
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
            "0.119, 0.304", \
            "0.174, 0.335" \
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
            "0.116, 0.19", \
            "0.274, 0.307" \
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
            "-0.052, -0.102", \
            "-0.087, -0.136" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005083;
      rise_capacitance : 0.005083;
      fall_capacitance : 0.005021;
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
            "0.062628, 0.060013, 0.059487, 0.065372, 0.076669" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.0416, 0.041007, 0.040617, 0.040772, 0.042053" \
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
            "-0.003679, -0.003679, -0.003678, -0.003677, -0.003676" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006054, 0.00537, 0.004818, 0.004565, 0.004451" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.073687;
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.061718, 0.065293, 0.07475, 0.101861, 0.178783", \
            "0.061579, 0.065123, 0.07453, 0.10162, 0.178605", \
            "0.062155, 0.065707, 0.075158, 0.102395, 0.17961", \
            "0.066827, 0.070371, 0.079818, 0.107083, 0.184353", \
            "0.075604, 0.079106, 0.088468, 0.115606, 0.192747" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.019443, 0.015804, 0.006155, -0.021495, -0.09927", \
            "0.019449, 0.015808, 0.006157, -0.021495, -0.09927", \
            "0.019453, 0.01581, 0.006158, -0.021494, -0.09927", \
            "0.019454, 0.015812, 0.00616, -0.021493, -0.099269", \
            "0.019456, 0.015814, 0.006162, -0.02149, -0.099266" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064047, 0.067729, 0.077481, 0.10533, 0.183288", \
            "0.064604, 0.068273, 0.078004, 0.105838, 0.183832", \
            "0.068024, 0.071652, 0.081305, 0.109053, 0.187082", \
            "0.076049, 0.079605, 0.089103, 0.116584, 0.194406", \
            "0.088185, 0.091667, 0.100993, 0.128123, 0.205494" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.063926, 0.067608, 0.07736, 0.105209, 0.183168", \
            "0.064478, 0.068147, 0.077879, 0.105712, 0.183706", \
            "0.067892, 0.071519, 0.081172, 0.10892, 0.186951", \
            "0.075912, 0.079468, 0.088966, 0.116448, 0.194271", \
            "0.088047, 0.091529, 0.100855, 0.127985, 0.205357" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.124418, 0.129866, 0.143899, 0.182731, 0.291203", \
            "0.13142, 0.136844, 0.150841, 0.189666, 0.298217", \
            "0.148979, 0.154453, 0.168573, 0.207634, 0.316473", \
            "0.180315, 0.185985, 0.200476, 0.239799, 0.348777", \
            "0.212564, 0.218431, 0.233268, 0.273111, 0.382338" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.027731, 0.031301, 0.040736, 0.067669, 0.143439", \
            "0.038216, 0.041773, 0.05121, 0.078177, 0.154024", \
            "0.058496, 0.063944, 0.076772, 0.106158, 0.181804", \
            "0.07656, 0.085416, 0.10611, 0.152673, 0.244297", \
            "0.080687, 0.093787, 0.124197, 0.191727, 0.322097" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064427, 0.071315, 0.089772, 0.144045, 0.3019", \
            "0.064546, 0.071431, 0.089868, 0.144097, 0.301905", \
            "0.065576, 0.072317, 0.09047, 0.144351, 0.301933", \
            "0.065386, 0.07205, 0.09003, 0.143755, 0.301467", \
            "0.068487, 0.074702, 0.091616, 0.14336, 0.299861" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.032272, 0.036935, 0.049368, 0.085287, 0.186964", \
            "0.033812, 0.038009, 0.049714, 0.085453, 0.187103", \
            "0.050914, 0.054641, 0.063688, 0.092037, 0.187187", \
            "0.083635, 0.088787, 0.101359, 0.132137, 0.208695", \
            "0.12746, 0.13438, 0.15114, 0.19145, 0.27811" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.118119, 0.123693, 0.138073, 0.177785, 0.28754", \
            "0.12734, 0.13291, 0.147282, 0.186993, 0.296802", \
            "0.154247, 0.159778, 0.174077, 0.213701, 0.323552", \
            "0.19937, 0.204905, 0.219184, 0.2587, 0.36822", \
            "0.24807, 0.25366, 0.26794, 0.30711, 0.41616" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064259, 0.071119, 0.089538, 0.143809, 0.301846", \
            "0.064278, 0.071141, 0.089554, 0.143818, 0.301848", \
            "0.064605, 0.071434, 0.089775, 0.143926, 0.301863", \
            "0.067798, 0.07433, 0.092089, 0.145208, 0.302165", \
            "0.07273, 0.07878, 0.09548, 0.14703, 0.30298" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.118177, 0.123752, 0.138131, 0.177843, 0.287597", \
            "0.127394, 0.132964, 0.147335, 0.187045, 0.296854", \
            "0.154296, 0.159826, 0.174125, 0.213749, 0.323599", \
            "0.199418, 0.204952, 0.219231, 0.258749, 0.36827", \
            "0.24812, 0.2537, 0.26798, 0.30715, 0.41621" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064254, 0.071116, 0.089535, 0.143806, 0.301846", \
            "0.064274, 0.071137, 0.089551, 0.143816, 0.301846", \
            "0.064601, 0.07143, 0.08977, 0.143924, 0.301855", \
            "0.067797, 0.074329, 0.09209, 0.145211, 0.302158", \
            "0.07272, 0.07878, 0.09547, 0.14704, 0.30298" \
          );
        }
      }
    }
  }
}
