/* Written by python -m ixlib.liberty, from ngspice runs of python -m ixlib.char on extracted netlists */
library (ixlib_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 86.8788;
    leakage_power () {
      value : 80.6621;
      when : "!A";
    }
    leakage_power () {
      value : 93.0954;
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
      capacitance : 0.00580761;
      rise_capacitance : 0.00580912;
      fall_capacitance : 0.00580609;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2183;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.061442, 0.262937, 0.631431, 1.65707, 2.72553", \
            "0.0966246, 0.302152, 0.671754, 1.69788, 2.76646", \
            "0.203321, 0.43228, 0.804455, 1.83206, 2.90104", \
            "0.531886, 0.937847, 1.33706, 2.37367, 3.44513", \
            "0.881025, 1.49174, 2.02518, 3.08777, 4.16542" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0380045, 0.291807, 0.762205, 2.0721, 3.43665", \
            "0.038596, 0.292064, 0.76237, 2.07219, 3.43671", \
            "0.0627301, 0.292142, 0.762491, 2.07227, 3.43676", \
            "0.101278, 0.355832, 0.766201, 2.07235, 3.43684", \
            "0.128322, 0.473924, 0.850855, 2.07239, 3.43687" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0482942, 0.193592, 0.460282, 1.20297, 1.97674", \
            "0.0868517, 0.236165, 0.503552, 1.2465, 2.02033", \
            "0.191944, 0.370179, 0.64022, 1.3844, 2.15853", \
            "0.518235, 0.866752, 1.18063, 1.93589, 2.71286", \
            "0.874635, 1.40425, 1.85829, 2.65977, 3.44458" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0270549, 0.206014, 0.537913, 1.46239, 2.42561", \
            "0.0287207, 0.206236, 0.538083, 1.46251, 2.42569", \
            "0.0506011, 0.206351, 0.538218, 1.4626, 2.42576", \
            "0.0842333, 0.286605, 0.553897, 1.46267, 2.42583", \
            "0.107141, 0.388352, 0.664964, 1.46844, 2.42585" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0100092, 0.0161922, 0.0271808, 0.0577196, 0.089457", \
            "0.0101923, 0.0171411, 0.0282891, 0.0588986, 0.0906572", \
            "0.0138665, 0.023193, 0.0348481, 0.065716, 0.0975418", \
            "0.0275774, 0.0452852, 0.0611493, 0.0941196, 0.126498", \
            "0.0412836, 0.0681386, 0.0914118, 0.130086, 0.163959" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00222268, 0.00823714, 0.0191805, 0.0496692, 0.0814322", \
            "0.0028174, 0.00988441, 0.0209636, 0.0515084, 0.0832866", \
            "0.00697182, 0.0173818, 0.0291948, 0.0600519, 0.0919055", \
            "0.0213959, 0.0414932, 0.0596806, 0.0940249, 0.126733", \
            "0.0358747, 0.0658206, 0.0925366, 0.13576, 0.170986" \
          );
        }
      }
    }
  }
}
