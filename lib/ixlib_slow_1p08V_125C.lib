/* Written by python -m ixlib.liberty, from ngspice runs of python -m ixlib.char on extracted netlists */
library (ixlib_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (ixst_inv_1) {
    area : 12.7008;
    cell_leakage_power : 545.598;
    leakage_power () {
      value : 381.95;
      when : "!A";
    }
    leakage_power () {
      value : 709.246;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00558334;
      rise_capacitance : 0.00559005;
      fall_capacitance : 0.00557662;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1394;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0943426, 0.407975, 0.986186, 2.59591, 4.2729", \
            "0.126808, 0.446612, 1.02586, 2.63598, 4.31303", \
            "0.245762, 0.577655, 1.15936, 2.77075, 4.44812", \
            "0.622485, 1.11314, 1.70746, 3.32556, 5.00478", \
            "1.03631, 1.76602, 2.42746, 4.06101, 5.74432" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0592787, 0.45302, 1.18324, 3.21622, 5.334", \
            "0.0596941, 0.453382, 1.18351, 3.21637, 5.3341", \
            "0.0778025, 0.453603, 1.18369, 3.21651, 5.33421", \
            "0.138826, 0.479261, 1.18387, 3.21665, 5.33433", \
            "0.177947, 0.604395, 1.20568, 3.21672, 5.33439" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0757682, 0.317931, 0.765247, 2.01095, 3.30878", \
            "0.112223, 0.359572, 0.807554, 2.05347, 3.35132", \
            "0.232254, 0.495437, 0.945595, 2.19248, 3.49054", \
            "0.610611, 1.03767, 1.50233, 2.75638, 4.05628", \
            "1.02819, 1.6732, 2.22976, 3.50167, 4.80628" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0452659, 0.343797, 0.898081, 2.44177, 4.0499", \
            "0.04566, 0.344204, 0.898386, 2.44195, 4.05003", \
            "0.0659585, 0.344403, 0.898591, 2.4421, 4.05015", \
            "0.119282, 0.383682, 0.89874, 2.44224, 4.05027", \
            "0.155557, 0.514945, 0.944176, 2.44229, 4.05033" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00816963, 0.0127464, 0.0212168, 0.0438606, 0.0663967", \
            "0.00778948, 0.0128866, 0.0214356, 0.0441336, 0.0666969", \
            "0.00933171, 0.0155165, 0.0242801, 0.0471244, 0.0697528", \
            "0.016161, 0.0270054, 0.0373299, 0.061066, 0.0840297", \
            "0.0236921, 0.039523, 0.0533539, 0.0791798, 0.102817" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00207962, 0.00665554, 0.0152586, 0.0392458, 0.0642368", \
            "0.00188851, 0.00702455, 0.0156891, 0.0397066, 0.0647077", \
            "0.00368977, 0.0103134, 0.0192297, 0.0433527, 0.0683793", \
            "0.0109672, 0.0228387, 0.0339923, 0.0591471, 0.0844241", \
            "0.0185924, 0.0358087, 0.0513097, 0.0793049, 0.105298" \
          );
        }
      }
    }
  }
}
