library ("npp_dg_1__ss_075C_1v80") {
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
  cell ("npp_dg_1") {
    area : 18.768;
    cell_leakage_power : 1.07307;
    leakage_power () {
      value : 1.20954;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61627;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.22561;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.027174;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.22561;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.027174;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.226;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.027174;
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
      capacitance : 0.000782;
      rise_capacitance : 0.000682;
      fall_capacitance : 0.000782;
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
            "-0.083, -0.172", \
            "-0.166, -0.256" \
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
            "0.124, 0.317", \
            "0.188, 0.371" \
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
            "0.105, 0.193", \
            "0.284, 0.342" \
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
            "-0.061, -0.134", \
            "-0.114, -0.181" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000913;
      rise_capacitance : 0.000817;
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
            "-0.082, -0.172", \
            "-0.166, -0.254" \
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
            "0.125, 0.317", \
            "0.188, 0.371" \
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
            "0.106, 0.193", \
            "0.284, 0.342" \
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
            "-0.062, -0.134", \
            "-0.114, -0.181" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003618;
      rise_capacitance : 0.003618;
      fall_capacitance : 0.003553;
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
            "0.040048, 0.039648, 0.039832, 0.043397, 0.049952" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.032898, 0.032553, 0.032226, 0.032123, 0.032433" \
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
            "-0.002971, -0.00297, -0.00297, -0.002969, -0.002968" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00346, 0.003306, 0.003208, 0.003167, 0.003147" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.08373;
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
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.036691, 0.040799, 0.051391, 0.082231, 0.16993", \
            "0.036588, 0.040665, 0.051245, 0.08211, 0.169837", \
            "0.03707, 0.041105, 0.051715, 0.082677, 0.170477", \
            "0.039955, 0.043985, 0.054663, 0.085715, 0.173546", \
            "0.045814, 0.049763, 0.060361, 0.091372, 0.179157" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "-0.000197, -0.004412, -0.015282, -0.046619, -0.134805", \
            "-0.000208, -0.004412, -0.015283, -0.046621, -0.134803", \
            "-0.000206, -0.00441, -0.015286, -0.046619, -0.1348", \
            "-0.000208, -0.004412, -0.015281, -0.046618, -0.134798", \
            "-0.000212, -0.004409, -0.01528, -0.046617, -0.134794" \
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
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.03855, 0.042784, 0.053823, 0.085305, 0.172989", \
            "0.038811, 0.043031, 0.054057, 0.085558, 0.173304", \
            "0.040806, 0.044969, 0.055942, 0.087474, 0.175386", \
            "0.046608, 0.050639, 0.061425, 0.092849, 0.18094", \
            "0.055315, 0.059201, 0.069753, 0.100923, 0.189005" \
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
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.03843, 0.042663, 0.053702, 0.085183, 0.172866", \
            "0.038683, 0.042904, 0.053928, 0.08543, 0.173176", \
            "0.040671, 0.044834, 0.055808, 0.087341, 0.17526", \
            "0.04647, 0.050497, 0.061286, 0.092708, 0.180801", \
            "0.055175, 0.05906, 0.069612, 0.100782, 0.188866" \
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
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.106533, 0.117909, 0.1411, 0.195683, 0.336674", \
            "0.115376, 0.126708, 0.149907, 0.204556, 0.345596", \
            "0.13684, 0.148275, 0.171711, 0.226629, 0.36779", \
            "0.178877, 0.192069, 0.217392, 0.273535, 0.414919", \
            "0.231471, 0.247004, 0.274987, 0.333438, 0.47572" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.024726, 0.037865, 0.072479, 0.172498, 0.451483", \
            "0.035768, 0.048892, 0.083627, 0.183738, 0.462743", \
            "0.055398, 0.075311, 0.113211, 0.213296, 0.492297", \
            "0.072842, 0.10602, 0.166391, 0.279417, 0.557997", \
            "0.076277, 0.126107, 0.215537, 0.375537, 0.667567" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.030324, 0.04063, 0.065011, 0.133195, 0.33601", \
            "0.030361, 0.040685, 0.065072, 0.13319, 0.336013", \
            "0.031442, 0.041581, 0.065548, 0.133329, 0.335548", \
            "0.033457, 0.043926, 0.06741, 0.134212, 0.336191", \
            "0.038741, 0.049019, 0.071323, 0.135708, 0.336123" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.020981, 0.038109, 0.083617, 0.216098, 0.587949", \
            "0.022312, 0.038247, 0.083702, 0.216151, 0.587727", \
            "0.035635, 0.051434, 0.088106, 0.21644, 0.587946", \
            "0.059545, 0.081771, 0.123933, 0.22865, 0.58794", \
            "0.0927, 0.12345, 0.17898, 0.28856, 0.59933" \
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
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.096856, 0.108429, 0.132286, 0.187653, 0.328586", \
            "0.107079, 0.118656, 0.142509, 0.197919, 0.338952", \
            "0.13798, 0.14948, 0.173304, 0.228813, 0.370093", \
            "0.200245, 0.212522, 0.23714, 0.293216, 0.43477", \
            "0.27707, 0.29088, 0.3171, 0.37433, 0.5167" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.030257, 0.040338, 0.064401, 0.132677, 0.335937", \
            "0.030286, 0.040351, 0.06442, 0.132743, 0.335916", \
            "0.030519, 0.040646, 0.064617, 0.13275, 0.33595", \
            "0.035831, 0.045234, 0.067679, 0.133872, 0.335937", \
            "0.04412, 0.05299, 0.07341, 0.13691, 0.33685" \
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
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.096944, 0.108524, 0.132378, 0.187739, 0.328675", \
            "0.107167, 0.118743, 0.142596, 0.197998, 0.339021", \
            "0.138045, 0.149557, 0.173374, 0.228881, 0.370163", \
            "0.200315, 0.212592, 0.237207, 0.293279, 0.43485", \
            "0.27714, 0.29094, 0.31716, 0.3744, 0.51676" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000837, 0.00335, 0.01, 0.0293, 0.0837" \
          );
          values ( \
            "0.030276, 0.040367, 0.064397, 0.132635, 0.33595", \
            "0.03024, 0.040374, 0.064425, 0.132723, 0.335946", \
            "0.030483, 0.040635, 0.064593, 0.132751, 0.33567", \
            "0.03583, 0.045244, 0.067674, 0.133964, 0.335857", \
            "0.04414, 0.05299, 0.07346, 0.1369, 0.33678" \
          );
        }
      }
    }
  }
}
