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
      max_capacitance : 0.170243;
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
            "0.016604, 0.025607, 0.04816, 0.111969, 0.290855", \
            "0.016419, 0.024942, 0.047488, 0.111582, 0.290697", \
            "0.017711, 0.025683, 0.047534, 0.111277, 0.290468", \
            "0.021732, 0.028997, 0.049861, 0.112309, 0.290719", \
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
            "-0.007036, -0.014743, -0.036426, -0.099786, -0.278581", \
            "-0.007913, -0.01559, -0.036936, -0.100007, -0.278663", \
            "-0.007649, -0.015989, -0.037538, -0.1004, -0.27883", \
            "-0.004256, -0.014258, -0.037232, -0.100612, -0.279022", \
            "0.003175, -0.008498, -0.03436, -0.099767, -0.278845" \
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
            "0.015906, 0.028494, 0.060421, 0.15018, 0.402163", \
            "0.025355, 0.038819, 0.070404, 0.160625, 0.412751", \
            "0.037378, 0.060818, 0.099998, 0.189276, 0.441296", \
            "0.052579, 0.086823, 0.148261, 0.256817, 0.506849", \
            "0.071048, 0.114413, 0.196706, 0.350062, 0.61921" \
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
            "0.011692, 0.018927, 0.037187, 0.089333, 0.235201", \
            "0.018315, 0.028662, 0.04748, 0.099624, 0.245709", \
            "0.023879, 0.041857, 0.072238, 0.127922, 0.273923", \
            "0.025505, 0.053163, 0.100618, 0.185245, 0.338073", \
            "0.019983, 0.057732, 0.123377, 0.242568, 0.444096" \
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
            "0.012486, 0.029641, 0.075092, 0.206601, 0.575276", \
            "0.01914, 0.031733, 0.075231, 0.206496, 0.575343", \
            "0.034926, 0.052535, 0.085559, 0.206625, 0.575357", \
            "0.058707, 0.086435, 0.132847, 0.230038, 0.575231", \
            "0.092744, 0.127389, 0.193351, 0.306691, 0.599113" \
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
            "0.006472, 0.01545, 0.039338, 0.108304, 0.30229", \
            "0.012231, 0.019247, 0.039788, 0.108281, 0.302295", \
            "0.024144, 0.036048, 0.056194, 0.111676, 0.302163", \
            "0.045698, 0.063043, 0.093897, 0.149677, 0.309031", \
            "0.078249, 0.100604, 0.141492, 0.218644, 0.361465" \
          );
        }
      }
    }
  }
}
