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
    cell_leakage_power : 877.678;
    leakage_power () {
      value : 621.331;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 675.693;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 660.162;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1231.35;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 661.296;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1316.35;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1068.42;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 786.829;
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
      capacitance : 0.00737098;
      rise_capacitance : 0.00735934;
      fall_capacitance : 0.00738263;
    }
    pin (B) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00752992;
      rise_capacitance : 0.00754848;
      fall_capacitance : 0.00751135;
    }
    pin (C) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00570237;
      rise_capacitance : 0.00579518;
      fall_capacitance : 0.00560957;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(A&C)|(B&C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.893145, 1.07772, 1.27613, 1.74986, 2.2342", \
            "0.919486, 1.10451, 1.30318, 1.77706, 2.26143", \
            "0.987342, 1.17278, 1.37167, 1.84569, 2.33008", \
            "1.43258, 1.61857, 1.81775, 2.29185, 2.77627", \
            "2.12992, 2.31639, 2.51569, 2.98983, 3.47427" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0964858, 0.227407, 0.43973, 1.07648, 1.76441", \
            "0.0969155, 0.227922, 0.440087, 1.07666, 1.76451", \
            "0.0972595, 0.228398, 0.440485, 1.07685, 1.76461", \
            "0.0975921, 0.228949, 0.440969, 1.0771, 1.76474", \
            "0.0989605, 0.229688, 0.441484, 1.07725, 1.76482" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.768537, 0.956392, 1.15017, 1.57056, 1.97945", \
            "0.796154, 0.984082, 1.1779, 1.59834, 2.00723", \
            "0.869984, 1.05799, 1.25182, 1.67228, 2.0812", \
            "1.26622, 1.45429, 1.64806, 2.06853, 2.4775", \
            "1.83521, 2.03111, 2.22882, 2.65087, 3.05998" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.101634, 0.226007, 0.399532, 0.88214, 1.40698", \
            "0.101905, 0.226113, 0.399545, 0.882183, 1.407", \
            "0.102034, 0.226224, 0.399677, 0.882215, 1.40703", \
            "0.102226, 0.226449, 0.39981, 0.882313, 1.40708", \
            "0.114384, 0.23659, 0.407059, 0.884773, 1.40811" \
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
            "0.907667, 1.09812, 1.29947, 1.77422, 2.25814", \
            "0.926117, 1.11686, 1.3184, 1.79328, 2.27723", \
            "0.981608, 1.17272, 1.37443, 1.84942, 2.33339", \
            "1.41236, 1.6038, 1.80579, 2.28087, 2.76486", \
            "2.10415, 2.29657, 2.49876, 2.97391, 3.45791" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0992775, 0.231771, 0.4432, 1.07672, 1.76333", \
            "0.0995172, 0.232171, 0.443503, 1.07687, 1.76341", \
            "0.0996704, 0.232465, 0.443855, 1.07704, 1.76351", \
            "0.0996396, 0.232942, 0.444352, 1.07731, 1.76366", \
            "0.102085, 0.234097, 0.444969, 1.0775, 1.76375" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.767106, 0.964778, 1.16415, 1.59391, 2.00437", \
            "0.79052, 0.988193, 1.18869, 1.61864, 2.02907", \
            "0.858127, 1.05574, 1.25816, 1.68803, 2.09842", \
            "1.25058, 1.46074, 1.6669, 2.09673, 2.50712", \
            "1.80775, 2.03164, 2.24499, 2.67745, 3.08807" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.107828, 0.234287, 0.407726, 0.892742, 1.41153", \
            "0.107987, 0.234373, 0.418256, 0.892641, 1.41141", \
            "0.107856, 0.23443, 0.418214, 0.892522, 1.41125", \
            "0.107156, 0.249255, 0.418419, 0.892505, 1.41113", \
            "0.119398, 0.270136, 0.430521, 0.896337, 1.41268" \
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
            "0.888368, 1.07415, 1.27324, 1.74735, 2.23177", \
            "0.914839, 1.1009, 1.30014, 1.77435, 2.25879", \
            "0.993393, 1.17965, 1.37902, 1.85331, 2.33776", \
            "1.50398, 1.69056, 1.89014, 2.36451, 2.84898", \
            "2.21807, 2.40477, 2.6044, 3.0788, 3.56328" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0974606, 0.228667, 0.44081, 1.07699, 1.76469", \
            "0.0975177, 0.228871, 0.441032, 1.07709, 1.76475", \
            "0.0977291, 0.22921, 0.441211, 1.07722, 1.76481", \
            "0.0978994, 0.229572, 0.441559, 1.0774, 1.76491", \
            "0.0980166, 0.229847, 0.44179, 1.0775, 1.76496" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.800989, 0.98869, 1.18438, 1.60954, 2.0192", \
            "0.833606, 1.02142, 1.21612, 1.64133, 2.051", \
            "0.907201, 1.09508, 1.28917, 1.7144, 2.12408", \
            "1.33096, 1.51894, 1.71551, 2.14072, 2.55044", \
            "1.90938, 2.10466, 2.30286, 2.7291, 3.13893" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.101614, 0.225927, 0.4086, 0.887328, 1.40916", \
            "0.101761, 0.226022, 0.408712, 0.887373, 1.4092", \
            "0.101763, 0.2261, 0.408734, 0.887397, 1.40921", \
            "0.101986, 0.22626, 0.408953, 0.88749, 1.40927", \
            "0.110562, 0.233941, 0.413877, 0.889071, 1.40994" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013938, 0.0138591, 0.0140053, 0.0142275, 0.0143279", \
            "0.0135792, 0.0134931, 0.0136375, 0.0138597, 0.0139609", \
            "0.0125713, 0.0124707, 0.0126088, 0.0128263, 0.0129275", \
            "0.0139681, 0.0138446, 0.0139666, 0.0141637, 0.0142622", \
            "0.0187744, 0.0186042, 0.0186968, 0.0188741, 0.018972" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0200106, 0.0199298, 0.0201305, 0.0203838, 0.0204994", \
            "0.019785, 0.0196952, 0.0198935, 0.0201473, 0.0202626", \
            "0.0193137, 0.0192025, 0.0193909, 0.0196413, 0.0197571", \
            "0.0199048, 0.0197449, 0.0198945, 0.0201267, 0.0202465", \
            "0.022155, 0.0218255, 0.0219091, 0.0221095, 0.0222271" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0156502, 0.0155902, 0.0157475, 0.0159771, 0.0160785", \
            "0.0150921, 0.015023, 0.0151781, 0.015407, 0.015509", \
            "0.0137133, 0.0136289, 0.0137761, 0.0139988, 0.0140996", \
            "0.0146534, 0.0145438, 0.0146733, 0.0148724, 0.0149697", \
            "0.0193121, 0.0191479, 0.0192457, 0.0194246, 0.0195211" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.019202, 0.0191113, 0.0193074, 0.0188384, 0.0189333", \
            "0.0189013, 0.0187994, 0.01834, 0.0185601, 0.0186544", \
            "0.0182909, 0.0181652, 0.0177062, 0.0179187, 0.0180123", \
            "0.0187647, 0.0181822, 0.0183027, 0.0184946, 0.0185914", \
            "0.0209445, 0.0202804, 0.0203317, 0.0204893, 0.020582" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0138649, 0.0137795, 0.0139246, 0.0141443, 0.0142451", \
            "0.0135131, 0.0134228, 0.0135659, 0.0137853, 0.0138864", \
            "0.0129835, 0.0128814, 0.0130191, 0.0132341, 0.013335", \
            "0.0170422, 0.0169211, 0.0170472, 0.017248, 0.0173465", \
            "0.0235702, 0.0234216, 0.0235266, 0.023713, 0.0238104" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0194205, 0.0193479, 0.0195247, 0.019764, 0.0198717", \
            "0.0191837, 0.0191025, 0.0192612, 0.0195014, 0.0196092", \
            "0.0188044, 0.0187002, 0.0188291, 0.0190652, 0.0191734", \
            "0.0204245, 0.020275, 0.0203997, 0.0206167, 0.0207279", \
            "0.0235727, 0.0232991, 0.0233782, 0.023568, 0.0236756" \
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
