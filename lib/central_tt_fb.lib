/* written by python3 -m kobiasgen.liberty from build/char/central */
library (kobias_central_tt_fb) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_fb) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_fb;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VNW, 0.9);
  voltage_map (VPW, 0.3);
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
  cell (kb_inv_1) {
    area : 6.6528;
    cell_leakage_power : 221.555;
    leakage_power () {
      when : "!A";
      value : 110.501;
    }
    leakage_power () {
      when : "A";
      value : 332.608;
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00367982;
      rise_capacitance : 0.00367982;
      fall_capacitance : 0.00367982;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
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
            "0.0145492, 0.0219482, 0.0408247, 0.0940876, 0.243984", \
            "0.0246195, 0.0337118, 0.0525528, 0.105966, 0.256023", \
            "0.0374577, 0.0540062, 0.0830655, 0.138477, 0.288356", \
            "0.0542033, 0.0819204, 0.132892, 0.223644, 0.382982", \
            "0.0729105, 0.117206, 0.200629, 0.356421, 0.620462" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0103707, 0.0204648, 0.0473359, 0.124621, 0.343062", \
            "0.0166833, 0.0234896, 0.047535, 0.124655, 0.34309", \
            "0.0312256, 0.0422994, 0.0621649, 0.126947, 0.343236", \
            "0.0583183, 0.0776478, 0.112314, 0.173911, 0.352105", \
            "0.112856, 0.144746, 0.203669, 0.310704, 0.488976" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0130853, 0.0189143, 0.0337488, 0.0756931, 0.193842", \
            "0.0233447, 0.0312276, 0.0463231, 0.0883748, 0.206629", \
            "0.0374988, 0.0521209, 0.0774784, 0.122911, 0.24094", \
            "0.0586442, 0.0840445, 0.129662, 0.209226, 0.341138", \
            "0.0897206, 0.131549, 0.208851, 0.349263, 0.581104" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00758171, 0.0149721, 0.0345992, 0.091107, 0.250806", \
            "0.0135142, 0.0183686, 0.0350663, 0.0911824, 0.250818", \
            "0.0273825, 0.035974, 0.0508881, 0.0947264, 0.251153", \
            "0.054594, 0.0705248, 0.0978004, 0.144685, 0.264538", \
            "0.110444, 0.138794, 0.188177, 0.272722, 0.408868" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00183471, 0.002002, 0.00214896, 0.00223335, 0.00226904", \
            "0.00172686, 0.00179599, 0.00194485, 0.00211624, 0.00221803", \
            "0.00207977, 0.00200158, 0.00195734, 0.00202223, 0.00215001", \
            "0.00359846, 0.00329773, 0.0029002, 0.00250158, 0.00229397", \
            "0.00854333, 0.00790171, 0.00686758, 0.00547506, 0.00406785" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00196732, 0.00212959, 0.00225296, 0.00231751, 0.00234341", \
            "0.00179872, 0.00190102, 0.00207154, 0.00222634, 0.00230623", \
            "0.00209973, 0.00203856, 0.00203644, 0.00214066, 0.00225818", \
            "0.00358487, 0.00327363, 0.00288024, 0.00253565, 0.0023917", \
            "0.00851468, 0.00784238, 0.00674979, 0.00531551, 0.00398655" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 1772.42;
    leakage_power () {
      when : "!A";
      value : 883.992;
    }
    leakage_power () {
      when : "A";
      value : 2660.84;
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.0260766;
      rise_capacitance : 0.0260766;
      fall_capacitance : 0.0260766;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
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
            "0.0126589, 0.020052, 0.0389018, 0.0921378, 0.24202", \
            "0.0218514, 0.031752, 0.0506936, 0.104075, 0.254098", \
            "0.0328993, 0.0507246, 0.0808736, 0.136612, 0.286614", \
            "0.0470483, 0.0766941, 0.129296, 0.22136, 0.381173", \
            "0.0618658, 0.109094, 0.195031, 0.352745, 0.618107" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00840808, 0.0184835, 0.045365, 0.12265, 0.341091", \
            "0.015209, 0.0221237, 0.045674, 0.122699, 0.34111", \
            "0.0285076, 0.0404976, 0.0609685, 0.125073, 0.341225", \
            "0.0536317, 0.0744065, 0.110297, 0.172623, 0.350196", \
            "0.105, 0.139285, 0.200083, 0.30846, 0.487815" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0115249, 0.0173697, 0.0321902, 0.0741189, 0.192259", \
            "0.0209123, 0.0294997, 0.0448344, 0.0868194, 0.205058", \
            "0.0333668, 0.0492083, 0.0755466, 0.121434, 0.239374", \
            "0.051914, 0.0792193, 0.126461, 0.207214, 0.339658", \
            "0.079067, 0.123801, 0.203595, 0.345917, 0.579031" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00615347, 0.0135182, 0.0331684, 0.0896694, 0.249369", \
            "0.0124982, 0.0175682, 0.0338235, 0.0897654, 0.249391", \
            "0.0253257, 0.0346985, 0.0501641, 0.093615, 0.249695", \
            "0.0507118, 0.0680352, 0.0963361, 0.143933, 0.263356", \
            "0.103538, 0.134092, 0.185402, 0.271308, 0.408191" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0100985, 0.011444, 0.0125623, 0.0131725, 0.0134209", \
            "0.00971344, 0.0101323, 0.0111633, 0.0123704, 0.0130809", \
            "0.012897, 0.0120786, 0.0115372, 0.0118383, 0.0126508", \
            "0.0255299, 0.0227969, 0.0193478, 0.015933, 0.0140304", \
            "0.0657244, 0.0601442, 0.0514429, 0.039975, 0.0284795" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0120309, 0.0133942, 0.0143492, 0.0148192, 0.0150021", \
            "0.0111865, 0.0118716, 0.0130943, 0.0141931, 0.0147482", \
            "0.0140401, 0.0133326, 0.0131006, 0.0137056, 0.0144644", \
            "0.0264719, 0.0236287, 0.0201731, 0.0171507, 0.0157381", \
            "0.0665844, 0.0607442, 0.0515443, 0.039694, 0.0287783" \
          );
        }
      }
    }
  }
  cell (kb_tspc_1) {
    area : 19.9584;
    cell_leakage_power : 2750.24;
    leakage_power () {
      when : "!CLK & !D";
      value : 309.346;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 424.108;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 438.974;
    }
    leakage_power () {
      when : "CLK & D";
      value : 9828.52;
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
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
      related_bias_pin : "VNW VPW";
      nextstate_type : data;
      capacitance : 0.00309476;
      rise_capacitance : 0.0030981;
      fall_capacitance : 0.00309142;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 0.7");
          values ( \
            "0.0360938, 0.0464063, 0.0790625", \
            "0.0773438, 0.0814688, 0.0873125", \
            "0.120656, 0.118594, 0.0914375" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 0.7");
          values ( \
            "0.180469, 0.190781, 0.394969", \
            "0.178406, 0.205219, 0.401156", \
            "0.196969, 0.219656, 0.405281" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 0.7");
          values ( \
            "0.0240625, 0.067375, 0.135437", \
            "0.0148125, 0.06325, 0.123063", \
            "0.0491563, 0.102437, 0.14575" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 0.7");
          values ( \
            "-0.03375, -0.0691875, -0.102938", \
            "-0.0405, -0.070875, -0.0928125", \
            "-0.0405, -0.0691875, -0.091125" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "0.00126945, 0.000911993, 0.000820966" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "0.000296704, 0.000270036, 0.000270903" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "0.00258149, 0.00236379, 0.00489241" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "0.00489183, 0.00465979, 0.00670288" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      clock : true;
      capacitance : 0.00601985;
      rise_capacitance : 0.00601993;
      fall_capacitance : 0.00601977;
      max_transition : 0.7;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "0.132344, 0.218969, 0.381906" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "0.180469, 0.246469, 0.533156" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "0.000969314, 0.000910449, 0.000873337" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "-0.000885636, -0.000879122, -0.000867512" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "0.00657495, 0.0063073, 0.0102617" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 0.7");
          values ( \
            "0.00482793, 0.00481762, 0.00743024" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      function : "IQN";
      max_capacitance : 0.006;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.7");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0458107, 0.0556722, 0.0793933, 0.145247, 0.330069", \
            "0.0576429, 0.067636, 0.0915446, 0.157541, 0.342431", \
            "0.0805216, 0.0913243, 0.115851, 0.182064, 0.367052", \
            "0.114094, 0.127158, 0.153343, 0.220262, 0.405308", \
            "0.140588, 0.156886, 0.186097, 0.25425, 0.439841" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.7");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0172579, 0.0291099, 0.0610599, 0.154314, 0.418532", \
            "0.0176906, 0.0294328, 0.0612268, 0.154408, 0.418621", \
            "0.0194242, 0.0308407, 0.0619025, 0.154588, 0.418743", \
            "0.0250882, 0.035249, 0.0639145, 0.154913, 0.418744", \
            "0.0333315, 0.0434563, 0.0692866, 0.156416, 0.418915" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.7");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.030705, 0.0532951, 0.106805, 0.255734, 0.675412", \
            "0.0416979, 0.0646052, 0.118847, 0.269838, 0.695333", \
            "0.0629203, 0.0932455, 0.14856, 0.301348, 0.731968", \
            "0.0784017, 0.135581, 0.222965, 0.385231, 0.819558", \
            "0.0611755, 0.150734, 0.283069, 0.505094, 0.946301" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.7");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.024852, 0.0519448, 0.123695, 0.329683, 0.911827", \
            "0.0257099, 0.0528188, 0.12566, 0.334747, 0.925624", \
            "0.040116, 0.0609992, 0.127724, 0.338998, 0.937606", \
            "0.075661, 0.10608, 0.168361, 0.348417, 0.945474", \
            "0.121339, 0.162701, 0.245544, 0.410639, 0.950622" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.7");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00745558, 0.00758586, 0.00770044, 0.00777473, 0.00780874", \
            "0.00690174, 0.00704115, 0.00719109, 0.00730033, 0.00735202", \
            "0.00643732, 0.00659516, 0.00678665, 0.00694465, 0.00702368", \
            "0.00691136, 0.00703691, 0.00721732, 0.00740984, 0.00752244", \
            "0.00855171, 0.00863188, 0.00876213, 0.00895437, 0.00908836" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.7");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00275986, 0.0027147, 0.00263237, 0.0025808, 0.00255998", \
            "0.00267107, 0.00262794, 0.00254557, 0.00249449, 0.00247495", \
            "0.00263418, 0.00257819, 0.00248552, 0.00242962, 0.00240943", \
            "0.00274179, 0.00262353, 0.00248352, 0.00240149, 0.00237181", \
            "0.00295797, 0.00276243, 0.00254507, 0.00241525, 0.00236468" \
          );
        }
      }
    }
  }
  cell (kb_maj3_1) {
    area : 28.8288;
    cell_leakage_power : 865.623;
    leakage_power () {
      when : "!A & !B & !C";
      value : 853.7;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 918.111;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 966.86;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 671.63;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 942.486;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 619.598;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 731.16;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1221.44;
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00413739;
      rise_capacitance : 0.00411796;
      fall_capacitance : 0.00415683;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00382877;
      rise_capacitance : 0.00387099;
      fall_capacitance : 0.00378656;
      max_transition : 1;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.0041438;
      rise_capacitance : 0.00410309;
      fall_capacitance : 0.00418451;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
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
            "0.0705851, 0.0824209, 0.111392, 0.191401, 0.415006", \
            "0.0811405, 0.0929742, 0.122005, 0.202076, 0.425697", \
            "0.105445, 0.117317, 0.146394, 0.226617, 0.450082", \
            "0.148374, 0.160965, 0.190632, 0.271158, 0.494658", \
            "0.210611, 0.225852, 0.258273, 0.339678, 0.563843" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.03091, 0.0454175, 0.0846036, 0.198968, 0.523197", \
            "0.0309407, 0.0454667, 0.0846696, 0.199011, 0.523201", \
            "0.0318927, 0.0460956, 0.0848027, 0.199077, 0.523293", \
            "0.0367092, 0.0500308, 0.087195, 0.199902, 0.523461", \
            "0.0499341, 0.0625604, 0.0959317, 0.203295, 0.525086" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0817804, 0.097447, 0.136772, 0.247573, 0.559576", \
            "0.0935525, 0.109172, 0.148544, 0.25943, 0.571458", \
            "0.124613, 0.140177, 0.179562, 0.290604, 0.602237", \
            "0.180056, 0.196319, 0.236243, 0.347766, 0.659881", \
            "0.264807, 0.283082, 0.324748, 0.436496, 0.749589" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0284491, 0.0472748, 0.0979173, 0.244623, 0.659585", \
            "0.0284802, 0.0473221, 0.0979654, 0.244668, 0.659591", \
            "0.0286754, 0.0474289, 0.0979779, 0.244742, 0.659737", \
            "0.0312562, 0.0494331, 0.0991391, 0.24512, 0.659902", \
            "0.0381903, 0.0555276, 0.102565, 0.246153, 0.660752" \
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
            "0.0074332, 0.00750577, 0.00757772, 0.00763387, 0.00768351", \
            "0.0073091, 0.00737829, 0.00745846, 0.00752483, 0.00757948", \
            "0.00720843, 0.00726847, 0.00735909, 0.0074537, 0.00753537", \
            "0.00755754, 0.00758504, 0.00765101, 0.00775089, 0.0078561", \
            "0.00978358, 0.00975093, 0.00973756, 0.00977932, 0.00986436" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00967683, 0.00975733, 0.00983194, 0.00987494, 0.0098966", \
            "0.00953918, 0.00961072, 0.00968969, 0.00974316, 0.00976951", \
            "0.00954911, 0.00960587, 0.00968599, 0.00976434, 0.00981798", \
            "0.0101356, 0.0101774, 0.0102484, 0.0103374, 0.0104132", \
            "0.0124988, 0.0125151, 0.0125596, 0.0126367, 0.0127201" \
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
            "0.0698148, 0.0817927, 0.110717, 0.19044, 0.413754", \
            "0.080424, 0.0923928, 0.12136, 0.201137, 0.424458", \
            "0.104882, 0.116918, 0.145967, 0.225914, 0.449109", \
            "0.148625, 0.161651, 0.191522, 0.271873, 0.495173", \
            "0.211647, 0.227974, 0.261377, 0.342877, 0.566899" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0279881, 0.0421536, 0.080864, 0.194839, 0.518876", \
            "0.0280523, 0.042227, 0.0808937, 0.194875, 0.518894", \
            "0.0290447, 0.042864, 0.0811311, 0.194971, 0.518916", \
            "0.034507, 0.0474133, 0.0837645, 0.195823, 0.519104", \
            "0.0485089, 0.0610716, 0.0934127, 0.199497, 0.520734" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0791823, 0.095056, 0.134574, 0.245507, 0.557608", \
            "0.0909841, 0.106813, 0.146339, 0.257301, 0.569408", \
            "0.12227, 0.138101, 0.177678, 0.288772, 0.600813", \
            "0.179391, 0.196373, 0.236754, 0.348307, 0.661053", \
            "0.267009, 0.286987, 0.329953, 0.442001, 0.754997" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.02905, 0.0477167, 0.0981316, 0.244692, 0.659647", \
            "0.0290608, 0.0477676, 0.0981639, 0.2447, 0.659639", \
            "0.0294484, 0.0479591, 0.0982312, 0.2448, 0.659754", \
            "0.033806, 0.0512272, 0.0998299, 0.245203, 0.659944", \
            "0.0441988, 0.0602908, 0.105037, 0.246684, 0.660593" \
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
            "0.00817661, 0.00827987, 0.00838705, 0.00845891, 0.00849937", \
            "0.00806236, 0.00816124, 0.00827411, 0.00835488, 0.00840035", \
            "0.00794721, 0.00802919, 0.00815134, 0.00826619, 0.00833726", \
            "0.00826495, 0.00829987, 0.00838819, 0.00851724, 0.00862801", \
            "0.0104543, 0.0104132, 0.0104027, 0.0104664, 0.0105753" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00776278, 0.00784522, 0.00793311, 0.0079989, 0.00804343", \
            "0.0075998, 0.00767329, 0.00775905, 0.00782658, 0.0078702", \
            "0.0075968, 0.00765593, 0.00774055, 0.00782675, 0.00789183", \
            "0.00817628, 0.0082159, 0.00828671, 0.00837975, 0.00846326", \
            "0.0105714, 0.0105683, 0.0105954, 0.0106629, 0.0107461" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "!A & B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0680267, 0.080018, 0.108957, 0.188687, 0.412004", \
            "0.0783071, 0.0902696, 0.119247, 0.199033, 0.422371", \
            "0.105711, 0.117718, 0.146732, 0.226718, 0.449948", \
            "0.151873, 0.164856, 0.194563, 0.275173, 0.498747", \
            "0.217559, 0.234094, 0.267182, 0.347994, 0.57214" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0279949, 0.0421538, 0.0808674, 0.194842, 0.518877", \
            "0.0280618, 0.0421983, 0.0809392, 0.194861, 0.51889", \
            "0.0294823, 0.0430995, 0.0811695, 0.194975, 0.518957", \
            "0.035923, 0.0483036, 0.0842085, 0.19648, 0.519365", \
            "0.0513856, 0.0633456, 0.0942022, 0.199582, 0.521544" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0764533, 0.0925219, 0.132143, 0.243038, 0.555056", \
            "0.0877445, 0.103759, 0.143421, 0.254388, 0.566436", \
            "0.117669, 0.133727, 0.173484, 0.284692, 0.596616", \
            "0.168734, 0.186013, 0.226709, 0.338469, 0.651239", \
            "0.246651, 0.267133, 0.310743, 0.423105, 0.73618" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0294572, 0.048319, 0.0987963, 0.245384, 0.660362", \
            "0.0295035, 0.0483693, 0.0988536, 0.245422, 0.660379", \
            "0.0300814, 0.0486762, 0.0988986, 0.245454, 0.660519", \
            "0.0344827, 0.0521101, 0.100718, 0.246029, 0.660536", \
            "0.0454399, 0.0617759, 0.106416, 0.247474, 0.661442" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A & B";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00658221, 0.00669587, 0.00681862, 0.00690972, 0.00697171", \
            "0.00638599, 0.00649145, 0.00662284, 0.00672986, 0.00679967", \
            "0.00632449, 0.00640239, 0.00653385, 0.00667893, 0.00678757", \
            "0.00693712, 0.00696296, 0.0070444, 0.00718439, 0.00732129", \
            "0.00950549, 0.00945148, 0.00942698, 0.0094848, 0.00960552" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00856464, 0.00864303, 0.00871233, 0.00874687, 0.00875825", \
            "0.00833269, 0.00840198, 0.00847598, 0.00852213, 0.008539", \
            "0.00830478, 0.00836066, 0.00843846, 0.0085108, 0.00855588", \
            "0.00890032, 0.00893661, 0.00900161, 0.00908325, 0.00914933", \
            "0.0113315, 0.0113244, 0.0113462, 0.0114046, 0.0114726" \
          );
        }
      }
    }
  }
  cell (kb_ggf_500) {
    area : 31.0464;
    cell_leakage_power : 1198.53;
    leakage_power () {
      when : "!A";
      value : 1283.62;
    }
    leakage_power () {
      when : "A";
      value : 1113.44;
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00788314;
      rise_capacitance : 0.00790085;
      fall_capacitance : 0.00786543;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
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
            "0.46938, 0.480158, 0.502171, 0.557243, 0.707786", \
            "0.474974, 0.48577, 0.507841, 0.562917, 0.713427", \
            "0.498119, 0.508919, 0.531004, 0.586369, 0.737358", \
            "0.556377, 0.567179, 0.589257, 0.644676, 0.796914", \
            "0.644318, 0.655534, 0.678099, 0.733739, 0.885909" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0219613, 0.0309185, 0.0550348, 0.129331, 0.346652", \
            "0.0220197, 0.0310292, 0.0551936, 0.129365, 0.346671", \
            "0.0220291, 0.0310015, 0.0552017, 0.129544, 0.346728", \
            "0.0220102, 0.0310537, 0.0551018, 0.129453, 0.346879", \
            "0.0234035, 0.0324807, 0.0563699, 0.130085, 0.347113" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.474414, 0.484439, 0.504208, 0.549758, 0.669004", \
            "0.482491, 0.492512, 0.512311, 0.557872, 0.67709", \
            "0.511039, 0.521069, 0.540881, 0.586697, 0.706628", \
            "0.591215, 0.601247, 0.621067, 0.666921, 0.787987", \
            "0.738846, 0.74904, 0.769074, 0.815109, 0.936319" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0202998, 0.0278011, 0.0461407, 0.0994401, 0.256724", \
            "0.0203629, 0.0278496, 0.0462515, 0.099508, 0.256728", \
            "0.0203704, 0.0278721, 0.0462966, 0.09963, 0.256912", \
            "0.0203335, 0.0278679, 0.046256, 0.0996878, 0.25692", \
            "0.0209395, 0.0284771, 0.0468883, 0.100104, 0.257393" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0292912, 0.0293299, 0.0294645, 0.0296874, 0.0298398", \
            "0.0287802, 0.0288192, 0.0289556, 0.0291766, 0.0293208", \
            "0.0283308, 0.0283689, 0.0285028, 0.0287277, 0.0288968", \
            "0.0285359, 0.0285733, 0.0287057, 0.0289266, 0.0291325", \
            "0.0307153, 0.0307356, 0.0308492, 0.0310572, 0.0312555" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.028668, 0.0287358, 0.0289172, 0.0291165, 0.0292091", \
            "0.0282969, 0.0283642, 0.0285455, 0.0287405, 0.0288285", \
            "0.0279818, 0.0280483, 0.0282261, 0.0284227, 0.028524", \
            "0.0281948, 0.0282603, 0.0284357, 0.0286271, 0.0287501", \
            "0.0303754, 0.0304311, 0.0305972, 0.0307832, 0.0309107" \
          );
        }
      }
    }
  }
  cell (kb_ggf_180) {
    area : 19.9584;
    cell_leakage_power : 565.035;
    leakage_power () {
      when : "!A";
      value : 650.124;
    }
    leakage_power () {
      when : "A";
      value : 479.947;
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00550096;
      rise_capacitance : 0.00551821;
      fall_capacitance : 0.00548372;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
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
            "0.168784, 0.17931, 0.20112, 0.256035, 0.40647", \
            "0.176867, 0.187402, 0.209261, 0.264171, 0.41458", \
            "0.20242, 0.212959, 0.234833, 0.290024, 0.440806", \
            "0.256561, 0.267335, 0.289399, 0.344564, 0.495911", \
            "0.361171, 0.374145, 0.398749, 0.455137, 0.606172" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0207772, 0.0299026, 0.0543229, 0.129006, 0.346624", \
            "0.0208225, 0.0299189, 0.0544719, 0.129044, 0.346645", \
            "0.0208457, 0.0299862, 0.0544811, 0.129025, 0.346842", \
            "0.021798, 0.0308476, 0.0549625, 0.129296, 0.346695", \
            "0.0296359, 0.0389721, 0.0616047, 0.132465, 0.347942" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.168614, 0.178545, 0.198181, 0.243522, 0.362659", \
            "0.178666, 0.188591, 0.208242, 0.253587, 0.372708", \
            "0.207789, 0.217721, 0.237388, 0.28298, 0.402761", \
            "0.268339, 0.27842, 0.298272, 0.343938, 0.464233", \
            "0.38046, 0.391861, 0.413558, 0.460947, 0.581356" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0197354, 0.0272558, 0.0456778, 0.0991372, 0.256667", \
            "0.0197747, 0.0273372, 0.0457641, 0.0992507, 0.256695", \
            "0.0197668, 0.0272996, 0.0458521, 0.0994214, 0.256943", \
            "0.0204445, 0.0279388, 0.0462863, 0.0995402, 0.257131", \
            "0.0255022, 0.0332421, 0.0512874, 0.102987, 0.258522" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0145397, 0.014601, 0.0147643, 0.0149924, 0.0151067", \
            "0.0141439, 0.0142056, 0.01437, 0.0145937, 0.0147037", \
            "0.0139438, 0.0140046, 0.014167, 0.0143976, 0.0145328", \
            "0.0144432, 0.0144852, 0.0146229, 0.0148404, 0.0150217", \
            "0.0173344, 0.0172752, 0.0173088, 0.0174634, 0.0176496" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142355, 0.0143219, 0.0145194, 0.0147051, 0.0147685", \
            "0.0139381, 0.0140238, 0.01422, 0.0144012, 0.0144652", \
            "0.0137887, 0.0138732, 0.0140667, 0.0142543, 0.0143565", \
            "0.0143623, 0.0144294, 0.0146067, 0.0147954, 0.014912", \
            "0.0171351, 0.0171167, 0.0172225, 0.0174005, 0.0175236" \
          );
        }
      }
    }
  }
  cell (kb_biastap) {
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_fill_1) {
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_fill_2) {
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_fill_4) {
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (kb_endcap) {
    area : 19.9584;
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
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
}
