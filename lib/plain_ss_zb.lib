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
      capacitance : 0.0035171;
      rise_capacitance : 0.0035171;
      fall_capacitance : 0.0035171;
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
            "0.00155118, 0.00166073, 0.00173104, 0.0017649, 0.00177821", \
            "0.00136578, 0.00147824, 0.00161323, 0.00171149, 0.0017572", \
            "0.00132797, 0.00137092, 0.00147071, 0.00161057, 0.00171019", \
            "0.00155219, 0.00149939, 0.00147136, 0.00151842, 0.00163013", \
            "0.00254705, 0.00232133, 0.0020491, 0.00179726, 0.00167797" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00170941, 0.00180761, 0.00186531, 0.00189177, 0.00190178", \
            "0.00150904, 0.00163439, 0.00176506, 0.001849, 0.00188553", \
            "0.00145093, 0.0015072, 0.00162591, 0.0017641, 0.00184908", \
            "0.00168363, 0.00163293, 0.00161381, 0.00167913, 0.00178723", \
            "0.0027213, 0.00250351, 0.00222779, 0.00197139, 0.00185846" \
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
    area : 19.9584;
    cell_leakage_power : 4134.47;
    leakage_power () {
      when : "!CLK & !D";
      value : 374.342;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 744.694;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 584.258;
    }
    leakage_power () {
      when : "CLK & D";
      value : 14834.6;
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
      capacitance : 0.00289345;
      rise_capacitance : 0.00290962;
      fall_capacitance : 0.00287728;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.075625, 0.102438, 0.0979688", \
            "0.1375, 0.154, 0.130969", \
            "0.207625, 0.230313, 0.16225" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.34375, 0.353375, 0.5665", \
            "0.385, 0.378125, 0.691625", \
            "0.384313, 0.4015, 0.714313" \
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
            "0.0429688, 0.100719, 0.284281", \
            "0.017625, 0.0800938, 0.255406", \
            "0.03575, 0.0986563, 0.253344" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0660938, -0.108281, -0.277031", \
            "-0.0880312, -0.128531, -0.277031", \
            "-0.104906, -0.140344, -0.287156" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000962215, 0.000730659, 0.000587861" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000229451, 0.000213974, 0.000211077" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00218182, 0.00183627, 0.00252245" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00344767, 0.00347315, 0.00383204" \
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
      capacitance : 0.00562502;
      rise_capacitance : 0.00562443;
      fall_capacitance : 0.00562561;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.245781, 0.344781, 0.839781" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.347187, 0.407, 0.906125" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000610945, 0.00058547, 0.000546944" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.000535151, -0.000547167, -0.000536065" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00489294, 0.00453927, 0.00574875" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00380011, 0.00362376, 0.00425268" \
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
            "0.0779969, 0.0949157, 0.135846, 0.248903, 0.562735", \
            "0.0922256, 0.10931, 0.150451, 0.263602, 0.576954", \
            "0.126694, 0.144298, 0.185926, 0.299433, 0.612475", \
            "0.192724, 0.212951, 0.256557, 0.371144, 0.684649", \
            "0.287744, 0.314545, 0.363477, 0.480486, 0.797021" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0286213, 0.0489464, 0.103577, 0.262691, 0.71323", \
            "0.029077, 0.0493257, 0.103818, 0.262855, 0.713389", \
            "0.0306269, 0.0503875, 0.104373, 0.263175, 0.713692", \
            "0.0362827, 0.0549791, 0.106969, 0.263952, 0.714075", \
            "0.0530859, 0.0698572, 0.115438, 0.266151, 0.714682" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0558699, 0.0978635, 0.198815, 0.481875, 1.28103", \
            "0.0682025, 0.11078, 0.213009, 0.499674, 1.30899", \
            "0.100594, 0.143817, 0.247538, 0.538424, 1.35963", \
            "0.157091, 0.227349, 0.341065, 0.635464, 1.46678", \
            "0.201459, 0.340082, 0.546935, 0.896894, 1.7353" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0472608, 0.098783, 0.23519, 0.626858, 1.73396", \
            "0.0480857, 0.100355, 0.23866, 0.635751, 1.75813", \
            "0.0538502, 0.102192, 0.242637, 0.646089, 1.7864", \
            "0.0959461, 0.139388, 0.255497, 0.654373, 1.81004", \
            "0.193149, 0.261491, 0.394701, 0.709556, 1.82531" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00567624, 0.00577943, 0.00584686, 0.00573672, 0.00484141", \
            "0.00538577, 0.00549346, 0.00557702, 0.00547569, 0.00452033", \
            "0.00494719, 0.00507577, 0.00519592, 0.00513323, 0.00413739", \
            "0.00464905, 0.00478856, 0.00493976, 0.00495813, 0.00403213", \
            "0.00497153, 0.00509114, 0.00523856, 0.00535588, 0.00473705" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00220571, 0.00214133, 0.00206325, 0.00201354, 0.00198876", \
            "0.00215291, 0.0020919, 0.00201503, 0.00196575, 0.00194114", \
            "0.00210017, 0.00204163, 0.00196478, 0.00191553, 0.00189065", \
            "0.00208023, 0.00201616, 0.00193273, 0.00188107, 0.00185448", \
            "0.00215258, 0.00205387, 0.00193939, 0.00187188, 0.00183871" \
          );
        }
      }
    }
  }
  cell (kb_maj3_1_plain) {
    area : 28.8288;
    cell_leakage_power : 1110.36;
    leakage_power () {
      when : "!A & !B & !C";
      value : 1111.67;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1229.85;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 1254.31;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 828.983;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 1242.08;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 810.193;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 859.654;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1546.14;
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
      capacitance : 0.00398031;
      rise_capacitance : 0.00397196;
      fall_capacitance : 0.00398867;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00362988;
      rise_capacitance : 0.00368108;
      fall_capacitance : 0.00357869;
      max_transition : 1;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00377134;
      rise_capacitance : 0.00373698;
      fall_capacitance : 0.00380569;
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
            "0.125625, 0.146225, 0.196702, 0.336447, 0.727326", \
            "0.138612, 0.159234, 0.20977, 0.34953, 0.740418", \
            "0.169985, 0.190577, 0.241205, 0.381189, 0.772263", \
            "0.245944, 0.267042, 0.31816, 0.458174, 0.849417", \
            "0.37401, 0.397617, 0.45066, 0.591338, 0.982805" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0514685, 0.0763937, 0.143788, 0.340538, 0.898255", \
            "0.0515075, 0.0764326, 0.143825, 0.34056, 0.898262", \
            "0.0515313, 0.0764509, 0.143823, 0.340589, 0.898339", \
            "0.0551963, 0.0793267, 0.145137, 0.340727, 0.898352", \
            "0.0695842, 0.091326, 0.152319, 0.343677, 0.899528" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.145501, 0.174449, 0.247869, 0.455744, 1.04167", \
            "0.158315, 0.187244, 0.260707, 0.468606, 1.05454", \
            "0.194479, 0.223272, 0.29683, 0.505078, 1.09189", \
            "0.285785, 0.314875, 0.388535, 0.597038, 1.18418", \
            "0.437319, 0.46849, 0.543645, 0.752878, 1.33987" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0514265, 0.0864606, 0.180676, 0.452917, 1.22254", \
            "0.051449, 0.0864879, 0.180708, 0.45294, 1.22254", \
            "0.0514776, 0.0865063, 0.180712, 0.452956, 1.22257", \
            "0.0528828, 0.0873634, 0.180896, 0.453, 1.22262", \
            "0.0600355, 0.0932084, 0.18407, 0.454398, 1.22302" \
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
            "0.00589216, 0.00595842, 0.00602733, 0.00608846, 0.00614592", \
            "0.00582575, 0.00589297, 0.00596775, 0.00603299, 0.00609086", \
            "0.00574047, 0.00580132, 0.00588198, 0.00596105, 0.00602874", \
            "0.00567876, 0.00572904, 0.0058105, 0.00590535, 0.00598639", \
            "0.00589477, 0.00592068, 0.00597804, 0.00606947, 0.00616343" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00748749, 0.0075474, 0.00759782, 0.00762663, 0.00764436", \
            "0.00739095, 0.00744926, 0.00750426, 0.00753664, 0.00755465", \
            "0.00729592, 0.00734317, 0.00740048, 0.00744676, 0.00747436", \
            "0.00728724, 0.00732669, 0.00738431, 0.0074465, 0.00749143", \
            "0.00763803, 0.00766803, 0.00771817, 0.00778534, 0.00784502" \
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
            "0.125177, 0.14603, 0.196424, 0.335668, 0.72601", \
            "0.138297, 0.15916, 0.209589, 0.348828, 0.739168", \
            "0.169689, 0.190507, 0.241016, 0.380473, 0.770992", \
            "0.246513, 0.267981, 0.319093, 0.45871, 0.849483", \
            "0.377092, 0.401937, 0.455768, 0.596298, 0.987392" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0474115, 0.071764, 0.138372, 0.334523, 0.891903", \
            "0.0474503, 0.0717747, 0.13839, 0.334535, 0.891912", \
            "0.0475248, 0.0718596, 0.138409, 0.334536, 0.891964", \
            "0.0515705, 0.0749351, 0.139789, 0.334715, 0.892032", \
            "0.0678258, 0.0887183, 0.148038, 0.33784, 0.89308" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.140136, 0.169353, 0.243052, 0.451172, 1.03729", \
            "0.153043, 0.182238, 0.255925, 0.464007, 1.0501", \
            "0.189263, 0.218352, 0.292115, 0.500437, 1.08674", \
            "0.281862, 0.311471, 0.385451, 0.594058, 1.18085", \
            "0.437905, 0.470931, 0.547214, 0.756497, 1.34342" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.052245, 0.0870414, 0.18094, 0.453049, 1.22268", \
            "0.0522484, 0.0870544, 0.180951, 0.453033, 1.22264", \
            "0.0522999, 0.0870866, 0.180952, 0.453065, 1.22269", \
            "0.0546617, 0.0885167, 0.181322, 0.453091, 1.22273", \
            "0.066823, 0.0979318, 0.185951, 0.454469, 1.22306" \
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
            "0.0063219, 0.00640659, 0.00649115, 0.00654879, 0.0065827", \
            "0.00626639, 0.00635141, 0.00643982, 0.00649975, 0.00653366", \
            "0.00617675, 0.00625458, 0.00634901, 0.00642274, 0.00646355", \
            "0.00608693, 0.00614892, 0.00624692, 0.00634793, 0.00641423", \
            "0.00626602, 0.00629467, 0.00636257, 0.00646905, 0.00656333" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0062125, 0.00627603, 0.00634127, 0.0063938, 0.0064362", \
            "0.00609954, 0.00615918, 0.00622178, 0.00626949, 0.0063065", \
            "0.00600043, 0.00605034, 0.00611242, 0.00616749, 0.00620802", \
            "0.00598599, 0.00602728, 0.00608851, 0.00615676, 0.00621101", \
            "0.00633114, 0.00636041, 0.00641151, 0.00648244, 0.00654932" \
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
            "0.120141, 0.140722, 0.191206, 0.330991, 0.721904", \
            "0.131065, 0.15165, 0.20216, 0.341938, 0.732857", \
            "0.163074, 0.18364, 0.234276, 0.374242, 0.765165", \
            "0.239498, 0.260622, 0.311942, 0.451965, 0.843219", \
            "0.360881, 0.384574, 0.437152, 0.577498, 0.969491" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0514684, 0.0764111, 0.1438, 0.340548, 0.89826", \
            "0.0515214, 0.0764442, 0.143826, 0.340564, 0.898264", \
            "0.0515966, 0.0765043, 0.143826, 0.340619, 0.898288", \
            "0.0563466, 0.0802763, 0.145795, 0.340806, 0.898421", \
            "0.0736766, 0.0940949, 0.153392, 0.34454, 0.900297" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.137805, 0.16683, 0.240264, 0.448076, 1.03392", \
            "0.150196, 0.179191, 0.252681, 0.460525, 1.04638", \
            "0.186063, 0.214964, 0.2886, 0.496827, 1.08287", \
            "0.271597, 0.300996, 0.374909, 0.583397, 1.17017", \
            "0.408964, 0.440615, 0.516206, 0.725437, 1.3124" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0519122, 0.087262, 0.181641, 0.45391, 1.22355", \
            "0.0519337, 0.0872824, 0.181649, 0.45393, 1.22356", \
            "0.051972, 0.0873162, 0.181665, 0.453954, 1.22363", \
            "0.0537368, 0.0885016, 0.182061, 0.453977, 1.22371", \
            "0.0614417, 0.0947117, 0.185272, 0.455245, 1.22402" \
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
            "0.00486805, 0.00493195, 0.00500137, 0.00506682, 0.00512754", \
            "0.00476651, 0.00483038, 0.0049045, 0.00497346, 0.00503449", \
            "0.00465728, 0.00471582, 0.004799, 0.00488601, 0.00496237", \
            "0.00467428, 0.00471952, 0.00479819, 0.00489799, 0.00498701", \
            "0.00514473, 0.00516415, 0.0052136, 0.00530091, 0.00539705" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00765338, 0.00770464, 0.00774062, 0.00775327, 0.00775535", \
            "0.00751834, 0.00756766, 0.00760865, 0.0076258, 0.00762879", \
            "0.00740171, 0.0074429, 0.00749017, 0.00752342, 0.0075375", \
            "0.00740427, 0.00743988, 0.00749017, 0.00754024, 0.00757096", \
            "0.0077808, 0.00780815, 0.00785316, 0.00791042, 0.00795632" \
          );
        }
      }
    }
  }
  cell (kb_ggf_500_plain) {
    area : 31.0464;
    cell_leakage_power : 2135.15;
    leakage_power () {
      when : "!A";
      value : 2239.63;
    }
    leakage_power () {
      when : "A";
      value : 2030.67;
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
      capacitance : 0.00728184;
      rise_capacitance : 0.00730398;
      fall_capacitance : 0.00725969;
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
            "0.854135, 0.873283, 0.911904, 1.00825, 1.27176", \
            "0.859479, 0.87863, 0.917259, 1.01359, 1.27705", \
            "0.882586, 0.90174, 0.940382, 1.03681, 1.30054", \
            "0.962359, 0.981519, 1.02017, 1.11663, 1.38096", \
            "1.11857, 1.13774, 1.17638, 1.27285, 1.53728" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0393106, 0.054519, 0.095938, 0.223709, 0.597457", \
            "0.0393477, 0.0545864, 0.0960336, 0.223749, 0.597466", \
            "0.0393718, 0.0545913, 0.0960208, 0.223816, 0.597577", \
            "0.0393834, 0.0546236, 0.0960476, 0.223761, 0.597683", \
            "0.0394118, 0.0546104, 0.096049, 0.223748, 0.597592" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.849334, 0.867325, 0.902701, 0.98563, 1.20584", \
            "0.858349, 0.876329, 0.911693, 0.99459, 1.21478", \
            "0.887933, 0.905913, 0.941286, 1.02426, 1.24465", \
            "0.982125, 1.0001, 1.03548, 1.11851, 1.33961", \
            "1.19595, 1.21392, 1.2493, 1.33231, 1.55344" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0365065, 0.0497224, 0.0830193, 0.181368, 0.471401", \
            "0.0365259, 0.0497602, 0.0830912, 0.181399, 0.471404", \
            "0.036542, 0.0497759, 0.083107, 0.181486, 0.471554", \
            "0.0365389, 0.0497758, 0.0831023, 0.181524, 0.471487", \
            "0.0365571, 0.0497922, 0.08311, 0.181438, 0.47166" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0225399, 0.0226072, 0.0227388, 0.0229252, 0.0230477", \
            "0.0222444, 0.0223111, 0.0224428, 0.0226271, 0.0227446", \
            "0.0218689, 0.0219347, 0.0220645, 0.0222467, 0.0223654", \
            "0.0215513, 0.0216164, 0.0217448, 0.0219231, 0.0220428", \
            "0.0218346, 0.0218987, 0.0220253, 0.0221999, 0.022314" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0216428, 0.02173, 0.0218915, 0.0220582, 0.0221323", \
            "0.021459, 0.0215457, 0.0217063, 0.0218699, 0.0219413", \
            "0.0212139, 0.0212997, 0.0214577, 0.0216183, 0.0216919", \
            "0.0209555, 0.0210405, 0.0211967, 0.0213531, 0.0214313", \
            "0.0211686, 0.0212528, 0.0214067, 0.0215585, 0.0216244" \
          );
        }
      }
    }
  }
  cell (kb_ggf_180_plain) {
    area : 19.9584;
    cell_leakage_power : 1003.45;
    leakage_power () {
      when : "!A";
      value : 1107.93;
    }
    leakage_power () {
      when : "A";
      value : 898.961;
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
      capacitance : 0.00512927;
      rise_capacitance : 0.00515219;
      fall_capacitance : 0.00510634;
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
            "0.309969, 0.328648, 0.366887, 0.462975, 0.726334", \
            "0.317892, 0.336563, 0.374796, 0.47084, 0.734173", \
            "0.346501, 0.365175, 0.403423, 0.499576, 0.763187", \
            "0.42486, 0.443536, 0.481782, 0.577903, 0.841622", \
            "0.594852, 0.615341, 0.655333, 0.752176, 1.01601" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0372332, 0.052749, 0.0947154, 0.223182, 0.597434", \
            "0.0372492, 0.0527926, 0.0947332, 0.223197, 0.597443", \
            "0.0372567, 0.0527865, 0.0947958, 0.223277, 0.597557", \
            "0.0372775, 0.0527978, 0.094791, 0.223247, 0.597649", \
            "0.0438381, 0.0589618, 0.099286, 0.225081, 0.597792" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.301414, 0.319159, 0.354235, 0.43677, 0.656811", \
            "0.312042, 0.329771, 0.364821, 0.447313, 0.667347", \
            "0.344468, 0.362194, 0.397254, 0.479821, 0.700014", \
            "0.428674, 0.446398, 0.481452, 0.564028, 0.784472", \
            "0.598633, 0.617668, 0.654322, 0.738213, 0.959184" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0352235, 0.0485488, 0.0820481, 0.180795, 0.471327", \
            "0.0352303, 0.0485755, 0.082117, 0.180809, 0.471333", \
            "0.0352293, 0.048591, 0.0821237, 0.180864, 0.471441", \
            "0.0352412, 0.0485827, 0.0821328, 0.180876, 0.471519", \
            "0.0400891, 0.0533505, 0.0862078, 0.183256, 0.472152" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0114601, 0.0115392, 0.0116876, 0.0118752, 0.0119667", \
            "0.0111942, 0.0112729, 0.0114212, 0.011606, 0.0116946", \
            "0.0109167, 0.0109948, 0.0111409, 0.0113222, 0.0114106", \
            "0.0108182, 0.010895, 0.0110385, 0.0112157, 0.0113064", \
            "0.0112382, 0.0112874, 0.0113976, 0.0115655, 0.0116862" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0110125, 0.0111124, 0.0112854, 0.0114389, 0.0114861", \
            "0.0108346, 0.0109338, 0.0111054, 0.0112561, 0.0113039", \
            "0.0106196, 0.0107176, 0.0108859, 0.0110331, 0.0110819", \
            "0.0105037, 0.0106, 0.0107652, 0.0109101, 0.0109684", \
            "0.0109225, 0.0109931, 0.0111367, 0.0112925, 0.0113687" \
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
