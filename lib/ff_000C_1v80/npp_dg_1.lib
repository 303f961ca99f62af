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
    area : 18.768;
    cell_leakage_power : 1.17782;
    leakage_power () {
      value : 1.33236;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98356;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34454;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.024252;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.34454;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.024252;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34481;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.024252;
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
      rise_capacitance : 0.000665;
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
            "-0.06, -0.113", \
            "-0.111, -0.171" \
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
            "0.089, 0.287", \
            "0.128, 0.309" \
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
            "0.077, 0.13", \
            "0.257, 0.271" \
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
            "-0.039, -0.073", \
            "-0.062, -0.099" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000915;
      rise_capacitance : 0.000803;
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
            "-0.059, -0.113", \
            "-0.111, -0.171" \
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
            "0.09, 0.287", \
            "0.128, 0.309" \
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
            "0.078, 0.13", \
            "0.257, 0.271" \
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
            "-0.039, -0.072", \
            "-0.061, -0.098" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003708;
      rise_capacitance : 0.003708;
      fall_capacitance : 0.003645;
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
            "0.038438, 0.037974, 0.039249, 0.044771, 0.05407" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.032562, 0.032118, 0.031895, 0.032238, 0.033732" \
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
            "-0.003023, -0.003023, -0.003023, -0.003025, -0.003019" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003478, 0.003315, 0.003246, 0.003216, 0.003198" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.136305;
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
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.035919, 0.042563, 0.059992, 0.110252, 0.252979", \
            "0.035961, 0.042516, 0.059939, 0.110272, 0.253042", \
            "0.037209, 0.043791, 0.061369, 0.111854, 0.2547", \
            "0.042418, 0.048901, 0.066436, 0.116904, 0.259724", \
            "0.051275, 0.057594, 0.074937, 0.125251, 0.267976" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "-0.001417, -0.008185, -0.026011, -0.076781, -0.21986", \
            "-0.001412, -0.008185, -0.026011, -0.07678, -0.21986", \
            "-0.001417, -0.008184, -0.02601, -0.076777, -0.219861", \
            "-0.001412, -0.008182, -0.026009, -0.076779, -0.219857", \
            "-0.001408, -0.00818, -0.026005, -0.076776, -0.219856" \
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
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.037813, 0.044693, 0.062759, 0.113661, 0.256216", \
            "0.038478, 0.045329, 0.063385, 0.114322, 0.256959", \
            "0.042188, 0.048868, 0.066797, 0.117761, 0.260582", \
            "0.050119, 0.056544, 0.074145, 0.124914, 0.26788", \
            "0.061968, 0.068139, 0.085338, 0.135687, 0.278564" \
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
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.037692, 0.044572, 0.062637, 0.113537, 0.256093", \
            "0.038349, 0.045203, 0.063256, 0.114194, 0.256831", \
            "0.042055, 0.048734, 0.066661, 0.117626, 0.260445", \
            "0.049982, 0.056405, 0.074006, 0.124775, 0.267743", \
            "0.061827, 0.067999, 0.085202, 0.13555, 0.278425" \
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
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.070803, 0.083658, 0.111393, 0.183167, 0.384249", \
            "0.078058, 0.090815, 0.118569, 0.190428, 0.391574", \
            "0.094898, 0.108412, 0.136712, 0.20883, 0.410047", \
            "0.119692, 0.135568, 0.165568, 0.238297, 0.439528", \
            "0.142518, 0.161465, 0.193692, 0.267089, 0.46843" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.017869, 0.031223, 0.066661, 0.16673, 0.447283", \
            "0.027664, 0.041626, 0.077097, 0.177238, 0.457773", \
            "0.039777, 0.063418, 0.104901, 0.204813, 0.485257", \
            "0.045227, 0.084049, 0.150392, 0.266957, 0.546637", \
            "0.033297, 0.091677, 0.188007, 0.352917, 0.649587" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.023415, 0.03664, 0.070624, 0.171558, 0.465928", \
            "0.023543, 0.036798, 0.0707, 0.171716, 0.465775", \
            "0.025093, 0.038029, 0.071351, 0.171627, 0.465809", \
            "0.028445, 0.04069, 0.072141, 0.171482, 0.465762", \
            "0.036053, 0.047491, 0.07573, 0.171291, 0.464731" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.014278, 0.031479, 0.077848, 0.210597, 0.583567", \
            "0.017886, 0.03248, 0.078055, 0.210839, 0.583836", \
            "0.03082, 0.048041, 0.084443, 0.210909, 0.583829", \
            "0.053128, 0.078487, 0.123566, 0.226886, 0.58379", \
            "0.08357, 0.11939, 0.1792, 0.29221, 0.59877" \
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
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.064962, 0.078112, 0.106599, 0.179127, 0.380035", \
            "0.07441, 0.087534, 0.116022, 0.188598, 0.389628", \
            "0.100482, 0.113678, 0.14213, 0.214741, 0.415984", \
            "0.138118, 0.152652, 0.181889, 0.254791, 0.45615", \
            "0.17748, 0.19394, 0.22437, 0.297, 0.49855" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.023358, 0.036402, 0.070251, 0.171386, 0.465843", \
            "0.023419, 0.036452, 0.070291, 0.17138, 0.465825", \
            "0.025277, 0.037665, 0.07071, 0.171468, 0.465872", \
            "0.032103, 0.043214, 0.073664, 0.172356, 0.466022", \
            "0.04014, 0.05086, 0.07786, 0.17357, 0.4664" \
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
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.065023, 0.078172, 0.106656, 0.179177, 0.380114", \
            "0.074465, 0.087591, 0.116074, 0.18865, 0.389672", \
            "0.100535, 0.113731, 0.142179, 0.214787, 0.416028", \
            "0.138166, 0.152697, 0.181932, 0.254839, 0.45621", \
            "0.17752, 0.19398, 0.22442, 0.29706, 0.4986" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00136, 0.00545, 0.0164, 0.0477, 0.136" \
          );
          values ( \
            "0.023374, 0.036396, 0.07027, 0.171349, 0.465702", \
            "0.02342, 0.03642, 0.070287, 0.171482, 0.465816", \
            "0.025266, 0.03766, 0.070734, 0.17149, 0.46587", \
            "0.032122, 0.043335, 0.07366, 0.172489, 0.466043", \
            "0.04013, 0.05084, 0.07791, 0.17347, 0.46663" \
          );
        }
      }
    }
  }
}
