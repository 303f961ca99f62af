library ("npp_clkinv_2__ff_000C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_clkinv_2.spice";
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
  cell ("npp_clkinv_2") {
    area : 7.5072;
    cell_leakage_power : 1.32495;
    leakage_power () {
      value : 0.006847;
      when : "!A";
    }
    leakage_power () {
      value : 2.64305;
      when : "A";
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
      capacitance : 0.00577;
      rise_capacitance : 0.00577;
      fall_capacitance : 0.005766;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.170412;
      power_down_function : "(!VPWR + VGND)";
      max_transition : 0.6;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00682, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.016602, 0.025618, 0.048157, 0.111933, 0.29087", \
            "0.016414, 0.024953, 0.047483, 0.111558, 0.290722", \
            "0.017706, 0.025695, 0.047531, 0.11125, 0.290497", \
            "0.021723, 0.029001, 0.049854, 0.112313, 0.290746", \
            "0.029356, 0.035684, 0.05533, 0.11609, 0.292638" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00682, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "-0.007038, -0.014759, -0.036424, -0.099784, -0.278572", \
            "-0.007918, -0.015613, -0.036944, -0.100007, -0.278659", \
            "-0.007655, -0.016009, -0.037544, -0.100404, -0.27884", \
            "-0.004264, -0.014283, -0.03724, -0.100617, -0.279027", \
            "0.003162, -0.008529, -0.034376, -0.099773, -0.278848" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00682, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.015881, 0.02851, 0.060236, 0.150062, 0.402082", \
            "0.025342, 0.038833, 0.070297, 0.160403, 0.412688", \
            "0.037382, 0.060887, 0.099967, 0.189067, 0.441239", \
            "0.052583, 0.086884, 0.148328, 0.256763, 0.506834", \
            "0.07107, 0.114492, 0.196762, 0.350165, 0.61914" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00682, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.011681, 0.018925, 0.037179, 0.089143, 0.23514", \
            "0.018337, 0.028686, 0.047482, 0.099584, 0.245676", \
            "0.023875, 0.041964, 0.072299, 0.127901, 0.273873", \
            "0.025527, 0.053231, 0.100834, 0.185384, 0.338097", \
            "0.019977, 0.057877, 0.123573, 0.242628, 0.44425" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00682, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.012455, 0.02958, 0.074994, 0.206043, 0.575107", \
            "0.019109, 0.031633, 0.074994, 0.206043, 0.575107", \
            "0.03481, 0.052299, 0.085218, 0.206043, 0.575107", \
            "0.058411, 0.086129, 0.132142, 0.2291, 0.575105", \
            "0.092366, 0.126974, 0.192969, 0.306116, 0.598621" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00682, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.006493, 0.015452, 0.039265, 0.10803, 0.301706", \
            "0.012225, 0.019248, 0.039727, 0.10803, 0.301707", \
            "0.024099, 0.035976, 0.056057, 0.111353, 0.301706", \
            "0.045585, 0.062886, 0.093634, 0.149433, 0.308272", \
            "0.077983, 0.100314, 0.141126, 0.218319, 0.360921" \
          );
        }
      }
    }
  }
}
