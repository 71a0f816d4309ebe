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
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 2.5074");
    index_2 ("0.0186, 0.0966, 2.5074");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 2.5074");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (ixst_inv_1) {
    area : 12.7008;
    cell_leakage_power : 357.745;
    leakage_power () {
      value : 201.346;
      when : "!A";
    }
    leakage_power () {
      value : 514.143;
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
      capacitance : 0.00454002;
      rise_capacitance : 0.0045432;
      fall_capacitance : 0.00453684;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.07121;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.109016, 0.701839, 1.79509, 4.83767, 8.00718", \
            "0.142015, 0.740441, 1.83443, 4.87723, 8.04676", \
            "0.259131, 0.864765, 1.96061, 5.00429, 8.17403", \
            "0.610838, 1.37716, 2.47948, 5.52697, 8.69776", \
            "0.971825, 2.05206, 3.16909, 6.22355, 9.39631" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0874797, 0.857951, 2.28544, 6.25817, 10.3965", \
            "0.0880068, 0.858386, 2.28575, 6.25835, 10.3967", \
            "0.108623, 0.858649, 2.28596, 6.2585, 10.3968", \
            "0.219544, 0.86403, 2.28616, 6.25867, 10.3969", \
            "0.299612, 0.973368, 2.28625, 6.25875, 10.397" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0749372, 0.44256, 1.12211, 3.01399, 4.98496", \
            "0.112571, 0.483375, 1.16324, 3.0552, 5.02616", \
            "0.226359, 0.612837, 1.29384, 3.18626, 5.15731", \
            "0.568816, 1.13324, 1.82349, 3.72001, 5.69205", \
            "0.945457, 1.77514, 2.5205, 4.42788, 6.40262" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0546182, 0.525429, 1.39937, 3.83236, 6.36693", \
            "0.0549719, 0.525902, 1.39976, 3.83263, 6.36712", \
            "0.0799584, 0.526159, 1.39999, 3.83282, 6.36728", \
            "0.149133, 0.55498, 1.40017, 3.83298, 6.36743", \
            "0.194777, 0.696956, 1.42302, 3.83305, 6.3675" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00598805, 0.0109308, 0.0201748, 0.0450413, 0.0701602", \
            "0.0058095, 0.0110301, 0.020307, 0.0451996, 0.0703326", \
            "0.00670879, 0.0126363, 0.022012, 0.0469687, 0.0721312", \
            "0.0108258, 0.0202934, 0.0304229, 0.0557898, 0.0811042", \
            "0.0155918, 0.0292545, 0.0398412, 0.0675708, 0.093191" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00112082, 0.0063313, 0.0160099, 0.0429654, 0.0710564", \
            "0.00117341, 0.00662564, 0.0163293, 0.0433053, 0.0714069", \
            "0.00251997, 0.00913016, 0.0189502, 0.0459739, 0.0740878", \
            "0.00776333, 0.0191686, 0.0303506, 0.0579361, 0.0861811", \
            "0.0136645, 0.0298374, 0.0442053, 0.0734394, 0.10208" \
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
  cell (ixstmaj3_1) {
    area : 34.4736;
    cell_leakage_power : 568.939;
    leakage_power () {
      value : 395.904;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 452.34;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 438.74;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 788.473;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 439.9;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 861.471;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 692.355;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 482.331;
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
      capacitance : 0.00573623;
      rise_capacitance : 0.00574847;
      fall_capacitance : 0.00572398;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00588301;
      rise_capacitance : 0.00591836;
      fall_capacitance : 0.00584767;
    }
    pin (C) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.005011;
      rise_capacitance : 0.0051317;
      fall_capacitance : 0.0048903;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(A&C)|(B&C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2178;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.728899, 0.994477, 1.33476, 2.25559, 3.21535", \
            "0.757991, 1.02428, 1.36475, 2.28563, 3.24541", \
            "0.840892, 1.10791, 1.44856, 2.36954, 3.32933", \
            "1.31079, 1.57838, 1.9191, 2.84018, 3.80006", \
            "1.99497, 2.26675, 2.60772, 3.52883, 4.48875" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0938091, 0.325869, 0.770729, 2.07629, 3.44507", \
            "0.0943598, 0.326305, 0.770955, 2.07636, 3.44511", \
            "0.0948004, 0.326746, 0.771192, 2.07642, 3.44514", \
            "0.0952072, 0.327196, 0.771421, 2.07648, 3.44518", \
            "0.10083, 0.329233, 0.771875, 2.07649, 3.44518" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.00446, 1.31883, 1.65733, 2.48704, 3.33964", \
            "1.03227, 1.34684, 1.68541, 2.51516, 3.36777", \
            "1.09798, 1.41268, 1.75128, 2.58107, 3.43369", \
            "1.51001, 1.82495, 2.16349, 2.99333, 3.84599", \
            "2.18926, 2.50425, 2.84281, 3.67268, 4.52538" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.12932, 0.351347, 0.710595, 1.78086, 2.92943", \
            "0.129543, 0.351496, 0.710663, 1.78089, 2.92946", \
            "0.129672, 0.351657, 0.710759, 1.78092, 2.92949", \
            "0.130032, 0.351825, 0.710891, 1.78098, 2.92953", \
            "0.13089, 0.352262, 0.711087, 1.78102, 2.92955" \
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
            "0.74436, 1.0161, 1.35806, 2.2786, 3.23808", \
            "0.771864, 1.04435, 1.38651, 2.30712, 3.26661", \
            "0.850305, 1.12346, 1.46582, 2.38653, 3.34604", \
            "1.30751, 1.58586, 1.93143, 2.85139, 3.81024", \
            "1.98476, 2.27122, 2.61757, 3.53756, 4.49645" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.096841, 0.329508, 0.772126, 2.07565, 3.44426", \
            "0.0973827, 0.329962, 0.772354, 2.07571, 3.4443", \
            "0.0978016, 0.330424, 0.77261, 2.07578, 3.44435", \
            "0.0978851, 0.341104, 0.77568, 2.0742, 3.44228", \
            "0.104194, 0.345593, 0.776762, 2.07422, 3.44224" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.01581, 1.33958, 1.68255, 2.51383, 3.36605", \
            "1.03886, 1.36273, 1.70578, 2.53711, 3.38934", \
            "1.09486, 1.41877, 1.76183, 2.5932, 3.44544", \
            "1.49656, 1.8204, 2.16338, 2.99479, 3.84709", \
            "2.17064, 2.49472, 2.83774, 3.6692, 4.52154" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.133536, 0.358227, 0.71622, 1.78178, 2.92865", \
            "0.13381, 0.358373, 0.716284, 1.78182, 2.92869", \
            "0.13388, 0.358452, 0.716347, 1.78185, 2.92872", \
            "0.133778, 0.358633, 0.716485, 1.7819, 2.92876", \
            "0.135154, 0.359174, 0.716728, 1.78196, 2.92879" \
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
            "0.833332, 1.10886, 1.45161, 2.37246, 3.33204", \
            "0.857668, 1.13198, 1.47483, 2.39572, 3.35531", \
            "0.936116, 1.20761, 1.55053, 2.47146, 3.43105", \
            "1.45113, 1.71995, 2.06288, 2.98383, 3.94347", \
            "2.16065, 2.42966, 2.77152, 3.69251, 4.65217" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0952568, 0.331687, 0.773009, 2.07582, 3.44436", \
            "0.0952899, 0.3319, 0.773125, 2.07585, 3.44438", \
            "0.0955534, 0.332074, 0.773239, 2.07588, 3.44439", \
            "0.0957234, 0.332371, 0.773396, 2.07592, 3.44442", \
            "0.096712, 0.328162, 0.773506, 2.07592, 3.44441" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.15919, 1.47379, 1.81708, 2.64852, 3.50077", \
            "1.18035, 1.4947, 1.83575, 2.66723, 3.51949", \
            "1.22821, 1.54262, 1.88122, 2.71112, 3.56378", \
            "1.69002, 2.00463, 2.34317, 3.17305, 4.02574", \
            "2.37429, 2.68894, 3.02748, 3.85736, 4.71006" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.12896, 0.359286, 0.716554, 1.78179, 2.92862", \
            "0.129159, 0.351346, 0.716602, 1.78182, 2.92864", \
            "0.129319, 0.351453, 0.710626, 1.78086, 2.92944", \
            "0.12968, 0.35156, 0.710729, 1.78091, 2.92948", \
            "0.129715, 0.351752, 0.710816, 1.78093, 2.9295" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0095508, 0.00966112, 0.00979483, 0.00987607, 0.00984171", \
            "0.0092839, 0.00939109, 0.0095249, 0.00960854, 0.00957539", \
            "0.00874004, 0.00884002, 0.00897041, 0.00905966, 0.00903122", \
            "0.0109045, 0.0109852, 0.0111, 0.0112011, 0.0111888", \
            "0.0155001, 0.0155335, 0.0156353, 0.0157438, 0.0157466" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0183187, 0.0184377, 0.0186265, 0.0188248, 0.0189186", \
            "0.0181103, 0.0182154, 0.0184021, 0.0185997, 0.0186931", \
            "0.0175789, 0.0176465, 0.0178226, 0.0180167, 0.0181093", \
            "0.0188514, 0.018858, 0.0190041, 0.0191887, 0.0192813", \
            "0.0227984, 0.0227522, 0.022875, 0.0230506, 0.0231438" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0107486, 0.0108628, 0.0109972, 0.0110747, 0.0110363", \
            "0.0104297, 0.0105404, 0.0106748, 0.0107549, 0.010718", \
            "0.00974229, 0.00984522, 0.00997572, 0.0100617, 0.0100298", \
            "0.0115491, 0.0107122, 0.0108201, 0.0109042, 0.0108806", \
            "0.0160123, 0.015236, 0.0153318, 0.0154254, 0.0154181" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0176358, 0.0177624, 0.0179446, 0.0181287, 0.0182141", \
            "0.0173271, 0.0174358, 0.0176153, 0.0177989, 0.0178839", \
            "0.0165914, 0.0166564, 0.0168245, 0.0170046, 0.0170889", \
            "0.0176393, 0.0176396, 0.0177771, 0.0179486, 0.0180336", \
            "0.0214786, 0.0214229, 0.0215373, 0.0217005, 0.0217866" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0119898, 0.0120637, 0.012205, 0.0122921, 0.0122554", \
            "0.0115928, 0.0116172, 0.0117575, 0.0118469, 0.011812", \
            "0.0110814, 0.0110056, 0.0111411, 0.011235, 0.0112054", \
            "0.0152416, 0.0150588, 0.0151815, 0.0152813, 0.0152644", \
            "0.0215655, 0.0216292, 0.0214282, 0.0215349, 0.0215312" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0201224, 0.0202411, 0.0204413, 0.0206425, 0.0207332", \
            "0.019695, 0.019863, 0.0199281, 0.0201283, 0.0202187", \
            "0.0188832, 0.0189884, 0.0191812, 0.019392, 0.0194901", \
            "0.0214629, 0.0214956, 0.0216588, 0.0218562, 0.0219538", \
            "0.026549, 0.0265377, 0.0266784, 0.0268634, 0.0269595" \
          );
        }
      }
    }
  }
  cell (ixdff_1) {
    area : 36.2880;
    cell_leakage_power : 994.962;
    leakage_power () {
      value : 1082.06;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 907.862;
      when : "!CLK&D&Q";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00146808;
      rise_capacitance : 0.00146803;
      fall_capacitance : 0.00146813;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.187031, 0.214844, 1.14988" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.248047, 0.248047, 0.947682" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00599585, 0.00591302, 0.00583619, 0.00608896, 0.0066426" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00667687, 0.0065932, 0.00652046, 0.0067563, 0.00728642" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00508993, 0.00500661, 0.00492888, 0.0051778, 0.00572933" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00758955, 0.00750437, 0.00743213, 0.00766882, 0.00820109" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00150023;
      rise_capacitance : 0.00150004;
      fall_capacitance : 0.00150042;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          index_2 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.138672, 0.105297, -0.130091", \
            "0.172047, 0.138672, -0.0967156", \
            "0.766372, 0.766372, 0.374059" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          index_2 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.105172, 0.0662344, -0.483003", \
            "0.144109, 0.0996094, -0.449628", \
            "0.705059, 0.727309, 0.0996094" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          index_2 ("0.0186, 0.0966, 2.5074");
          values ( \
            "-0.051375, -0.0235625, 0.290287", \
            "-0.08475, -0.0625, 0.25135", \
            "-0.516, -0.454813, -0.219425" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 2.5074");
          index_2 ("0.0186, 0.0966, 2.5074");
          values ( \
            "0.0273438, 0.0607188, 0.609956", \
            "-0.00603125, 0.0273438, 0.576581", \
            "-0.358819, -0.286506, 0.184269" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00510224, 0.00503084, 0.00498383, 0.00525112, 0.00581923" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0063419, 0.00626741, 0.00622369, 0.00647835, 0.00702365" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.000538677, 0.000448813, 0.000467876, 0.00084981, 0.00148427" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00236365, 0.00227948, 0.00230622, 0.00267609, 0.00329188" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2184;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.319078, 0.507177, 0.838735, 1.76051, 2.72061", \
            "0.355508, 0.543614, 0.875166, 1.79694, 2.75704", \
            "0.462284, 0.650394, 0.981947, 1.90372, 2.86383", \
            "0.736525, 0.924683, 1.25628, 2.17807, 3.13818", \
            "0.960151, 1.14859, 1.48023, 2.40206, 3.3622" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.040947, 0.284965, 0.756301, 2.06938, 3.43721", \
            "0.0409689, 0.284988, 0.756301, 2.06937, 3.43721", \
            "0.0410016, 0.284989, 0.756301, 2.06938, 3.43721", \
            "0.0413237, 0.285008, 0.756303, 2.06938, 3.43721", \
            "0.0420795, 0.285082, 0.756313, 2.06939, 3.43722" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.403381, 0.575448, 0.869685, 1.68729, 2.53881", \
            "0.43952, 0.611586, 0.905824, 1.72342, 2.57495", \
            "0.546351, 0.718416, 1.01266, 1.83026, 2.68178", \
            "0.823896, 0.995982, 1.29022, 2.10782, 2.95935", \
            "1.0499, 1.22199, 1.51622, 2.33382, 3.18536" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0398368, 0.24417, 0.641462, 1.75046, 2.90572", \
            "0.0398362, 0.244167, 0.641471, 1.75046, 2.90572", \
            "0.0398649, 0.244169, 0.641466, 1.75046, 2.90572", \
            "0.0398617, 0.24417, 0.641477, 1.75046, 2.90571", \
            "0.0399098, 0.244176, 0.641472, 1.75046, 2.90572" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0112518, 0.0114544, 0.0114928, 0.011496, 0.0114416", \
            "0.0111642, 0.0113671, 0.0114054, 0.0114094, 0.011356", \
            "0.0110454, 0.0112472, 0.0112856, 0.0112921, 0.0112421", \
            "0.0112409, 0.0114358, 0.0114773, 0.0114944, 0.0114611", \
            "0.0118076, 0.0119962, 0.0120419, 0.012069, 0.0120562" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0131434, 0.0133343, 0.0133724, 0.0134026, 0.0134181", \
            "0.0130529, 0.0132434, 0.0132814, 0.0133115, 0.0133269", \
            "0.0130065, 0.0131969, 0.0132345, 0.0132643, 0.0132797", \
            "0.0134304, 0.0136192, 0.0136555, 0.0136839, 0.0136988", \
            "0.0141193, 0.0143061, 0.0143411, 0.0143679, 0.0143819" \
          );
        }
      }
    }
  }
}
