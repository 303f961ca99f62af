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
      capacitance : 0.005771;
      rise_capacitance : 0.00577;
      fall_capacitance : 0.005771;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.170244;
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
            "0.0017, 0.00681, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.016609, 0.025607, 0.048162, 0.111963, 0.290855", \
            "0.016419, 0.024942, 0.04749, 0.111583, 0.290697", \
            "0.017711, 0.025683, 0.047535, 0.111284, 0.290468", \
            "0.021732, 0.028997, 0.049862, 0.112309, 0.290719", \
            "0.029361, 0.035685, 0.055376, 0.116097, 0.292611" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00681, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "-0.007036, -0.014742, -0.036426, -0.099786, -0.278581", \
            "-0.00791, -0.015589, -0.036938, -0.100009, -0.278663", \
            "-0.007651, -0.015989, -0.037536, -0.100402, -0.27883", \
            "-0.004253, -0.014261, -0.037234, -0.100611, -0.279022", \
            "0.003174, -0.008498, -0.03436, -0.099767, -0.278845" \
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
            "0.0017, 0.00681, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.015917, 0.028567, 0.060257, 0.150106, 0.402163", \
            "0.025341, 0.038828, 0.07047, 0.160532, 0.412751", \
            "0.037382, 0.060817, 0.099997, 0.189079, 0.441296", \
            "0.052594, 0.086837, 0.148246, 0.256819, 0.506849", \
            "0.071047, 0.11442, 0.196707, 0.350062, 0.61921" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00681, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.011689, 0.018932, 0.037248, 0.089325, 0.235201", \
            "0.018308, 0.028671, 0.047496, 0.099608, 0.245709", \
            "0.023861, 0.041953, 0.07224, 0.127978, 0.273923", \
            "0.025502, 0.053157, 0.100626, 0.185261, 0.338073", \
            "0.01998, 0.05773, 0.123378, 0.242568, 0.444096" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00681, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.012488, 0.029645, 0.07522, 0.206615, 0.575276", \
            "0.019187, 0.031675, 0.075231, 0.206626, 0.575343", \
            "0.034952, 0.052533, 0.085562, 0.206699, 0.575357", \
            "0.058553, 0.086412, 0.132855, 0.230085, 0.575231", \
            "0.092744, 0.127348, 0.193356, 0.306691, 0.599113" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0017, 0.00681, 0.0204, 0.0596, 0.17" \
          );
          values ( \
            "0.006472, 0.015447, 0.039309, 0.108301, 0.30229", \
            "0.012243, 0.019266, 0.039784, 0.108283, 0.302295", \
            "0.024138, 0.036055, 0.056231, 0.111679, 0.302163", \
            "0.045705, 0.062976, 0.093896, 0.149589, 0.309031", \
            "0.078198, 0.100603, 0.141493, 0.218644, 0.361465" \
          );
        }
      }
    }
  }
}
