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
    cell_leakage_power : 483.766;
    leakage_power () {
      value : 352.231;
      when : "!A";
    }
    leakage_power () {
      value : 615.301;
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
      capacitance : 0.00458631;
      rise_capacitance : 0.00459097;
      fall_capacitance : 0.00458165;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.06929;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.132288, 0.77899, 1.97314, 5.297, 8.75966", \
            "0.164113, 0.81861, 2.01378, 5.33801, 8.80073", \
            "0.290442, 0.952886, 2.15042, 5.47583, 8.93883", \
            "0.735115, 1.50588, 2.71081, 6.04069, 9.50497", \
            "1.22091, 2.23426, 3.4547, 6.79214, 10.2586" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.101382, 0.888553, 2.34797, 6.4098, 10.641", \
            "0.102177, 0.889162, 2.34837, 6.41002, 10.6411", \
            "0.110838, 0.8895, 2.34866, 6.41021, 10.6413", \
            "0.195812, 0.889799, 2.34892, 6.41041, 10.6415", \
            "0.257182, 0.934486, 2.34905, 6.41052, 10.6415" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0842794, 0.463956, 1.16693, 3.12423, 5.16338", \
            "0.122297, 0.505824, 1.20915, 3.16655, 5.20571", \
            "0.244074, 0.64142, 1.34611, 3.30407, 5.34336", \
            "0.631232, 1.18341, 1.89918, 3.86202, 5.90248", \
            "1.07194, 1.86671, 2.62538, 4.60118, 6.64485" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0619563, 0.536134, 1.41669, 3.86798, 6.42154", \
            "0.0624794, 0.536671, 1.41708, 3.8682, 6.4217", \
            "0.0814754, 0.536947, 1.41733, 3.86838, 6.42184", \
            "0.146367, 0.552769, 1.41753, 3.86855, 6.42198", \
            "0.186176, 0.661358, 1.42545, 3.86862, 6.42205" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00794295, 0.0198288, 0.0419895, 0.102651, 0.164896", \
            "0.00767246, 0.0200752, 0.0422965, 0.102996, 0.165258", \
            "0.00964087, 0.0229914, 0.0453641, 0.106157, 0.168456", \
            "0.0180352, 0.0360971, 0.0593068, 0.120574, 0.183046", \
            "0.0272745, 0.0520896, 0.0773949, 0.139674, 0.202469" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00207786, 0.0100178, 0.0247884, 0.0659287, 0.108799", \
            "0.00216626, 0.0104485, 0.0252511, 0.0664122, 0.109292", \
            "0.0040859, 0.013813, 0.0287648, 0.069986, 0.112881", \
            "0.0113433, 0.0270332, 0.0435631, 0.0854376, 0.128485", \
            "0.0197127, 0.0413898, 0.0617226, 0.105484, 0.148984" \
          );
        }
      }
    }
  }
}
