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
            "-0.059, -0.113", \
            "-0.093, -0.145" \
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
            "0.091, 0.295", \
            "0.134, 0.309" \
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
            "0.079, 0.135", \
            "0.257, 0.274" \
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
            "-0.039, -0.071", \
            "-0.06, -0.098" \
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
            "-0.059, -0.113", \
            "-0.093, -0.145" \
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
            "0.091, 0.295", \
            "0.134, 0.309" \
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
            "0.079, 0.135", \
            "0.258, 0.273" \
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
            "-0.039, -0.071", \
            "-0.06, -0.098" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003708;
      rise_capacitance : 0.003708;
      fall_capacitance : 0.003641;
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
            "0.038436, 0.03797, 0.039249, 0.04477, 0.054068" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.032547, 0.03211, 0.031891, 0.032228, 0.033721" \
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
            "-0.003023, -0.003023, -0.003023, -0.003022, -0.003021" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003466, 0.003312, 0.003247, 0.003217, 0.003202" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.136268;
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
            "0.035919, 0.042565, 0.059994, 0.110261, 0.253042", \
            "0.035961, 0.042513, 0.059938, 0.110274, 0.253118", \
            "0.037206, 0.04379, 0.061368, 0.111854, 0.254777", \
            "0.042415, 0.0489, 0.066434, 0.116904, 0.259807", \
            "0.051272, 0.05759, 0.074935, 0.125251, 0.268052" \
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
            "-0.001415, -0.008184, -0.02601, -0.07678, -0.219868", \
            "-0.001414, -0.008184, -0.026011, -0.07678, -0.21986", \
            "-0.001413, -0.008184, -0.02601, -0.07678, -0.21986", \
            "-0.001412, -0.008182, -0.026009, -0.076779, -0.219858", \
            "-0.00141, -0.00818, -0.026007, -0.076777, -0.219856" \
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
            "0.037808, 0.044687, 0.062754, 0.113656, 0.256284", \
            "0.038473, 0.045321, 0.063378, 0.11432, 0.257033", \
            "0.042181, 0.048858, 0.066787, 0.117756, 0.26065", \
            "0.050109, 0.056532, 0.074134, 0.124908, 0.267949", \
            "0.061954, 0.068125, 0.085325, 0.135678, 0.278628" \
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
            "0.037686, 0.044565, 0.062632, 0.113533, 0.256163", \
            "0.038345, 0.045193, 0.063251, 0.114192, 0.256907", \
            "0.042046, 0.048724, 0.066653, 0.117623, 0.260517", \
            "0.049971, 0.056394, 0.073997, 0.12477, 0.267812", \
            "0.061815, 0.067987, 0.085187, 0.13554, 0.27849" \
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
            "0.070804, 0.083655, 0.111389, 0.183156, 0.384215", \
            "0.078044, 0.090799, 0.118553, 0.190411, 0.391541", \
            "0.094907, 0.108408, 0.136708, 0.208817, 0.410039", \
            "0.119718, 0.135572, 0.165566, 0.23829, 0.439509", \
            "0.142541, 0.161508, 0.193715, 0.267105, 0.46843" \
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
            "0.017863, 0.031201, 0.066615, 0.1667, 0.447213", \
            "0.027679, 0.041628, 0.077069, 0.177216, 0.457763", \
            "0.039848, 0.063441, 0.104905, 0.204785, 0.485247", \
            "0.045356, 0.084251, 0.150436, 0.266937, 0.546627", \
            "0.033467, 0.091787, 0.188277, 0.353087, 0.649547" \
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
            "0.023375, 0.036593, 0.070579, 0.171429, 0.465598", \
            "0.023515, 0.036766, 0.070662, 0.17144, 0.465598", \
            "0.025047, 0.037984, 0.071307, 0.171524, 0.465599", \
            "0.028364, 0.040636, 0.072085, 0.171286, 0.465557", \
            "0.035949, 0.047382, 0.075646, 0.171257, 0.464575" \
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
            "0.014265, 0.031458, 0.077754, 0.210368, 0.583399", \
            "0.017889, 0.032441, 0.077897, 0.210451, 0.583414", \
            "0.030778, 0.047947, 0.084327, 0.210461, 0.583414", \
            "0.052972, 0.078289, 0.122943, 0.226331, 0.58336", \
            "0.08336, 0.11876, 0.17861, 0.29171, 0.59848" \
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
            "0.064956, 0.078108, 0.106594, 0.179115, 0.380001", \
            "0.074406, 0.087528, 0.116015, 0.18859, 0.389589", \
            "0.100471, 0.113672, 0.142123, 0.214734, 0.415945", \
            "0.138147, 0.152663, 0.181896, 0.254803, 0.45613", \
            "0.17754, 0.19399, 0.22442, 0.29704, 0.49858" \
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
            "0.023332, 0.036371, 0.070236, 0.171301, 0.465595", \
            "0.023352, 0.036414, 0.070256, 0.171301, 0.465597", \
            "0.025236, 0.037628, 0.070692, 0.171363, 0.465595", \
            "0.032017, 0.043144, 0.073589, 0.172328, 0.465669", \
            "0.04005, 0.05068, 0.07783, 0.17335, 0.46627" \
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
            "0.065015, 0.078166, 0.106651, 0.17917, 0.380057", \
            "0.074461, 0.087582, 0.116066, 0.18864, 0.38964", \
            "0.100524, 0.113722, 0.142171, 0.214781, 0.415992", \
            "0.138195, 0.152709, 0.181942, 0.254852, 0.45618", \
            "0.17758, 0.19404, 0.22446, 0.29709, 0.49863" \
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
            "0.02333, 0.036368, 0.070233, 0.171299, 0.4656", \
            "0.023351, 0.03641, 0.070252, 0.1713, 0.465597", \
            "0.025233, 0.037625, 0.070687, 0.171362, 0.465598", \
            "0.032018, 0.043144, 0.073588, 0.172332, 0.46567", \
            "0.04005, 0.05068, 0.07783, 0.17334, 0.46628" \
          );
        }
      }
    }
  }
}
