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
      capacitance : 0.00365025;
      rise_capacitance : 0.00365025;
      fall_capacitance : 0.00365025;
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
            "0.00178655, 0.00195481, 0.0020871, 0.00215805, 0.00218662", \
            "0.0016101, 0.00171301, 0.00188509, 0.00205215, 0.00214262", \
            "0.00173377, 0.00171931, 0.00176309, 0.00190554, 0.00206061", \
            "0.00251777, 0.00233099, 0.00212457, 0.00198523, 0.0020066", \
            "0.0053077, 0.00481335, 0.00411423, 0.00330688, 0.00263955" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00197188, 0.00213172, 0.00224006, 0.00229315, 0.00231388", \
            "0.00175011, 0.0018831, 0.00206664, 0.00221181, 0.00228175", \
            "0.00183304, 0.00183815, 0.00192017, 0.00208512, 0.00222026", \
            "0.00258641, 0.00240338, 0.00221658, 0.00212602, 0.00218086", \
            "0.00535281, 0.0048457, 0.00413144, 0.00334064, 0.00274369" \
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
    area : 19.9584;
    cell_leakage_power : 689557;
    leakage_power () {
      when : "!CLK & !D";
      value : 135.808;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 111.843;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 1.74441e+06;
    }
    leakage_power () {
      when : "CLK & D";
      value : 1.01357e+06;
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
      capacitance : 0.00305196;
      rise_capacitance : 0.00305635;
      fall_capacitance : 0.00304758;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0429688, 0.0615313, 0.0883437", \
            "0.0904062, 0.104844, 0.106906", \
            "0.144031, 0.156406, 0.117219" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.207969, 0.218281, 0.513219", \
            "0.212094, 0.240969, 0.531781", \
            "0.245094, 0.269844, 0.537969" \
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
            "0.0257812, 0.0773438, 0.188719", \
            "0.0123125, 0.0670312, 0.166031", \
            "0.0405625, 0.100031, 0.178406" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0421875, -0.0826875, -0.177187", \
            "-0.0556875, -0.0928125, -0.172125", \
            "-0.0590625, -0.0928125, -0.16875" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000839877, 0.000326018, -0.00127885" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-3.47801e-05, -0.000339517, -0.0025702" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00223121, 0.00174208, 0.00236799" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00434583, 0.00387472, 0.00319008" \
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
      capacitance : 0.00588607;
      rise_capacitance : 0.00588611;
      fall_capacitance : 0.00588604;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.146094, 0.240969, 0.529719" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.211406, 0.281531, 0.663781" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000319931, 8.98918e-05, -0.00144384" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.00102696, -0.00121008, -0.00268133" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00575553, 0.00514648, 0.00700292" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00449729, 0.00415352, 0.00481775" \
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
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0509586, 0.0621491, 0.0891984, 0.164499, 0.375906", \
            "0.0640409, 0.0753684, 0.102616, 0.178059, 0.389528", \
            "0.0914631, 0.103591, 0.131398, 0.20707, 0.418647", \
            "0.134991, 0.149347, 0.178834, 0.255278, 0.466917", \
            "0.191317, 0.211468, 0.246341, 0.324577, 0.536896" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0189479, 0.0324856, 0.0688651, 0.174776, 0.474654", \
            "0.0193894, 0.0328237, 0.0690601, 0.174902, 0.474774", \
            "0.0212069, 0.0342433, 0.069799, 0.17512, 0.474966", \
            "0.0262805, 0.0381995, 0.0716212, 0.175643, 0.475149", \
            "0.0406849, 0.0526015, 0.0809271, 0.178124, 0.475459" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0345223, 0.0591716, 0.118381, 0.284185, 0.752041", \
            "0.0463839, 0.0713854, 0.1314, 0.299508, 0.773879", \
            "0.0727331, 0.102807, 0.16355, 0.333815, 0.814299", \
            "0.103633, 0.160535, 0.249114, 0.424603, 0.909623", \
            "0.0962071, 0.209083, 0.376784, 0.655533, 1.16306" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0271949, 0.0573625, 0.137305, 0.366876, 1.01567", \
            "0.0277221, 0.0583677, 0.139527, 0.372579, 1.03122", \
            "0.0401512, 0.0640872, 0.141487, 0.377823, 1.04573", \
            "0.0747429, 0.108147, 0.174523, 0.384131, 1.05598", \
            "0.153155, 0.208241, 0.3119, 0.502287, 1.07585" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00662684, 0.00663975, 0.00642347, 0.00555716, 0.00294349", \
            "0.00605741, 0.00607762, 0.00589299, 0.00505654, 0.00245616", \
            "0.00535201, 0.00540045, 0.00526443, 0.00447572, 0.00189908", \
            "0.00489181, 0.00493249, 0.0048111, 0.00406695, 0.00152388", \
            "0.00528833, 0.0052833, 0.00511671, 0.00439056, 0.00189617" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00219484, 0.00198649, 0.00156802, 0.000582403, -0.00207357", \
            "0.00206286, 0.00185782, 0.00144021, 0.000455051, -0.00220054", \
            "0.00187554, 0.00166578, 0.00124327, 0.000256162, -0.00240007", \
            "0.00152367, 0.00128091, 0.000832287, -0.000168191, -0.00282951", \
            "0.00067141, 0.000328063, -0.000207441, -0.00125908, -0.00394296" \
          );
        }
      }
    }
  }
  cell (kb_maj3_1) {
    area : 28.8288;
    cell_leakage_power : 269.228;
    leakage_power () {
      when : "!A & !B & !C";
      value : 268.432;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 269.386;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 308.714;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 223.057;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 289.05;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 176.801;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 271.372;
    }
    leakage_power () {
      when : "A & B & C";
      value : 347.013;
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
      capacitance : 0.00410793;
      rise_capacitance : 0.00409815;
      fall_capacitance : 0.00411771;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00378745;
      rise_capacitance : 0.00383938;
      fall_capacitance : 0.00373551;
      max_transition : 1;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00388864;
      rise_capacitance : 0.00385305;
      fall_capacitance : 0.00392423;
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
            "0.0788531, 0.0920753, 0.124403, 0.213756, 0.463572", \
            "0.0905437, 0.103762, 0.136143, 0.225549, 0.475374", \
            "0.118361, 0.131571, 0.164015, 0.253557, 0.503211", \
            "0.172381, 0.18631, 0.219335, 0.309315, 0.559037", \
            "0.252285, 0.268942, 0.304411, 0.394653, 0.644886" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0334227, 0.0495723, 0.0931848, 0.220458, 0.581266", \
            "0.0334711, 0.0496119, 0.0932285, 0.220482, 0.581277", \
            "0.0339431, 0.0498643, 0.0932995, 0.220545, 0.581405", \
            "0.0386802, 0.0536919, 0.0954852, 0.221343, 0.581569", \
            "0.0527117, 0.0663542, 0.103472, 0.22397, 0.582962" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0920091, 0.109735, 0.154248, 0.279855, 0.633713", \
            "0.104448, 0.122123, 0.166683, 0.292347, 0.646227", \
            "0.138432, 0.156032, 0.200645, 0.326468, 0.680075", \
            "0.205605, 0.223848, 0.268981, 0.395233, 0.749699", \
            "0.308019, 0.3285, 0.37541, 0.502032, 0.857222" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0313429, 0.0526219, 0.109841, 0.275484, 0.743917", \
            "0.0313865, 0.05266, 0.109871, 0.275515, 0.743925", \
            "0.031456, 0.0527115, 0.109909, 0.27558, 0.744044", \
            "0.0337966, 0.0544948, 0.110913, 0.275795, 0.744181", \
            "0.040999, 0.0607908, 0.114363, 0.277011, 0.745" \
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
            "0.00730248, 0.0073808, 0.00745553, 0.00751391, 0.0075683", \
            "0.00719101, 0.00726691, 0.00735039, 0.00741789, 0.00747529", \
            "0.00705767, 0.00712679, 0.00722339, 0.00731783, 0.00739527", \
            "0.00709786, 0.00714494, 0.00723218, 0.00734439, 0.00744916", \
            "0.00804567, 0.00804992, 0.00808663, 0.00817382, 0.00828091" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00940714, 0.00948675, 0.00955452, 0.00959098, 0.00961039", \
            "0.00926235, 0.00933431, 0.00940771, 0.00945374, 0.00947663", \
            "0.00918079, 0.00923836, 0.00931522, 0.0093858, 0.00943138", \
            "0.00940246, 0.00944843, 0.0095207, 0.00960637, 0.00967507", \
            "0.0106008, 0.0106312, 0.0106884, 0.0107727, 0.0108553" \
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
            "0.0782299, 0.0916284, 0.123917, 0.212959, 0.462447", \
            "0.0899931, 0.103384, 0.135707, 0.224786, 0.47428", \
            "0.117922, 0.131298, 0.163699, 0.25293, 0.50225", \
            "0.172909, 0.187263, 0.220459, 0.310237, 0.559814", \
            "0.254167, 0.272044, 0.308502, 0.398848, 0.648905" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0304696, 0.0462252, 0.089326, 0.216201, 0.576816", \
            "0.0305103, 0.046255, 0.0893573, 0.216242, 0.576826", \
            "0.0310417, 0.0465571, 0.0894343, 0.216248, 0.576937", \
            "0.0364124, 0.0509004, 0.091881, 0.217098, 0.577123", \
            "0.0516332, 0.0649515, 0.100863, 0.220006, 0.578436" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0888223, 0.106751, 0.151465, 0.277218, 0.631184", \
            "0.101311, 0.119197, 0.163916, 0.289671, 0.643638", \
            "0.135425, 0.15327, 0.198063, 0.324055, 0.677848", \
            "0.204299, 0.223235, 0.268767, 0.395082, 0.749742", \
            "0.309834, 0.332252, 0.380545, 0.507439, 0.86238" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0319194, 0.0530515, 0.110044, 0.275555, 0.743982", \
            "0.0319583, 0.0530836, 0.110089, 0.275576, 0.743973", \
            "0.0321002, 0.0531724, 0.110082, 0.275624, 0.744027", \
            "0.0361346, 0.0561227, 0.111505, 0.275871, 0.744222", \
            "0.0475866, 0.0657918, 0.116791, 0.27744, 0.744972" \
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
            "0.00790101, 0.00801109, 0.00811949, 0.00818947, 0.0082297", \
            "0.00780222, 0.00790911, 0.00802338, 0.00810045, 0.00814369", \
            "0.00765622, 0.00775035, 0.00787775, 0.00798662, 0.00805166", \
            "0.00766373, 0.00772325, 0.00783678, 0.00797576, 0.00808159", \
            "0.00857352, 0.00857558, 0.00862167, 0.00873493, 0.00886236" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0076793, 0.00776122, 0.00784369, 0.00790459, 0.0079484", \
            "0.00751754, 0.00759114, 0.00767137, 0.00773119, 0.00777113", \
            "0.00742941, 0.00748971, 0.00757103, 0.00764892, 0.00770468", \
            "0.00764197, 0.00768888, 0.00776387, 0.00785474, 0.00793057", \
            "0.00884322, 0.00886677, 0.00891912, 0.00900316, 0.00909001" \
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
            "0.075141, 0.088348, 0.120678, 0.210057, 0.459897", \
            "0.0862042, 0.0993984, 0.131768, 0.221184, 0.471039", \
            "0.116184, 0.129381, 0.161813, 0.251403, 0.501065", \
            "0.170441, 0.184268, 0.217159, 0.307335, 0.55714", \
            "0.249094, 0.265831, 0.300831, 0.390464, 0.640769" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0334381, 0.0495738, 0.0931932, 0.220464, 0.581268", \
            "0.033489, 0.0496224, 0.0932487, 0.220492, 0.581284", \
            "0.0342725, 0.050035, 0.093306, 0.220498, 0.581399", \
            "0.0398243, 0.0543785, 0.0959757, 0.221786, 0.581602", \
            "0.0555616, 0.0684005, 0.10409, 0.224057, 0.583675" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0868656, 0.104664, 0.149225, 0.274821, 0.628649", \
            "0.0990089, 0.116758, 0.161388, 0.287076, 0.640935", \
            "0.132093, 0.14981, 0.194526, 0.320332, 0.67399", \
            "0.192773, 0.211224, 0.256539, 0.382887, 0.737605", \
            "0.284706, 0.305589, 0.352975, 0.47971, 0.834725" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0316188, 0.0531494, 0.110521, 0.276196, 0.744646", \
            "0.0316586, 0.0531671, 0.110553, 0.276209, 0.744655", \
            "0.0317906, 0.0532548, 0.110593, 0.276243, 0.744724", \
            "0.0343406, 0.0552242, 0.111704, 0.276534, 0.74475", \
            "0.042071, 0.062019, 0.11539, 0.277603, 0.745558" \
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
            "0.0059736, 0.00604871, 0.00612424, 0.00618838, 0.00624685", \
            "0.00581534, 0.00588783, 0.00597349, 0.00604885, 0.00611284", \
            "0.00570487, 0.00576882, 0.00586658, 0.00597258, 0.0060638", \
            "0.0059639, 0.00600201, 0.00608045, 0.00619314, 0.0063037", \
            "0.00731397, 0.00730793, 0.00733109, 0.00740768, 0.00751346" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00960483, 0.00967629, 0.0097292, 0.00974994, 0.00975512", \
            "0.00940772, 0.00947108, 0.00953169, 0.00956424, 0.00957411", \
            "0.00932118, 0.00937505, 0.00944406, 0.0095028, 0.00953628", \
            "0.00956868, 0.00961214, 0.00967915, 0.0097543, 0.00980957", \
            "0.0108101, 0.0108383, 0.0108915, 0.0109677, 0.0110376" \
          );
        }
      }
    }
  }
  cell (kb_ggf_500) {
    area : 31.0464;
    cell_leakage_power : 462.541;
    leakage_power () {
      when : "!A";
      value : 481.438;
    }
    leakage_power () {
      when : "A";
      value : 443.643;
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
      capacitance : 0.00765509;
      rise_capacitance : 0.00767749;
      fall_capacitance : 0.00763269;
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
            "0.524313, 0.536466, 0.561071, 0.622545, 0.790565", \
            "0.530637, 0.542803, 0.567448, 0.628919, 0.796896", \
            "0.554947, 0.567118, 0.591773, 0.653447, 0.821965", \
            "0.619716, 0.631889, 0.656559, 0.71829, 0.887483", \
            "0.716264, 0.728746, 0.753738, 0.815607, 0.98465" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0245205, 0.0344083, 0.0612555, 0.143958, 0.385627", \
            "0.0245474, 0.0344867, 0.0613492, 0.143982, 0.38563", \
            "0.0245452, 0.03448, 0.0614031, 0.144129, 0.385833", \
            "0.0246062, 0.0345155, 0.0613612, 0.144104, 0.386009", \
            "0.025619, 0.0355303, 0.0622169, 0.144507, 0.386016" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.53096, 0.542225, 0.564126, 0.614472, 0.746543", \
            "0.539758, 0.551024, 0.572935, 0.623269, 0.755324", \
            "0.569916, 0.581185, 0.603116, 0.653665, 0.786286", \
            "0.659701, 0.670968, 0.692902, 0.743496, 0.877237", \
            "0.831442, 0.842733, 0.864672, 0.915216, 1.04867" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0225952, 0.0308249, 0.0511467, 0.110347, 0.284972", \
            "0.0226444, 0.0308713, 0.0512989, 0.110418, 0.284978", \
            "0.0226238, 0.0308894, 0.0512687, 0.110523, 0.285226", \
            "0.0226336, 0.0308874, 0.0512541, 0.110455, 0.285388", \
            "0.0227653, 0.0309902, 0.0512886, 0.110648, 0.28538" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0284633, 0.0285353, 0.0286964, 0.0289335, 0.0290878", \
            "0.0279908, 0.0280627, 0.0282249, 0.0284596, 0.0286068", \
            "0.0274816, 0.0275528, 0.0277124, 0.027947, 0.0281019", \
            "0.0272931, 0.0273636, 0.0275219, 0.027752, 0.0279198", \
            "0.0283348, 0.0283966, 0.0285446, 0.0287671, 0.0289335" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0276839, 0.0277909, 0.0279987, 0.0282042, 0.0282904", \
            "0.0273432, 0.0274495, 0.0276561, 0.027857, 0.0279391", \
            "0.0269896, 0.0270949, 0.0272983, 0.0274978, 0.0275868", \
            "0.0268392, 0.0269439, 0.0271451, 0.0273402, 0.0274375", \
            "0.0278483, 0.0279501, 0.0281469, 0.0283363, 0.0284352" \
          );
        }
      }
    }
  }
  cell (kb_ggf_180) {
    area : 19.9584;
    cell_leakage_power : 191.74;
    leakage_power () {
      when : "!A";
      value : 210.637;
    }
    leakage_power () {
      when : "A";
      value : 172.842;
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
      capacitance : 0.00537372;
      rise_capacitance : 0.00539565;
      fall_capacitance : 0.00535178;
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
            "0.190387, 0.202243, 0.226613, 0.287905, 0.455806", \
            "0.199049, 0.210908, 0.235297, 0.296568, 0.46445", \
            "0.226539, 0.238404, 0.262806, 0.324267, 0.492418", \
            "0.286916, 0.298863, 0.323273, 0.384717, 0.553148", \
            "0.409393, 0.423955, 0.451183, 0.513874, 0.682265" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0231855, 0.0332531, 0.0604698, 0.143596, 0.3856", \
            "0.0232041, 0.033344, 0.0606036, 0.14364, 0.385611", \
            "0.0232172, 0.0333383, 0.0606014, 0.143667, 0.385757", \
            "0.0237173, 0.0336826, 0.0607346, 0.143801, 0.385997", \
            "0.032754, 0.0427558, 0.0678758, 0.147104, 0.386711" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.189984, 0.201134, 0.222879, 0.272998, 0.404957", \
            "0.200714, 0.211857, 0.233597, 0.283693, 0.415645", \
            "0.232669, 0.243815, 0.265585, 0.315882, 0.448299", \
            "0.303908, 0.31505, 0.336827, 0.387139, 0.519737", \
            "0.442427, 0.455213, 0.479076, 0.531227, 0.664511" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0219551, 0.0302146, 0.0506373, 0.110027, 0.284919", \
            "0.0219878, 0.0302618, 0.0507774, 0.110087, 0.284929", \
            "0.0219817, 0.0302988, 0.0507676, 0.110184, 0.285086", \
            "0.0221244, 0.0303955, 0.050876, 0.110265, 0.28533", \
            "0.0279171, 0.0363366, 0.0562511, 0.113754, 0.286847" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142616, 0.0143521, 0.0145376, 0.0147764, 0.0148899", \
            "0.0138733, 0.0139637, 0.0141496, 0.0143844, 0.0144939", \
            "0.0135355, 0.0136251, 0.0138087, 0.0140446, 0.014177", \
            "0.0136292, 0.0137086, 0.0138773, 0.0141064, 0.014261", \
            "0.0149586, 0.0149653, 0.0150542, 0.0152435, 0.0154295" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0138697, 0.0139919, 0.0142124, 0.0144015, 0.0144569", \
            "0.0135794, 0.0137008, 0.0139195, 0.0141045, 0.0141611", \
            "0.0133137, 0.0134339, 0.0136497, 0.0138389, 0.0139242", \
            "0.0134495, 0.013561, 0.0137672, 0.0139554, 0.014053", \
            "0.0147696, 0.014822, 0.0149798, 0.0151796, 0.0152998" \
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
