/* written by python3 -m kobiasgen.liberty from build/char/plain */
library (kobias_plain_ss_fb) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_fb) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_fb;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VNW, 0.78);
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (power_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (width_template_3) {
    variable_1 : related_pin_transition;
  }
  power_lut_template (input_power_template_3) {
    variable_1 : input_transition_time;
  }
  cell (kb_inv_1_plain) {
    area : 6.6528;
    cell_leakage_power : 1396.55;
    leakage_power () {
      when : "!A";
      value : 669.986;
    }
    leakage_power () {
      when : "A";
      value : 2123.12;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00353482;
      rise_capacitance : 0.00353482;
      fall_capacitance : 0.00353482;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0208549, 0.0320696, 0.0607486, 0.142201, 0.37187", \
            "0.0328647, 0.0440519, 0.0729774, 0.154667, 0.384492", \
            "0.0515222, 0.0720594, 0.106592, 0.188453, 0.418271", \
            "0.0726335, 0.11091, 0.17675, 0.286297, 0.516571", \
            "0.0845224, 0.149633, 0.267654, 0.472617, 0.793373" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0159382, 0.0311814, 0.071818, 0.188659, 0.518878", \
            "0.0190403, 0.0317476, 0.0718523, 0.188689, 0.518895", \
            "0.0382886, 0.0504057, 0.0790135, 0.188771, 0.518984", \
            "0.0752757, 0.0981265, 0.13657, 0.217076, 0.519076", \
            "0.145574, 0.187659, 0.260394, 0.380625, 0.608224" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.02115, 0.0318208, 0.0591338, 0.136688, 0.355354", \
            "0.0342644, 0.0449297, 0.0725525, 0.15035, 0.369189", \
            "0.0597361, 0.0782078, 0.109574, 0.187443, 0.406199", \
            "0.102359, 0.137146, 0.196799, 0.295833, 0.514174", \
            "0.176194, 0.236798, 0.345346, 0.531747, 0.822159" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0140819, 0.0276289, 0.0637325, 0.167538, 0.460922", \
            "0.0162021, 0.0278326, 0.0637599, 0.167585, 0.46094", \
            "0.0337873, 0.0437948, 0.0690404, 0.167586, 0.461081", \
            "0.0697657, 0.0894389, 0.121426, 0.190162, 0.461204", \
            "0.140241, 0.178291, 0.241244, 0.341429, 0.533497" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0016934, 0.00179931, 0.00186849, 0.00190187, 0.00191472", \
            "0.00152237, 0.0016259, 0.00175466, 0.00184994, 0.00189469", \
            "0.00153145, 0.00155521, 0.00163427, 0.00175905, 0.0018516", \
            "0.00191923, 0.00182424, 0.00173991, 0.00172829, 0.00179934", \
            "0.00345305, 0.00313874, 0.00272929, 0.00230356, 0.00201862" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00162574, 0.00172976, 0.00179936, 0.00183336, 0.00184642", \
            "0.00141767, 0.00153598, 0.00167752, 0.00177881, 0.00182524", \
            "0.00140774, 0.00144111, 0.00153988, 0.00168223, 0.00178133", \
            "0.00181914, 0.00172762, 0.00164623, 0.0016479, 0.00173094", \
            "0.00341844, 0.00313398, 0.00273179, 0.00228788, 0.00198901" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
    area : 24.3936;
    cell_leakage_power : 11085.5;
    leakage_power () {
      when : "!A";
      value : 5237.9;
    }
    leakage_power () {
      when : "A";
      value : 16933.1;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.0249353;
      rise_capacitance : 0.0249353;
      fall_capacitance : 0.0249353;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      function : "!A";
      max_capacitance : 0.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0177418, 0.0289977, 0.0576579, 0.139085, 0.368743", \
            "0.0292687, 0.0410882, 0.0699567, 0.151588, 0.381378", \
            "0.0450922, 0.0676599, 0.103675, 0.185462, 0.415289", \
            "0.0616501, 0.103211, 0.171831, 0.283272, 0.513533", \
            "0.066927, 0.136916, 0.259216, 0.467516, 0.790291" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0127622, 0.0280092, 0.0686386, 0.185481, 0.515699", \
            "0.0171997, 0.029042, 0.0686712, 0.185528, 0.515709", \
            "0.0352154, 0.0484007, 0.0766588, 0.185533, 0.515861", \
            "0.0690453, 0.0942336, 0.134334, 0.214955, 0.515965", \
            "0.134346, 0.180059, 0.255922, 0.37842, 0.605929" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0180072, 0.0287549, 0.0560616, 0.133594, 0.35225", \
            "0.0309988, 0.041986, 0.0695497, 0.147299, 0.366097", \
            "0.0537211, 0.0740788, 0.106706, 0.18448, 0.403129", \
            "0.0919106, 0.129882, 0.192152, 0.293004, 0.511204", \
            "0.159094, 0.224582, 0.337309, 0.52693, 0.819231" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0112774, 0.0248134, 0.060922, 0.164728, 0.458109", \
            "0.0145872, 0.0254058, 0.0609586, 0.164768, 0.458127", \
            "0.0314591, 0.0424107, 0.0670226, 0.164858, 0.458283", \
            "0.0647271, 0.0864598, 0.119907, 0.188141, 0.458261", \
            "0.130433, 0.172127, 0.237829, 0.339813, 0.531725" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00913003, 0.0100426, 0.0105782, 0.0108197, 0.0109081", \
            "0.00805296, 0.00882353, 0.00977496, 0.0104585, 0.0107688", \
            "0.00839967, 0.00848234, 0.00898826, 0.00984484, 0.0104831", \
            "0.011812, 0.0108616, 0.0100333, 0.00977883, 0.0101812", \
            "0.0245908, 0.0217157, 0.0181646, 0.0145681, 0.0121184" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0100771, 0.0110246, 0.0115793, 0.0118289, 0.0119211", \
            "0.00873482, 0.00964349, 0.0107138, 0.0114482, 0.0117745", \
            "0.00901452, 0.00915866, 0.00980768, 0.0107945, 0.0114786", \
            "0.0126503, 0.0117292, 0.0109026, 0.0107253, 0.0112022", \
            "0.0258971, 0.0233204, 0.0198387, 0.0160727, 0.0134736" \
          );
        }
      }
    }
  }
  cell (kb_tspc_1_plain) {
    area : 19.9584;
    cell_leakage_power : 3660.41;
    leakage_power () {
      when : "!CLK & !D";
      value : 1999.6;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 3181.3;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 2982.76;
    }
    leakage_power () {
      when : "CLK & D";
      value : 6477.98;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      nextstate_type : data;
      capacitance : 0.00293369;
      rise_capacitance : 0.00294456;
      fall_capacitance : 0.00292281;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0739063, 0.0904063, 0.0515625", \
            "0.125469, 0.144031, 0.0825", \
            "0.205906, 0.222406, 0.111375" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.292187, 0.3025, 0.543125", \
            "0.306625, 0.321062, 0.59675", \
            "0.325187, 0.338938, 0.594688" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.04125, 0.101062, 0.290813", \
            "0.017, 0.0804375, 0.259875", \
            "0.0350625, 0.099, 0.257812" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0548437, -0.0936562, -0.183094", \
            "-0.0700312, -0.105469, -0.176344", \
            "-0.0717187, -0.102094, -0.169594" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000952486, 0.000707465, 0.000580053" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000175951, 0.000174787, 0.000179974" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00205759, 0.00173337, 0.00292377" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00381914, 0.00378561, 0.00454621" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      clock : true;
      capacitance : 0.00575552;
      rise_capacitance : 0.00575518;
      fall_capacitance : 0.00575586;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.2475, 0.348562, 0.839438" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.295625, 0.355438, 0.714313" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000866154, 0.00081431, 0.000773002" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.000794966, -0.000780628, -0.000760586" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00499386, 0.00463955, 0.00650186" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00387618, 0.00373719, 0.00480897" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      function : "IQN";
      max_capacitance : 0.006;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0735203, 0.088323, 0.123532, 0.220064, 0.487721", \
            "0.0875148, 0.102498, 0.137914, 0.234516, 0.501696", \
            "0.121976, 0.137529, 0.173445, 0.270358, 0.53724", \
            "0.187939, 0.20634, 0.244485, 0.342546, 0.609809", \
            "0.290373, 0.315712, 0.360259, 0.461231, 0.731299" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0260814, 0.0434147, 0.0900848, 0.226832, 0.614827", \
            "0.0265367, 0.0438089, 0.0903298, 0.22698, 0.614964", \
            "0.0283539, 0.045056, 0.0909686, 0.227291, 0.615239", \
            "0.0347187, 0.0503728, 0.0939706, 0.228132, 0.615536", \
            "0.05212, 0.0669473, 0.104516, 0.231186, 0.616218" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0550251, 0.0980422, 0.200787, 0.485773, 1.28934", \
            "0.0672983, 0.110976, 0.215229, 0.50427, 1.31907", \
            "0.0994614, 0.143795, 0.249727, 0.543222, 1.37038", \
            "0.154461, 0.226525, 0.342714, 0.639784, 1.47708", \
            "0.19533, 0.33645, 0.547988, 0.899686, 1.74399" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0481849, 0.0999457, 0.236908, 0.629961, 1.74188", \
            "0.0490724, 0.10169, 0.240805, 0.639912, 1.76855", \
            "0.0556387, 0.103592, 0.244925, 0.65069, 1.79784", \
            "0.0999577, 0.141573, 0.257184, 0.658687, 1.82118", \
            "0.20372, 0.266975, 0.395193, 0.711478, 1.83517" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00596508, 0.00605787, 0.00611866, 0.00600018, 0.00507807", \
            "0.00565228, 0.00574998, 0.00582627, 0.00571436, 0.00472327", \
            "0.00521353, 0.00533103, 0.0054422, 0.00536761, 0.00433129", \
            "0.00501804, 0.00513983, 0.00527555, 0.0052806, 0.004317", \
            "0.00577204, 0.00585933, 0.00597603, 0.00607243, 0.00542824" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0022445, 0.00222399, 0.00216321, 0.00211577, 0.00209104", \
            "0.0021805, 0.00216351, 0.00210508, 0.0020594, 0.00203783", \
            "0.00212272, 0.00210685, 0.00204977, 0.00200513, 0.00198673", \
            "0.00211168, 0.00208303, 0.00201936, 0.00197154, 0.00195375", \
            "0.00222781, 0.00214193, 0.00203999, 0.0019694, 0.00194354" \
          );
        }
      }
    }
  }
  cell (kb_maj3_1_plain) {
    area : 28.8288;
    cell_leakage_power : 5609;
    leakage_power () {
      when : "!A & !B & !C";
      value : 5882.29;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 6000.51;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 6024.97;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 4482.84;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 6012.74;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 4464.05;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 4513.51;
    }
    leakage_power () {
      when : "A & B & C";
      value : 7491.08;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00399833;
      rise_capacitance : 0.00398992;
      fall_capacitance : 0.00400675;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00364786;
      rise_capacitance : 0.00369903;
      fall_capacitance : 0.00359669;
      max_transition : 1;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00378929;
      rise_capacitance : 0.00375494;
      fall_capacitance : 0.00382364;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      function : "(A & B) | (B & C) | (A & C)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        when : "!B & C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.118617, 0.136934, 0.181339, 0.303616, 0.645318", \
            "0.131487, 0.149819, 0.194271, 0.316555, 0.658266", \
            "0.162838, 0.181146, 0.225671, 0.348154, 0.690009", \
            "0.238569, 0.257497, 0.302635, 0.425157, 0.767176", \
            "0.37154, 0.39344, 0.441189, 0.564604, 0.906895" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0469078, 0.0685429, 0.127249, 0.299583, 0.789133", \
            "0.0469531, 0.0685875, 0.127292, 0.299592, 0.789134", \
            "0.0469972, 0.0686368, 0.127295, 0.299623, 0.789222", \
            "0.051152, 0.0719082, 0.12896, 0.299934, 0.789318", \
            "0.0664998, 0.0853844, 0.137437, 0.303112, 0.790487" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.137366, 0.166119, 0.239499, 0.447408, 1.03336", \
            "0.149462, 0.17819, 0.251616, 0.459564, 1.04553", \
            "0.183192, 0.211792, 0.285306, 0.493619, 1.0799", \
            "0.25883, 0.287806, 0.361555, 0.570099, 1.15739", \
            "0.367753, 0.398416, 0.47324, 0.682447, 1.26967" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0516665, 0.086823, 0.181187, 0.453487, 1.22314", \
            "0.0516898, 0.086849, 0.181215, 0.453498, 1.22314", \
            "0.0517225, 0.0868771, 0.18121, 0.453532, 1.22322", \
            "0.0533071, 0.0880487, 0.181638, 0.453559, 1.22322", \
            "0.0596443, 0.092979, 0.184274, 0.45509, 1.22372" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B & C";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00613115, 0.00619557, 0.00626441, 0.00632725, 0.0063865", \
            "0.0060556, 0.00612036, 0.00619435, 0.006261, 0.00632126", \
            "0.00596957, 0.00602783, 0.00610648, 0.00618577, 0.00625566", \
            "0.00595074, 0.00599617, 0.0060725, 0.00616437, 0.0062469", \
            "0.00641542, 0.00643042, 0.00647426, 0.00655412, 0.00664197" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00740678, 0.00746625, 0.00752075, 0.0075542, 0.00757338", \
            "0.0073129, 0.00737036, 0.00742904, 0.00746647, 0.00748653", \
            "0.00722802, 0.00727509, 0.00733599, 0.00738884, 0.00742111", \
            "0.00728538, 0.00732409, 0.00738374, 0.00745146, 0.00750205", \
            "0.00788242, 0.00791019, 0.00795965, 0.00802959, 0.00809429" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A & C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.118674, 0.137283, 0.181671, 0.30349, 0.644684", \
            "0.131665, 0.15028, 0.194695, 0.316504, 0.657698", \
            "0.163026, 0.181605, 0.226087, 0.348095, 0.689449", \
            "0.239571, 0.25895, 0.304179, 0.426345, 0.767921", \
            "0.374543, 0.39774, 0.446458, 0.56983, 0.91175" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0435926, 0.0647178, 0.122661, 0.294374, 0.783613", \
            "0.0436241, 0.0647548, 0.122704, 0.294395, 0.783624", \
            "0.0437361, 0.0648167, 0.12272, 0.294393, 0.783685", \
            "0.0483211, 0.0683866, 0.124489, 0.294697, 0.783804", \
            "0.065271, 0.0835428, 0.134138, 0.298207, 0.784869" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.131863, 0.160822, 0.234434, 0.44257, 1.02871", \
            "0.144039, 0.172971, 0.246577, 0.45469, 1.04081", \
            "0.177848, 0.206678, 0.280355, 0.488714, 1.07503", \
            "0.255051, 0.284494, 0.358525, 0.567171, 1.15409", \
            "0.368247, 0.400532, 0.476313, 0.68553, 1.27268" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0522941, 0.087263, 0.181393, 0.453605, 1.22327", \
            "0.0522977, 0.0872778, 0.181401, 0.453593, 1.22324", \
            "0.0523625, 0.0873109, 0.181395, 0.453624, 1.22327", \
            "0.0550814, 0.0891476, 0.182045, 0.453656, 1.22333", \
            "0.0658492, 0.0972941, 0.185958, 0.455159, 1.22378" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A & C";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00655802, 0.00663815, 0.00672029, 0.00677796, 0.00681326", \
            "0.0064929, 0.00657294, 0.00665828, 0.00671825, 0.00675404", \
            "0.00640112, 0.00647399, 0.00656438, 0.00663734, 0.00668044", \
            "0.00635577, 0.00641017, 0.00650019, 0.00659653, 0.00666272", \
            "0.00678552, 0.00679993, 0.00685018, 0.00694159, 0.00702788" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00614017, 0.00620367, 0.00627272, 0.00632943, 0.00637327", \
            "0.00602941, 0.00608866, 0.00615485, 0.00620735, 0.00624627", \
            "0.00594003, 0.00598962, 0.00605527, 0.00611689, 0.00616204", \
            "0.00599048, 0.00603066, 0.00609348, 0.00616727, 0.00622733", \
            "0.00658482, 0.00660985, 0.0066582, 0.0067305, 0.00680197" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "A & !B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.113046, 0.131345, 0.175754, 0.298063, 0.639793", \
            "0.12384, 0.142142, 0.186567, 0.308867, 0.650601", \
            "0.156043, 0.174327, 0.218854, 0.341306, 0.683023", \
            "0.233242, 0.252198, 0.29746, 0.420027, 0.762021", \
            "0.362909, 0.385133, 0.432567, 0.555516, 0.898199" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0469059, 0.0685602, 0.127259, 0.299592, 0.789137", \
            "0.0469428, 0.0686094, 0.127278, 0.299607, 0.789143", \
            "0.0470727, 0.0686734, 0.127303, 0.299672, 0.789184", \
            "0.0525679, 0.0729311, 0.129649, 0.300075, 0.789334", \
            "0.0710015, 0.0886379, 0.138705, 0.303754, 0.791244" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.130788, 0.159604, 0.232979, 0.440817, 1.02669", \
            "0.142532, 0.17132, 0.244751, 0.452644, 1.03854", \
            "0.175788, 0.20449, 0.278066, 0.486399, 1.07264", \
            "0.24504, 0.274206, 0.348228, 0.556764, 1.14367", \
            "0.341436, 0.372498, 0.447664, 0.656839, 1.24402" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0521244, 0.0875446, 0.18205, 0.454386, 1.22406", \
            "0.05215, 0.0875618, 0.182081, 0.454399, 1.22406", \
            "0.0521961, 0.0875806, 0.18208, 0.454435, 1.22414", \
            "0.0540221, 0.0890262, 0.18267, 0.454427, 1.22422", \
            "0.0608739, 0.0942783, 0.185298, 0.455775, 1.22459" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A & !B";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00512346, 0.00518547, 0.00525464, 0.0053213, 0.00538412", \
            "0.00501174, 0.00507329, 0.00514668, 0.00521677, 0.00527989", \
            "0.00491984, 0.00497564, 0.00505639, 0.00514303, 0.00522128", \
            "0.00503225, 0.00507151, 0.00514338, 0.00523821, 0.00532653", \
            "0.00581336, 0.00582026, 0.00585381, 0.00592666, 0.0060146" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00755115, 0.0076023, 0.00764266, 0.00765973, 0.00766321", \
            "0.00742132, 0.00747038, 0.00751569, 0.00753802, 0.00754291", \
            "0.00731722, 0.00735888, 0.00741042, 0.00745036, 0.00746903", \
            "0.00738916, 0.00742424, 0.00747689, 0.00753292, 0.00756931", \
            "0.00801877, 0.00804355, 0.00808783, 0.00814821, 0.0081993" \
          );
        }
      }
    }
  }
  cell (kb_ggf_500_plain) {
    area : 31.0464;
    cell_leakage_power : 6478.07;
    leakage_power () {
      when : "!A";
      value : 7293.74;
    }
    leakage_power () {
      when : "A";
      value : 5662.41;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00749017;
      rise_capacitance : 0.00751199;
      fall_capacitance : 0.00746834;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.806476, 0.824256, 0.859183, 0.94412, 1.17491", \
            "0.811063, 0.828843, 0.863791, 0.948714, 1.17947", \
            "0.833827, 0.851616, 0.88657, 0.971622, 1.2027", \
            "0.916124, 0.933914, 0.968874, 1.05396, 1.28572", \
            "1.08825, 1.10605, 1.14101, 1.22606, 1.45785" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0375741, 0.0509027, 0.0866315, 0.19777, 0.525781", \
            "0.0376218, 0.0509489, 0.0867325, 0.197826, 0.525788", \
            "0.0376388, 0.051004, 0.0867096, 0.197861, 0.525926", \
            "0.037655, 0.0509666, 0.0867352, 0.197901, 0.526058", \
            "0.0376752, 0.0510138, 0.0867497, 0.197901, 0.52597" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.786399, 0.803463, 0.837933, 0.920304, 1.14042", \
            "0.794965, 0.812024, 0.846487, 0.928831, 1.14892", \
            "0.82253, 0.839592, 0.874068, 0.956523, 1.17689", \
            "0.907101, 0.924159, 0.958639, 1.04114, 1.26232", \
            "1.07056, 1.08762, 1.12209, 1.20457, 1.42576" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0341121, 0.0474635, 0.0810528, 0.180026, 0.470554", \
            "0.034136, 0.0475, 0.0811405, 0.180066, 0.470554", \
            "0.0341515, 0.0475141, 0.0811588, 0.180175, 0.470609", \
            "0.0341587, 0.047515, 0.0811282, 0.180129, 0.47067", \
            "0.0341612, 0.0475177, 0.0811714, 0.180091, 0.470694" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0232933, 0.0233436, 0.0234607, 0.0236327, 0.0237433", \
            "0.022961, 0.023011, 0.0231283, 0.0232984, 0.023404", \
            "0.0225655, 0.0226146, 0.02273, 0.0228982, 0.0230063", \
            "0.0223392, 0.0223877, 0.0225017, 0.0226663, 0.0227783", \
            "0.0229716, 0.0230193, 0.0231318, 0.0232927, 0.0233976" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0221827, 0.0222573, 0.0224128, 0.0225875, 0.0226761", \
            "0.0219999, 0.022074, 0.0222288, 0.0224007, 0.0224865", \
            "0.0217601, 0.0218333, 0.0219856, 0.0221551, 0.022244", \
            "0.0215571, 0.0216296, 0.0217796, 0.0219451, 0.0220413", \
            "0.0220865, 0.022158, 0.0223055, 0.0224658, 0.0225536" \
          );
        }
      }
    }
  }
  cell (kb_ggf_180_plain) {
    area : 19.9584;
    cell_leakage_power : 4206.98;
    leakage_power () {
      when : "!A";
      value : 5022.65;
    }
    leakage_power () {
      when : "A";
      value : 3391.32;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00524223;
      rise_capacitance : 0.0052643;
      fall_capacitance : 0.00522016;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.294521, 0.311821, 0.346343, 0.43101, 0.661663", \
            "0.301934, 0.319229, 0.353754, 0.438388, 0.669011", \
            "0.330942, 0.34824, 0.382775, 0.467541, 0.698528", \
            "0.412383, 0.429684, 0.464214, 0.548966, 0.78002", \
            "0.595222, 0.614358, 0.650819, 0.736475, 0.967674" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0356126, 0.0491623, 0.085416, 0.197232, 0.525728", \
            "0.0356435, 0.0491934, 0.0855093, 0.197259, 0.525741", \
            "0.0356223, 0.0492113, 0.0854806, 0.19727, 0.525872", \
            "0.0356535, 0.049242, 0.0854837, 0.197347, 0.52582", \
            "0.0422335, 0.055572, 0.0903589, 0.199392, 0.526258" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.276978, 0.293834, 0.328029, 0.410008, 0.62995", \
            "0.286991, 0.303835, 0.338012, 0.419953, 0.639884", \
            "0.316558, 0.333401, 0.367586, 0.449626, 0.66972", \
            "0.383912, 0.40076, 0.434947, 0.517023, 0.737785", \
            "0.508657, 0.527006, 0.563049, 0.646603, 0.867761" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0329405, 0.0463848, 0.0801301, 0.179469, 0.47049", \
            "0.0329656, 0.0464212, 0.0802194, 0.179495, 0.470502", \
            "0.0329548, 0.0464168, 0.0801985, 0.17951, 0.47061", \
            "0.0330037, 0.0464555, 0.0802508, 0.179624, 0.470784", \
            "0.0385554, 0.0520205, 0.0850595, 0.182467, 0.471618" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0117788, 0.0118422, 0.0119763, 0.0121494, 0.0122312", \
            "0.0114822, 0.0115453, 0.0116795, 0.0118499, 0.011928", \
            "0.0112229, 0.0112853, 0.0114175, 0.0115852, 0.0116656", \
            "0.0112651, 0.0113263, 0.0114557, 0.0116194, 0.0117055", \
            "0.012086, 0.0121137, 0.0122052, 0.0123565, 0.0124686" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0111432, 0.0112326, 0.0114023, 0.0115662, 0.0116278", \
            "0.0109689, 0.0110575, 0.0112261, 0.0113876, 0.0114495", \
            "0.0107567, 0.0108441, 0.0110094, 0.0111696, 0.0112393", \
            "0.0107536, 0.010839, 0.0110001, 0.0111551, 0.0112281", \
            "0.011547, 0.0115966, 0.0117259, 0.0118871, 0.0119818" \
          );
        }
      }
    }
  }
  cell (kb_biastap_plain) {
    area : 4.4352;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_fill_1_plain) {
    area : 2.2176;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_fill_2_plain) {
    area : 4.4352;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_fill_4_plain) {
    area : 8.8704;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_endcap_plain) {
    area : 4.4352;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
  }
}
