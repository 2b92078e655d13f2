/* written by python3 -m kobiasgen.liberty from build/char/central */
library (kobias_central_tt_zb) {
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
  operating_conditions (tt_zb) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_zb;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.2);
  voltage_map (VPW, 0);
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
    cell_leakage_power : 62.5293;
    leakage_power () {
      when : "!A";
      value : 40.945;
    }
    leakage_power () {
      when : "A";
      value : 84.1135;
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
      capacitance : 0.00365292;
      rise_capacitance : 0.00365292;
      fall_capacitance : 0.00365292;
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
            "0.0159042, 0.024176, 0.0452059, 0.104613, 0.2719", \
            "0.0273795, 0.0365968, 0.057667, 0.117269, 0.28474", \
            "0.0435146, 0.0613594, 0.0914418, 0.151791, 0.319175", \
            "0.0650081, 0.096733, 0.152714, 0.247398, 0.419419", \
            "0.0906507, 0.142825, 0.238929, 0.411252, 0.68759" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0112867, 0.0224999, 0.0523824, 0.138314, 0.381186", \
            "0.0164935, 0.0245232, 0.0524234, 0.138329, 0.381194", \
            "0.0329256, 0.0437673, 0.064206, 0.139239, 0.381385", \
            "0.0632034, 0.0837171, 0.118321, 0.179555, 0.385612", \
            "0.122212, 0.15802, 0.221461, 0.329108, 0.505637" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0141447, 0.0206024, 0.0370043, 0.0834525, 0.214352", \
            "0.0257169, 0.0337616, 0.0502713, 0.0968418, 0.22786", \
            "0.0426759, 0.0584523, 0.0847342, 0.133191, 0.264023", \
            "0.0675756, 0.0965901, 0.146683, 0.229804, 0.369387", \
            "0.102795, 0.15213, 0.241084, 0.396185, 0.639096" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00822957, 0.0164076, 0.0382054, 0.100874, 0.277994", \
            "0.0135185, 0.018867, 0.0383513, 0.100954, 0.278026", \
            "0.028528, 0.0370141, 0.0517387, 0.102893, 0.278259", \
            "0.058104, 0.0749166, 0.102188, 0.147547, 0.286345", \
            "0.117301, 0.148503, 0.20139, 0.286771, 0.419059" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00178658, 0.00195489, 0.00208718, 0.00215813, 0.0021867", \
            "0.00161014, 0.00171309, 0.00188517, 0.00205222, 0.00214269", \
            "0.00173381, 0.00171928, 0.00176317, 0.00190562, 0.00206069", \
            "0.00251781, 0.00233107, 0.00212455, 0.0019853, 0.00200667", \
            "0.00530774, 0.00481342, 0.00411431, 0.00330686, 0.00263963" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00197185, 0.00213169, 0.00224003, 0.00229311, 0.00231384", \
            "0.00175007, 0.00188307, 0.0020666, 0.00221177, 0.00228172", \
            "0.001833, 0.00183812, 0.00192014, 0.00208508, 0.00222022", \
            "0.00258637, 0.00240335, 0.00221654, 0.00212598, 0.00218082", \
            "0.00535278, 0.00484567, 0.0041314, 0.0033406, 0.00274365" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 500.234;
    leakage_power () {
      when : "!A";
      value : 327.559;
    }
    leakage_power () {
      when : "A";
      value : 672.909;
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
      capacitance : 0.02584;
      rise_capacitance : 0.02584;
      fall_capacitance : 0.02584;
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
            "0.0138501, 0.0221258, 0.0431274, 0.102507, 0.26978", \
            "0.0245778, 0.0346502, 0.0556764, 0.115228, 0.282652", \
            "0.0386134, 0.057972, 0.0892388, 0.1498, 0.317292", \
            "0.0569695, 0.0910063, 0.148946, 0.245107, 0.417569", \
            "0.0780436, 0.133685, 0.232744, 0.407371, 0.685213" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0091978, 0.0204057, 0.0502878, 0.136222, 0.379094", \
            "0.0154011, 0.0229827, 0.0503146, 0.136229, 0.379097", \
            "0.0303667, 0.0421739, 0.0629012, 0.137144, 0.379273", \
            "0.0583055, 0.0805097, 0.116469, 0.178306, 0.383277", \
            "0.113906, 0.152184, 0.217976, 0.327379, 0.504254" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0124755, 0.0189511, 0.0353385, 0.0817711, 0.212663", \
            "0.023263, 0.0320643, 0.048672, 0.0951989, 0.226178", \
            "0.0382582, 0.0554438, 0.0827933, 0.131601, 0.26233", \
            "0.0600587, 0.0913457, 0.143308, 0.227797, 0.367801", \
            "0.0906993, 0.14346, 0.235327, 0.392681, 0.637035" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00670832, 0.0149071, 0.0366828, 0.0993485, 0.27647", \
            "0.0125808, 0.0179233, 0.0369476, 0.0994363, 0.276504", \
            "0.0265973, 0.035863, 0.0510161, 0.101432, 0.276771", \
            "0.054104, 0.0724703, 0.100927, 0.146854, 0.285088", \
            "0.10996, 0.143774, 0.198639, 0.285379, 0.418434" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00991941, 0.0112851, 0.01229, 0.0128026, 0.0130036", \
            "0.00892459, 0.00964115, 0.010877, 0.0120666, 0.0127036", \
            "0.010214, 0.00995581, 0.01015, 0.0110896, 0.0121436", \
            "0.0168746, 0.0151191, 0.0132689, 0.0119665, 0.0119234", \
            "0.0397854, 0.0354066, 0.0294545, 0.0227511, 0.0172231" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0121587, 0.0135026, 0.014337, 0.0147226, 0.0148693", \
            "0.0108063, 0.0117687, 0.013115, 0.0141559, 0.0146467", \
            "0.0118331, 0.011717, 0.0121953, 0.0133106, 0.0142363", \
            "0.0182941, 0.0165515, 0.0148363, 0.0138923, 0.0140965", \
            "0.0410529, 0.0365564, 0.0304596, 0.0238615, 0.0188518" \
          );
        }
      }
    }
  }
  cell (kb_tspc_1) {
    area : 17.7408;
    cell_leakage_power : 36053;
    leakage_power () {
      when : "!CLK & !D";
      value : 84.0308;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 71.9032;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 95.027;
    }
    leakage_power () {
      when : "CLK & D";
      value : 143961;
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
      capacitance : 0.0022495;
      rise_capacitance : 0.00224979;
      fall_capacitance : 0.00224921;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0378125, 0.0501875, 0.105875", \
            "0.05225, 0.0914375, 0.124437", \
            "0.0873125, 0.138875, 0.138875" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0653125, 0.100375, 0.253", \
            "0.106562, 0.133375, 0.279813", \
            "0.154, 0.168437, 0.312813" \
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
            "0.0240625, 0.067375, 0.143687", \
            "0.01825, 0.059125, 0.116875", \
            "0.0405625, 0.0941875, 0.127187" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0267187, -0.0537187, -0.0145625", \
            "-0.0503437, -0.0722812, -0.0267187", \
            "-0.0672187, -0.0840937, -0.0385312" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00110358, 0.00091269, 0.000976588" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "4.37489e-05, 1.81688e-05, 1.86321e-05" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00219739, 0.00201619, 0.00362114" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00266474, 0.002513, 0.0038325" \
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
      capacitance : 0.00429221;
      rise_capacitance : 0.00429904;
      fall_capacitance : 0.00428538;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0516313, 0.138256, 0.302328" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0635938, 0.138875, 0.164656" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00107187, 0.0010016, 0.000951072" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.00100912, -0.000971641, -0.000948238" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00532607, 0.00493681, 0.00791661" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0035705, 0.00334883, 0.00544884" \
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
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0496338, 0.0596342, 0.0828363, 0.146645, 0.325736", \
            "0.0636326, 0.0739488, 0.0974305, 0.161355, 0.340485", \
            "0.0880219, 0.0992756, 0.123379, 0.187405, 0.366561", \
            "0.124059, 0.137213, 0.162859, 0.227758, 0.407154", \
            "0.174633, 0.19336, 0.224475, 0.291293, 0.471093" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0167366, 0.0280893, 0.0588941, 0.150168, 0.409915", \
            "0.0177702, 0.0289585, 0.0594073, 0.150427, 0.410133", \
            "0.0198745, 0.0307125, 0.0602322, 0.150548, 0.410193", \
            "0.0240263, 0.0340413, 0.0620936, 0.151338, 0.410241", \
            "0.0379872, 0.0480504, 0.0717149, 0.154203, 0.410832" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0302705, 0.0521197, 0.107475, 0.265544, 0.713187", \
            "0.0431694, 0.0654287, 0.121872, 0.283088, 0.739645", \
            "0.0713705, 0.099305, 0.156646, 0.32049, 0.784544", \
            "0.10931, 0.163042, 0.249161, 0.418589, 0.88812", \
            "0.126404, 0.234278, 0.400001, 0.671404, 1.16178" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.024025, 0.0526602, 0.128791, 0.347627, 0.966198", \
            "0.0247989, 0.0539359, 0.13173, 0.355343, 0.987416", \
            "0.0380695, 0.0611756, 0.134245, 0.361746, 1.00525", \
            "0.0735701, 0.107634, 0.169561, 0.369163, 1.01793", \
            "0.153608, 0.21279, 0.311011, 0.485994, 1.03823" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00576355, 0.00587665, 0.00596548, 0.0060218, 0.00604854", \
            "0.0053915, 0.00550515, 0.00561714, 0.00569591, 0.00573274", \
            "0.0051099, 0.00524928, 0.00539958, 0.00551031, 0.00556139", \
            "0.00532249, 0.00546033, 0.00562813, 0.00576776, 0.00583651", \
            "0.00727863, 0.00738332, 0.00753353, 0.00769728, 0.00779276" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00262921, 0.00254941, 0.00249152, 0.00246415, 0.00245473", \
            "0.00254566, 0.00246762, 0.00241056, 0.00238395, 0.0023749", \
            "0.00250009, 0.00241611, 0.00235555, 0.00232733, 0.00231793", \
            "0.00253716, 0.00242232, 0.0023417, 0.00230346, 0.00229033", \
            "0.0026062, 0.0024024, 0.00225527, 0.00217884, 0.00214895" \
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
