/* written by python3 -m kobiasgen.liberty from build/char/plain */
library (kobias_plain_ss_zb) {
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
  operating_conditions (ss_zb) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_zb;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.08);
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
    cell_leakage_power : 327.42;
    leakage_power () {
      when : "!A";
      value : 146.509;
    }
    leakage_power () {
      when : "A";
      value : 508.332;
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
      capacitance : 0.00351961;
      rise_capacitance : 0.00351961;
      fall_capacitance : 0.00351961;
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
            "0.0232446, 0.0360815, 0.068856, 0.161885, 0.424183", \
            "0.0360243, 0.0487829, 0.0818743, 0.175191, 0.437679", \
            "0.0609458, 0.0818884, 0.117768, 0.211286, 0.473767", \
            "0.0963607, 0.136915, 0.204676, 0.316265, 0.578871", \
            "0.141324, 0.212931, 0.339443, 0.551533, 0.877184" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0177779, 0.0351143, 0.0813297, 0.214213, 0.589764", \
            "0.0195911, 0.0351104, 0.0813583, 0.214219, 0.589777", \
            "0.0386659, 0.0505239, 0.0854242, 0.214297, 0.589824", \
            "0.0783737, 0.101211, 0.138958, 0.232796, 0.590051", \
            "0.153377, 0.19794, 0.271477, 0.389394, 0.650095" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.020944, 0.0315906, 0.0588446, 0.136358, 0.355006", \
            "0.0341028, 0.0448099, 0.0723788, 0.150082, 0.368867", \
            "0.0587963, 0.0777623, 0.10939, 0.187236, 0.405919", \
            "0.0967208, 0.133746, 0.195312, 0.295351, 0.513827", \
            "0.150767, 0.217665, 0.334176, 0.52725, 0.820745" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0138546, 0.0274037, 0.0635028, 0.167309, 0.460688", \
            "0.0159896, 0.0275953, 0.0635347, 0.167356, 0.460705", \
            "0.0339706, 0.0437862, 0.0688375, 0.167364, 0.460843", \
            "0.0722088, 0.0914399, 0.122406, 0.190189, 0.460961", \
            "0.147051, 0.186361, 0.248702, 0.345571, 0.53433" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00155123, 0.00166077, 0.00173108, 0.00176494, 0.00177775", \
            "0.00136581, 0.00147827, 0.00161327, 0.00171153, 0.00175774", \
            "0.00132801, 0.00137097, 0.00147075, 0.00161061, 0.00171072", \
            "0.00155223, 0.00149943, 0.00147139, 0.00151845, 0.00162967", \
            "0.00254709, 0.00232137, 0.00204913, 0.00179729, 0.00167851" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00170937, 0.00180756, 0.00186527, 0.00189173, 0.00190174", \
            "0.001509, 0.00163435, 0.00176502, 0.00184896, 0.00188549", \
            "0.00145089, 0.00150716, 0.00162587, 0.00176406, 0.00184904", \
            "0.00168359, 0.00163289, 0.00161376, 0.0016791, 0.00178719", \
            "0.00272127, 0.00250347, 0.00222775, 0.00197135, 0.00185843" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
    area : 24.3936;
    cell_leakage_power : 2618.79;
    leakage_power () {
      when : "!A";
      value : 1170.99;
    }
    leakage_power () {
      when : "A";
      value : 4066.59;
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
      capacitance : 0.0247935;
      rise_capacitance : 0.0247935;
      fall_capacitance : 0.0247935;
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
            "0.0197561, 0.0326438, 0.0653905, 0.158392, 0.420676", \
            "0.0326838, 0.0454781, 0.0784955, 0.17174, 0.434186", \
            "0.0544011, 0.0774714, 0.114511, 0.207914, 0.470466", \
            "0.0846808, 0.128964, 0.199701, 0.313018, 0.575446", \
            "0.122114, 0.199336, 0.330673, 0.546337, 0.87396" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0142972, 0.0316274, 0.07785, 0.210733, 0.586284", \
            "0.0172767, 0.031918, 0.0778614, 0.210775, 0.586297", \
            "0.03584, 0.0489212, 0.0826244, 0.210838, 0.586318", \
            "0.0723656, 0.0976409, 0.137009, 0.230174, 0.586532", \
            "0.1419, 0.190468, 0.26744, 0.387355, 0.647563" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0179555, 0.0286601, 0.0558997, 0.133394, 0.352034", \
            "0.0309303, 0.0419787, 0.0694902, 0.147153, 0.365903", \
            "0.0528321, 0.0737431, 0.106615, 0.184382, 0.402965", \
            "0.0859007, 0.126454, 0.190784, 0.292609, 0.510958", \
            "0.132491, 0.204898, 0.326046, 0.522558, 0.817902" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0111444, 0.0246847, 0.0607877, 0.164594, 0.457973", \
            "0.0144291, 0.0252531, 0.0608264, 0.164636, 0.45799", \
            "0.0317822, 0.0424583, 0.0668958, 0.164724, 0.458147", \
            "0.0672592, 0.0886526, 0.120931, 0.18824, 0.458114", \
            "0.13688, 0.180107, 0.245465, 0.344152, 0.532615" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00848514, 0.0094286, 0.00997232, 0.0102176, 0.0103095", \
            "0.00728678, 0.00813594, 0.00913826, 0.00984453, 0.0101655", \
            "0.00723902, 0.00749338, 0.00817211, 0.00915043, 0.00984733", \
            "0.00928747, 0.00871993, 0.00836766, 0.00859198, 0.00931888", \
            "0.0176638, 0.0155607, 0.0131714, 0.0109997, 0.00988461" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.01054, 0.0114115, 0.0118624, 0.0120551, 0.0121257", \
            "0.00918953, 0.0101641, 0.0111498, 0.0117563, 0.012013", \
            "0.00902902, 0.00937665, 0.0102009, 0.0111728, 0.0117642", \
            "0.0111727, 0.0106175, 0.010319, 0.0106692, 0.0113709", \
            "0.0198632, 0.0178557, 0.015439, 0.0132116, 0.0121194" \
          );
        }
      }
    }
  }
  cell (kb_tspc_1_plain) {
    area : 17.7408;
    cell_leakage_power : 1656.4;
    leakage_power () {
      when : "!CLK & !D";
      value : 242.762;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 560.423;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 433.545;
    }
    leakage_power () {
      when : "CLK & D";
      value : 5388.87;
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
      capacitance : 0.00216305;
      rise_capacitance : 0.00216385;
      fall_capacitance : 0.00216224;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.06875, 0.0955625, 0.10175", \
            "0.122375, 0.147125, 0.136812", \
            "0.194562, 0.2255, 0.176" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.103125, 0.134063, 0.3465", \
            "0.1485, 0.177375, 0.3795", \
            "0.226875, 0.241312, 0.424875" \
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
            "0.04125, 0.0969375, 0.22275", \
            "0.018875, 0.0721875, 0.191812", \
            "0.033, 0.09075, 0.191812" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0407813, -0.0762188, -0.113344", \
            "-0.0728437, -0.103219, -0.133594", \
            "-0.104906, -0.130219, -0.158906" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000944757, 0.000785054, 0.000787092" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "3.87168e-05, 2.08175e-05, 1.96963e-05" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00186849, 0.00166247, 0.00217212" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00214101, 0.00200733, 0.00230091" \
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
      capacitance : 0.00416241;
      rise_capacitance : 0.0041704;
      fall_capacitance : 0.00415441;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0825, 0.187687, 0.469906" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.101406, 0.185625, 0.639375" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000861034, 0.000812223, 0.000771402" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.000799602, -0.000781347, -0.000760352" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00424728, 0.00391051, 0.00487194" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00285153, 0.00263356, 0.00324514" \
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
            "0.0768136, 0.0923398, 0.12856, 0.228091, 0.505775", \
            "0.0934568, 0.109396, 0.145968, 0.245588, 0.522891", \
            "0.126589, 0.143166, 0.180226, 0.280028, 0.557011", \
            "0.184131, 0.20328, 0.242398, 0.343241, 0.620135", \
            "0.269223, 0.294031, 0.337814, 0.44032, 0.719353" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0258298, 0.0434429, 0.0911578, 0.232323, 0.63383", \
            "0.0271605, 0.0445997, 0.0918861, 0.232722, 0.634178", \
            "0.0292157, 0.046085, 0.0926625, 0.233072, 0.634465", \
            "0.0342978, 0.0505058, 0.0954589, 0.233847, 0.634377", \
            "0.0490506, 0.0636588, 0.103111, 0.236023, 0.635409" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0481555, 0.0844555, 0.176744, 0.440786, 1.18889", \
            "0.0617741, 0.0987421, 0.192725, 0.461651, 1.22354", \
            "0.0968123, 0.134631, 0.230374, 0.504422, 1.2808", \
            "0.161068, 0.224959, 0.331876, 0.609908, 1.39805", \
            "0.235659, 0.363012, 0.560913, 0.893646, 1.69006" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0406889, 0.0883337, 0.215, 0.579147, 1.60881", \
            "0.0417022, 0.0903321, 0.219571, 0.591103, 1.64153", \
            "0.0484437, 0.0929868, 0.224311, 0.603639, 1.67605", \
            "0.0900282, 0.133002, 0.239626, 0.613403, 1.70386", \
            "0.184592, 0.257004, 0.380511, 0.669701, 1.72299" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00467652, 0.00476784, 0.00483023, 0.00481238, 0.00440421", \
            "0.00444103, 0.00453241, 0.0046062, 0.00459254, 0.00412811", \
            "0.00418118, 0.00428885, 0.00438975, 0.00439645, 0.00388522", \
            "0.00410878, 0.00422885, 0.00435361, 0.00439893, 0.00390542", \
            "0.00480979, 0.00492094, 0.00505278, 0.00515325, 0.00481656" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00219137, 0.00212198, 0.00207181, 0.00204677, 0.00203514", \
            "0.00213606, 0.00206882, 0.00201974, 0.00199527, 0.00198405", \
            "0.00209021, 0.00202313, 0.00197387, 0.00194945, 0.00193832", \
            "0.00208428, 0.00200935, 0.00195426, 0.00192751, 0.00191546", \
            "0.0020446, 0.0019367, 0.00185618, 0.00181643, 0.00179947" \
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
