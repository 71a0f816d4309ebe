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
  cell (ixmaj3_1) {
    area : 18.1440;
    cell_leakage_power : 421.246;
    leakage_power () {
      value : 285.379;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 351.919;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 331.134;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 579.921;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 335.808;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 638.637;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 530.364;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 316.805;
      when : "A&B&C";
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
      capacitance : 0.00389102;
      rise_capacitance : 0.00384698;
      fall_capacitance : 0.00393505;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00332937;
      rise_capacitance : 0.00335197;
      fall_capacitance : 0.00330677;
    }
    pin (C) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00157913;
      rise_capacitance : 0.00158253;
      fall_capacitance : 0.00157573;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(A&C)|(B&C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2176;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.217898, 0.419571, 0.753139, 1.67668, 2.63762", \
            "0.245911, 0.447576, 0.781178, 1.70472, 2.66565", \
            "0.33918, 0.540583, 0.87437, 1.79808, 2.75906", \
            "0.613956, 0.836409, 1.17222, 2.09623, 3.05731", \
            "0.830382, 1.08494, 1.41992, 2.3466, 3.30772" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.050972, 0.290988, 0.760952, 2.07403, 3.44183", \
            "0.0508786, 0.291025, 0.760964, 2.07402, 3.44184", \
            "0.051327, 0.291077, 0.76096, 2.07403, 3.44184", \
            "0.0812142, 0.299474, 0.764516, 2.07468, 3.44219", \
            "0.112313, 0.312633, 0.768368, 2.07916, 3.44475" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.258743, 0.476326, 0.775357, 1.59338, 2.44498", \
            "0.282973, 0.50508, 0.804127, 1.62213, 2.47373", \
            "0.372116, 0.585266, 0.884481, 1.70257, 2.55418", \
            "0.644726, 0.863084, 1.16501, 1.98504, 2.83765", \
            "0.848092, 1.0965, 1.39909, 2.2239, 3.07638" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0572564, 0.26868, 0.650213, 1.75518, 2.91033", \
            "0.057334, 0.26868, 0.650204, 1.75516, 2.9103", \
            "0.0574364, 0.268925, 0.650232, 1.75515, 2.91029", \
            "0.0841644, 0.27107, 0.65548, 1.75856, 2.91348", \
            "0.114258, 0.287775, 0.662281, 1.76546, 2.91756" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.199729, 0.411976, 0.74437, 1.6664, 2.62661", \
            "0.228243, 0.441582, 0.774021, 1.696, 2.65617", \
            "0.322999, 0.536396, 0.869063, 1.7912, 2.7514", \
            "0.581907, 0.827563, 1.16373, 2.08546, 3.04557", \
            "0.785182, 1.07472, 1.41279, 2.33826, 3.29797" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0538535, 0.292944, 0.759134, 2.07194, 3.4398", \
            "0.0537656, 0.292969, 0.759085, 2.07184, 3.43968", \
            "0.0540992, 0.293227, 0.759066, 2.07181, 3.43963", \
            "0.0833867, 0.311974, 0.764067, 2.07183, 3.43962", \
            "0.114594, 0.340143, 0.77178, 2.07713, 3.44195" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.246704, 0.459967, 0.758896, 1.57698, 2.42862", \
            "0.270761, 0.48602, 0.784962, 1.60301, 2.45462", \
            "0.359371, 0.575904, 0.875051, 1.69321, 2.54484", \
            "0.615386, 0.863282, 1.16897, 1.98673, 2.8382", \
            "0.806102, 1.09668, 1.40821, 2.23182, 3.08271" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0611293, 0.267437, 0.650041, 1.75524, 2.91043", \
            "0.0610163, 0.267479, 0.650002, 1.75517, 2.91032", \
            "0.0608492, 0.267703, 0.650039, 1.75515, 2.91029", \
            "0.0864914, 0.292306, 0.658661, 1.75543, 2.91029", \
            "0.116114, 0.324397, 0.67212, 1.76326, 2.91424" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.209694, 0.412347, 0.745688, 1.66891, 2.62967", \
            "0.245445, 0.448023, 0.781364, 1.70458, 2.66535", \
            "0.34127, 0.543341, 0.876783, 1.80009, 2.76094", \
            "0.619785, 0.838574, 1.17257, 2.09611, 3.05709", \
            "0.847374, 1.09552, 1.43027, 2.35399, 3.31476" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0509354, 0.291908, 0.760505, 2.07349, 3.4413", \
            "0.0509402, 0.291891, 0.760499, 2.07349, 3.4413", \
            "0.051135, 0.291932, 0.760492, 2.07348, 3.44184", \
            "0.0722267, 0.297011, 0.761979, 2.07412, 3.44189", \
            "0.0988929, 0.310333, 0.765321, 2.07551, 3.44257" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.255253, 0.457548, 0.755922, 1.57532, 2.42765", \
            "0.289762, 0.491955, 0.790341, 1.60974, 2.46206", \
            "0.378509, 0.580482, 0.878945, 1.6984, 2.55073", \
            "0.632773, 0.850982, 1.15177, 1.97122, 2.82355", \
            "0.829277, 1.07558, 1.38107, 2.20135, 3.05346" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0573735, 0.262202, 0.650077, 1.75719, 2.91241", \
            "0.0573262, 0.262207, 0.650086, 1.75719, 2.91242", \
            "0.0573865, 0.262244, 0.650087, 1.75719, 2.91241", \
            "0.0756815, 0.273406, 0.65338, 1.75759, 2.91263", \
            "0.100817, 0.294645, 0.661579, 1.76004, 2.91404" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00289951, 0.0030964, 0.0031478, 0.00315982, 0.00310935", \
            "0.00272739, 0.00292272, 0.00297747, 0.00299031, 0.0029407", \
            "0.0025236, 0.0026848, 0.00275368, 0.00278155, 0.00273871", \
            "0.00266527, 0.00271529, 0.00278417, 0.00284118, 0.00282242", \
            "0.00320203, 0.00315328, 0.0032057, 0.00327037, 0.00327377" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.007862, 0.00770909, 0.00773775, 0.0077493, 0.00775319", \
            "0.00771051, 0.00758333, 0.00761275, 0.00762257, 0.00762482", \
            "0.00756985, 0.00744458, 0.00748668, 0.00750395, 0.0075078", \
            "0.00778334, 0.00783226, 0.0079175, 0.00800533, 0.00804511", \
            "0.0083265, 0.0082671, 0.00833495, 0.00842382, 0.00846648" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00288686, 0.00275515, 0.00278282, 0.00277098, 0.00270865", \
            "0.00274875, 0.00262109, 0.00265293, 0.0026411, 0.00257884", \
            "0.00259123, 0.00245004, 0.0025015, 0.00250571, 0.00244994", \
            "0.0027779, 0.00258437, 0.00263809, 0.00267009, 0.0026374", \
            "0.00332763, 0.00306888, 0.00310501, 0.00314457, 0.00313343" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00703406, 0.00699399, 0.00702469, 0.00704015, 0.00704655", \
            "0.00683764, 0.00684791, 0.00687894, 0.00689065, 0.00689423", \
            "0.00666309, 0.00670677, 0.00675431, 0.00677566, 0.00678065", \
            "0.00686673, 0.00688099, 0.00693329, 0.00697154, 0.00698243", \
            "0.00741523, 0.00736897, 0.0074005, 0.00743831, 0.00745156" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00306974, 0.00313016, 0.00317756, 0.00318732, 0.00313513", \
            "0.00302317, 0.00308042, 0.00312873, 0.00313914, 0.00308798", \
            "0.00298024, 0.00301708, 0.0030742, 0.0030936, 0.00319296", \
            "0.00306048, 0.00314472, 0.00321548, 0.00326592, 0.00324453", \
            "0.00337427, 0.00336849, 0.0034285, 0.00349165, 0.00349245" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00731322, 0.00746374, 0.00752423, 0.00757526, 0.0075997", \
            "0.00726854, 0.00741521, 0.00747588, 0.0075267, 0.00755102", \
            "0.00723177, 0.00736549, 0.00743198, 0.00748661, 0.00751188", \
            "0.00731364, 0.00737243, 0.00744944, 0.00751768, 0.00754729", \
            "0.00760713, 0.00758099, 0.00764832, 0.00772191, 0.00775461" \
          );
        }
      }
    }
  }
}
