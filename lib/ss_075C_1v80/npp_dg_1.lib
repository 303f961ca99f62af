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
      capacitance : 0.000783;
      rise_capacitance : 0.000682;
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
      capacitance : 0.000911;
      rise_capacitance : 0.000823;
      fall_capacitance : 0.000911;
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
            "-0.115, -0.181" \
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
            "0.040047, 0.03965, 0.039832, 0.043397, 0.049952" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.032898, 0.032554, 0.032226, 0.032119, 0.032433" \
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
            "-0.00297, -0.00297, -0.00297, -0.002969, -0.002968" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00346, 0.003306, 0.003209, 0.003168, 0.003147" \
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
            "0.036689, 0.040798, 0.051394, 0.082231, 0.16993", \
            "0.036588, 0.040665, 0.051245, 0.082108, 0.169837", \
            "0.03707, 0.041104, 0.051715, 0.082678, 0.170475", \
            "0.039955, 0.043986, 0.054662, 0.085715, 0.173546", \
            "0.045815, 0.049764, 0.060361, 0.091372, 0.179157" \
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
            "-0.000213, -0.004414, -0.015286, -0.046622, -0.134805", \
            "-0.000208, -0.004412, -0.015284, -0.046621, -0.134803", \
            "-0.000207, -0.004412, -0.015283, -0.046619, -0.1348", \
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
            "0.038551, 0.042784, 0.053824, 0.085306, 0.172989", \
            "0.038811, 0.043031, 0.054057, 0.085558, 0.173307", \
            "0.040806, 0.044969, 0.055941, 0.087476, 0.175386", \
            "0.046608, 0.050636, 0.061424, 0.09285, 0.18094", \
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
            "0.038429, 0.042662, 0.053702, 0.085183, 0.172866", \
            "0.038683, 0.042904, 0.05393, 0.085432, 0.173176", \
            "0.040671, 0.044835, 0.055808, 0.087341, 0.17526", \
            "0.046469, 0.050497, 0.061287, 0.092711, 0.180801", \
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
            "0.106554, 0.117897, 0.141099, 0.195684, 0.336666", \
            "0.115385, 0.126701, 0.149903, 0.204559, 0.345597", \
            "0.136833, 0.148278, 0.17171, 0.226629, 0.367788", \
            "0.178877, 0.192071, 0.21739, 0.273534, 0.414919", \
            "0.231454, 0.247005, 0.274986, 0.333438, 0.47572" \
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
            "0.024726, 0.037866, 0.072476, 0.172469, 0.451483", \
            "0.035769, 0.048893, 0.083643, 0.183739, 0.462743", \
            "0.055399, 0.07532, 0.113211, 0.213296, 0.492297", \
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
            "0.030329, 0.040601, 0.065024, 0.133206, 0.336015", \
            "0.030386, 0.040698, 0.065059, 0.133173, 0.336013", \
            "0.03143, 0.041621, 0.065539, 0.13333, 0.336025", \
            "0.033439, 0.043928, 0.067408, 0.134213, 0.336191", \
            "0.038714, 0.049017, 0.071319, 0.135708, 0.336123" \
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
            "0.02098, 0.038079, 0.083618, 0.215988, 0.587949", \
            "0.022327, 0.03826, 0.083743, 0.21615, 0.587727", \
            "0.035635, 0.051434, 0.088089, 0.21644, 0.587946", \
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
            "0.09685, 0.108439, 0.132286, 0.187651, 0.328588", \
            "0.107075, 0.118656, 0.142512, 0.197917, 0.33895", \
            "0.137977, 0.149479, 0.173303, 0.228813, 0.370094", \
            "0.200245, 0.212521, 0.237142, 0.293212, 0.43477", \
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
            "0.030243, 0.040358, 0.064407, 0.132699, 0.335917", \
            "0.03026, 0.040366, 0.064445, 0.132701, 0.335796", \
            "0.030522, 0.040645, 0.064597, 0.132709, 0.335949", \
            "0.035835, 0.045284, 0.06768, 0.133983, 0.335937", \
            "0.04416, 0.05299, 0.07341, 0.13691, 0.33685" \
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
            "0.096938, 0.108524, 0.132376, 0.187739, 0.328679", \
            "0.107182, 0.118743, 0.142599, 0.198001, 0.339017", \
            "0.138056, 0.149555, 0.173375, 0.22888, 0.370157", \
            "0.200315, 0.212591, 0.237207, 0.29328, 0.43485", \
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
            "0.030232, 0.04037, 0.064401, 0.132697, 0.335887", \
            "0.030275, 0.040363, 0.064439, 0.132654, 0.335944", \
            "0.030518, 0.040575, 0.064603, 0.132685, 0.335843", \
            "0.035833, 0.04517, 0.067645, 0.133964, 0.335857", \
            "0.04414, 0.05299, 0.07346, 0.1369, 0.33678" \
          );
        }
      }
    }
  }
}
