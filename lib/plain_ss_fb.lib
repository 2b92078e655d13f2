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
      capacitance : 0.00353733;
      rise_capacitance : 0.00353733;
      fall_capacitance : 0.00353733;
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
            "0.00169317, 0.00179908, 0.00186823, 0.00190161, 0.00191426", \
            "0.00152214, 0.00162568, 0.00175439, 0.00184967, 0.00189422", \
            "0.00153122, 0.00155498, 0.001634, 0.00175888, 0.00185114", \
            "0.00191899, 0.00182401, 0.00173965, 0.00172803, 0.00179888", \
            "0.00345281, 0.00313851, 0.00272902, 0.0023033, 0.00201915" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00162597, 0.00172999, 0.00179959, 0.00183359, 0.00184665", \
            "0.00141791, 0.00153621, 0.00167775, 0.00177904, 0.00182547", \
            "0.00140797, 0.00144134, 0.00154011, 0.00168246, 0.00178156", \
            "0.00181938, 0.00172785, 0.00164646, 0.00164813, 0.00173117", \
            "0.00341867, 0.00313421, 0.00273202, 0.00228811, 0.00198924" \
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
    area : 17.7408;
    cell_leakage_power : 2841.84;
    leakage_power () {
      when : "!CLK & !D";
      value : 1638.23;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 2214.98;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 2552.15;
    }
    leakage_power () {
      when : "CLK & D";
      value : 4961.98;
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
      capacitance : 0.00218312;
      rise_capacitance : 0.00218392;
      fall_capacitance : 0.00218232;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0721875, 0.0886875, 0.0763125", \
            "0.127875, 0.144375, 0.119625", \
            "0.212438, 0.231, 0.18975" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0928125, 0.119625, 0.270187", \
            "0.132, 0.154687, 0.297", \
            "0.18975, 0.198, 0.325875" \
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
            "0.0395313, 0.0931562, 0.229281", \
            "0.0191875, 0.0704687, 0.200406", \
            "0.0333437, 0.0890312, 0.196281" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0365625, -0.06525, -0.0331875", \
            "-0.061875, -0.0855, -0.048375", \
            "-0.07875, -0.095625, -0.0568125" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000898138, 0.000745179, 0.000762911" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-8.57629e-07, -1.42226e-05, -1.04963e-05" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0017823, 0.00158935, 0.00246495" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00231859, 0.00218925, 0.00280828" \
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
      capacitance : 0.00416811;
      rise_capacitance : 0.00417636;
      fall_capacitance : 0.00415986;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0825, 0.18975, 0.490875" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0928125, 0.167063, 0.649688" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000972462, 0.000903808, 0.000859908" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.00091488, -0.000877181, -0.00085007" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00422521, 0.00389098, 0.00549609" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00296788, 0.00278632, 0.00381615" \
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
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0731823, 0.0872132, 0.119278, 0.206485, 0.449451", \
            "0.089569, 0.104082, 0.136562, 0.223866, 0.466445", \
            "0.121854, 0.137016, 0.169981, 0.257451, 0.499721", \
            "0.178871, 0.196548, 0.231569, 0.320167, 0.562354", \
            "0.274127, 0.297897, 0.338434, 0.429168, 0.673331" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0240523, 0.0393991, 0.080914, 0.204596, 0.557493", \
            "0.0254747, 0.040671, 0.0817269, 0.204994, 0.557812", \
            "0.0275614, 0.0421387, 0.0824776, 0.205282, 0.55802", \
            "0.0324435, 0.0465217, 0.0851602, 0.206048, 0.557853", \
            "0.0478348, 0.0606013, 0.0945595, 0.208844, 0.558889" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0489353, 0.0855642, 0.178631, 0.444506, 1.19817", \
            "0.0625444, 0.0999647, 0.194949, 0.46627, 1.23503", \
            "0.097442, 0.135746, 0.23259, 0.509227, 1.29286", \
            "0.16162, 0.225982, 0.333622, 0.614265, 1.40974", \
            "0.235223, 0.364018, 0.562362, 0.896435, 1.70011" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.041568, 0.0894737, 0.21678, 0.582887, 1.61974", \
            "0.0426853, 0.0917076, 0.221902, 0.596193, 1.65546", \
            "0.0493245, 0.0943292, 0.226783, 0.609146, 1.6908", \
            "0.0913965, 0.133794, 0.241433, 0.61868, 1.71845", \
            "0.188942, 0.257951, 0.380573, 0.672656, 1.73637" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00482263, 0.00490513, 0.00496272, 0.00494018, 0.00451064", \
            "0.00456336, 0.00464628, 0.00471496, 0.00469471, 0.00419991", \
            "0.00432099, 0.00441982, 0.0045144, 0.00451331, 0.00396802", \
            "0.00436042, 0.00446804, 0.00458309, 0.00462039, 0.00409382", \
            "0.00546375, 0.00555531, 0.00566919, 0.00576046, 0.00540326" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00215684, 0.00210171, 0.00205579, 0.00203051, 0.00201522", \
            "0.00209024, 0.00203814, 0.00199388, 0.0019704, 0.0019588", \
            "0.00204009, 0.00198903, 0.00194448, 0.00192167, 0.00191291", \
            "0.00203937, 0.00197939, 0.00192629, 0.0018998, 0.00189143", \
            "0.00204294, 0.00194104, 0.00185187, 0.00180498, 0.00179" \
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
