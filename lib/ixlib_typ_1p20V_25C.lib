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
    cell_leakage_power : 76.8575;
    leakage_power () {
      value : 70.8819;
      when : "!A";
    }
    leakage_power () {
      value : 82.8331;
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
      capacitance : 0.00476545;
      rise_capacitance : 0.00476661;
      fall_capacitance : 0.0047643;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1135;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0818634, 0.476741, 1.20253, 3.22245, 5.32665", \
            "0.116906, 0.516979, 1.24392, 3.26429, 5.36861", \
            "0.238264, 0.649666, 1.37885, 3.40052, 5.50517", \
            "0.617354, 1.18545, 1.92364, 3.95044, 6.05664", \
            "1.01463, 1.85758, 2.64174, 4.68016, 6.78944" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0621978, 0.546943, 1.44559, 3.94695, 6.55259", \
            "0.0626488, 0.547293, 1.44584, 3.94707, 6.55267", \
            "0.0849964, 0.547494, 1.446, 3.94719, 6.55276", \
            "0.143313, 0.563552, 1.44615, 3.94731, 6.55286", \
            "0.18656, 0.675613, 1.45287, 3.94737, 6.55291" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0528821, 0.277596, 0.6926, 1.8481, 3.05192", \
            "0.0910032, 0.319419, 0.734796, 1.89044, 3.09429", \
            "0.193503, 0.449982, 0.867309, 2.02376, 3.22779", \
            "0.517508, 0.952077, 1.39312, 2.5579, 3.76397", \
            "0.875884, 1.51186, 2.07459, 3.26146, 4.47334" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0366877, 0.317649, 0.839125, 2.2912, 3.80389", \
            "0.0384121, 0.317982, 0.839355, 2.29134, 3.80398", \
            "0.0632721, 0.318133, 0.839496, 2.29145, 3.80406", \
            "0.100282, 0.377381, 0.841917, 2.29154, 3.80415", \
            "0.124196, 0.500388, 0.916817, 2.29158, 3.80418" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0095647, 0.024404, 0.0511555, 0.121442, 0.204599", \
            "0.00993801, 0.02556, 0.0524548, 0.122864, 0.205964", \
            "0.0144619, 0.0320626, 0.0593343, 0.130081, 0.213044", \
            "0.0305631, 0.0579337, 0.087635, 0.160083, 0.242694", \
            "0.0462506, 0.0868453, 0.123037, 0.199117, 0.281725" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00229391, 0.0125065, 0.031294, 0.0836049, 0.138099", \
            "0.00308631, 0.0141406, 0.0330008, 0.0853456, 0.13985", \
            "0.00686117, 0.0213714, 0.0407255, 0.0932666, 0.147818", \
            "0.0209374, 0.0457535, 0.0702121, 0.125103, 0.180213", \
            "0.0355476, 0.0706268, 0.103792, 0.165201, 0.221982" \
          );
        }
      }
    }
  }
}
