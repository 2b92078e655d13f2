/* written by python3 -m kobiasgen.liberty from build/char/central */
library (kobias_central_ss_fb) {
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
    cell_leakage_power : 1688.32;
    leakage_power () {
      when : "!A";
      value : 1161.74;
    }
    leakage_power () {
      when : "A";
      value : 2214.89;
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
      capacitance : 0.00355758;
      rise_capacitance : 0.00355758;
      fall_capacitance : 0.00355758;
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
            "0.020981, 0.0322176, 0.0609603, 0.142457, 0.372148", \
            "0.0330145, 0.0441311, 0.0730815, 0.154856, 0.384741", \
            "0.0525515, 0.0725675, 0.10678, 0.188607, 0.418482", \
            "0.078749, 0.114836, 0.178567, 0.286893, 0.516907", \
            "0.109886, 0.169843, 0.28051, 0.478211, 0.795164" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0161386, 0.0313792, 0.0720216, 0.188865, 0.519083", \
            "0.0192225, 0.0319657, 0.0720552, 0.188889, 0.519101", \
            "0.037939, 0.050296, 0.0791766, 0.188972, 0.519195", \
            "0.072802, 0.0958422, 0.135218, 0.216904, 0.519269", \
            "0.139374, 0.180163, 0.2525, 0.375566, 0.606954" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0192997, 0.0287975, 0.053151, 0.122322, 0.317366", \
            "0.0315992, 0.0413082, 0.0658944, 0.13527, 0.330453", \
            "0.0522284, 0.0702879, 0.101079, 0.170446, 0.365492", \
            "0.0835757, 0.116558, 0.174352, 0.272136, 0.46776", \
            "0.130149, 0.18635, 0.288586, 0.468512, 0.754881" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0127208, 0.0247827, 0.0569323, 0.149371, 0.410614", \
            "0.0159084, 0.0255652, 0.0569568, 0.149394, 0.410635", \
            "0.0333896, 0.0434761, 0.0649631, 0.149512, 0.410715", \
            "0.0675695, 0.0870146, 0.11942, 0.180659, 0.411928", \
            "0.134911, 0.171254, 0.232948, 0.334343, 0.508135" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00162988, 0.00174126, 0.00182252, 0.00186426, 0.00188043", \
            "0.00146072, 0.00155548, 0.00168947, 0.0018002, 0.00185437", \
            "0.00152535, 0.00152844, 0.00158371, 0.00170254, 0.00180522", \
            "0.00210153, 0.00197117, 0.00182827, 0.0017457, 0.00177477", \
            "0.00419872, 0.00383838, 0.00332311, 0.00271974, 0.00223251" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00172946, 0.00182984, 0.00189803, 0.00193166, 0.00194463", \
            "0.00153802, 0.00164756, 0.00178165, 0.00187916, 0.00192416", \
            "0.00157717, 0.00159356, 0.00167143, 0.00179611, 0.00188597", \
            "0.00215598, 0.00202849, 0.00189494, 0.0018366, 0.00187321", \
            "0.00428278, 0.0039336, 0.00341617, 0.00280864, 0.00233941" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 13117.1;
    leakage_power () {
      when : "!A";
      value : 8990.77;
    }
    leakage_power () {
      when : "A";
      value : 17243.5;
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
      capacitance : 0.0250986;
      rise_capacitance : 0.0250986;
      fall_capacitance : 0.0250986;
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
            "0.0177528, 0.0290417, 0.0577701, 0.13924, 0.368916", \
            "0.0293456, 0.041088, 0.0699772, 0.151684, 0.381526", \
            "0.0461564, 0.0681112, 0.103798, 0.185536, 0.415411", \
            "0.0681655, 0.107251, 0.173592, 0.283808, 0.51379", \
            "0.0932166, 0.15766, 0.272253, 0.473075, 0.792046" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0128841, 0.028132, 0.06876, 0.185605, 0.515823", \
            "0.0173347, 0.0291876, 0.0687955, 0.185651, 0.515837", \
            "0.0347139, 0.0482155, 0.0767462, 0.185646, 0.515985", \
            "0.0665702, 0.0917921, 0.132884, 0.214699, 0.516101", \
            "0.128552, 0.172757, 0.247945, 0.373111, 0.604618" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0164626, 0.0260249, 0.0503717, 0.119527, 0.314561", \
            "0.0282571, 0.0386498, 0.0631908, 0.132501, 0.327661", \
            "0.0463725, 0.0662133, 0.0984158, 0.167746, 0.362718", \
            "0.0736689, 0.109563, 0.169802, 0.269314, 0.465091", \
            "0.114198, 0.174812, 0.280875, 0.463725, 0.751966" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.01015, 0.0222218, 0.0543615, 0.146794, 0.408039", \
            "0.014662, 0.0234966, 0.0543737, 0.146827, 0.40806", \
            "0.030895, 0.0419539, 0.0632934, 0.14687, 0.408108", \
            "0.0624344, 0.0838456, 0.117629, 0.179112, 0.409489", \
            "0.125326, 0.164981, 0.22932, 0.332547, 0.506799" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00889768, 0.0098693, 0.0105067, 0.0108098, 0.0109234", \
            "0.00789733, 0.00858565, 0.00957128, 0.0103654, 0.0107469", \
            "0.00872583, 0.00862475, 0.00892708, 0.00971921, 0.0104217", \
            "0.0136907, 0.0124288, 0.0111046, 0.0102667, 0.0103193", \
            "0.0309967, 0.0277485, 0.0233159, 0.018265, 0.0141735" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0104312, 0.0113439, 0.0118874, 0.0121343, 0.012226", \
            "0.00922616, 0.0100565, 0.0110652, 0.0117699, 0.012085", \
            "0.00991531, 0.00990649, 0.0103797, 0.0112241, 0.0118349", \
            "0.0149352, 0.0136924, 0.0124229, 0.0117546, 0.0118591", \
            "0.0324548, 0.0293261, 0.0248782, 0.0197707, 0.015797" \
          );
        }
      }
    }
  }
  cell (kb_tspc_1) {
    area : 19.9584;
    cell_leakage_power : 11096.5;
    leakage_power () {
      when : "!CLK & !D";
      value : 3222.21;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 3853.72;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 3983.23;
    }
    leakage_power () {
      when : "CLK & D";
      value : 33326.7;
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
      capacitance : 0.00295031;
      rise_capacitance : 0.00296208;
      fall_capacitance : 0.00293855;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0653125, 0.083875, 0.102438", \
            "0.116875, 0.131312, 0.127188", \
            "0.180812, 0.193188, 0.14575" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.281875, 0.300438, 0.552063", \
            "0.300437, 0.319, 0.616", \
            "0.3355, 0.333438, 0.622188" \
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
            "0.0378125, 0.0935, 0.227563", \
            "0.01825, 0.077, 0.202813", \
            "0.0543125, 0.107937, 0.211062" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0520313, -0.0908438, -0.168469", \
            "-0.0655313, -0.100969, -0.158344", \
            "-0.0689063, -0.0992813, -0.151594" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00109142, 0.00082548, 0.000702441" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000228332, 0.000214349, 0.000212022" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00222892, 0.0019136, 0.00357107" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00371235, 0.00365971, 0.00486098" \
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
      capacitance : 0.00579472;
      rise_capacitance : 0.00579441;
      fall_capacitance : 0.00579503;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.22, 0.31075, 0.6655" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.28875, 0.350625, 0.805406" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000746655, 0.000714009, 0.000683113" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.000667506, -0.000676811, -0.000666319" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00522325, 0.00492498, 0.00753153" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00389428, 0.00374706, 0.00535539" \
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
            "0.0696408, 0.0842723, 0.11939, 0.216535, 0.487674", \
            "0.0824905, 0.0972593, 0.132568, 0.229829, 0.5008", \
            "0.11251, 0.127863, 0.163632, 0.261187, 0.532128", \
            "0.163974, 0.181979, 0.219792, 0.318273, 0.589504", \
            "0.23275, 0.257419, 0.301299, 0.402308, 0.675476" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0258777, 0.0432521, 0.090085, 0.226969, 0.61499", \
            "0.0262794, 0.0435799, 0.0902758, 0.227085, 0.615099", \
            "0.0283199, 0.0448684, 0.0908124, 0.227312, 0.6153", \
            "0.0340037, 0.0495929, 0.0932616, 0.227915, 0.615502", \
            "0.0513144, 0.0658819, 0.103541, 0.23079, 0.616021" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0490175, 0.0867653, 0.177218, 0.428237, 1.13582", \
            "0.0603457, 0.0986078, 0.190255, 0.444494, 1.16102", \
            "0.0890055, 0.128907, 0.221872, 0.479668, 1.20609", \
            "0.127095, 0.197357, 0.307807, 0.568402, 1.30294", \
            "0.121384, 0.259684, 0.466806, 0.808121, 1.54857" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0430207, 0.0886102, 0.209358, 0.555944, 1.53626", \
            "0.0437234, 0.0899875, 0.212434, 0.563811, 1.55739", \
            "0.0532944, 0.0927237, 0.215657, 0.572339, 1.5807", \
            "0.0980212, 0.137716, 0.234884, 0.578411, 1.59906", \
            "0.200988, 0.261698, 0.384689, 0.656196, 1.60885" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00605591, 0.00615308, 0.00622787, 0.00620905, 0.00579986", \
            "0.00574468, 0.0058456, 0.00593781, 0.00593354, 0.00550026", \
            "0.00532237, 0.00544192, 0.00556964, 0.0056032, 0.00516424", \
            "0.00524926, 0.00536192, 0.00550497, 0.00559183, 0.00521296", \
            "0.00644779, 0.00650769, 0.00661285, 0.00673739, 0.00653979" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00228301, 0.0022602, 0.00219716, 0.00214994, 0.00212683", \
            "0.00222237, 0.00220262, 0.00214156, 0.00209623, 0.00207671", \
            "0.00217045, 0.00215009, 0.00208899, 0.00204426, 0.00202868", \
            "0.00217648, 0.00213695, 0.002064, 0.00201328, 0.00199809", \
            "0.00233318, 0.00222584, 0.00210057, 0.0020171, 0.0019905" \
          );
        }
      }
    }
  }
  cell (kb_maj3_1) {
    area : 28.8288;
    cell_leakage_power : 6516.1;
    leakage_power () {
      when : "!A & !B & !C";
      value : 6346.05;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 6858.18;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 7008.78;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 5713.9;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 6942.02;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 5582.15;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 5850.93;
    }
    leakage_power () {
      when : "A & B & C";
      value : 7826.78;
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
      capacitance : 0.00402874;
      rise_capacitance : 0.00400931;
      fall_capacitance : 0.00404818;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.0036837;
      rise_capacitance : 0.00372341;
      fall_capacitance : 0.003644;
      max_transition : 1;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00381268;
      rise_capacitance : 0.00377314;
      fall_capacitance : 0.00385221;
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
            "0.111479, 0.129516, 0.173741, 0.29597, 0.63762", \
            "0.123282, 0.141335, 0.185611, 0.307875, 0.64953", \
            "0.15151, 0.169542, 0.213893, 0.336285, 0.677901", \
            "0.213765, 0.232429, 0.277382, 0.400034, 0.742003", \
            "0.31122, 0.332528, 0.37976, 0.503044, 0.845401" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0472144, 0.0691113, 0.128231, 0.300896, 0.790538", \
            "0.047225, 0.0691533, 0.12825, 0.300913, 0.790546", \
            "0.0473379, 0.0692105, 0.128272, 0.300928, 0.790638", \
            "0.0518791, 0.072816, 0.130272, 0.301421, 0.790702", \
            "0.0665473, 0.0856512, 0.138236, 0.304469, 0.792084" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.128146, 0.153325, 0.217228, 0.397959, 0.907147", \
            "0.140151, 0.165308, 0.229246, 0.410002, 0.919203", \
            "0.174091, 0.199138, 0.26314, 0.444264, 0.953802", \
            "0.250886, 0.276394, 0.340744, 0.522, 1.03223", \
            "0.369738, 0.397291, 0.463047, 0.644918, 1.15531" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0464971, 0.0770618, 0.159229, 0.396805, 1.06852", \
            "0.0465114, 0.0770898, 0.15924, 0.396825, 1.06853", \
            "0.0465639, 0.077123, 0.159273, 0.396879, 1.06862", \
            "0.0484811, 0.0786072, 0.159859, 0.396887, 1.06869", \
            "0.0558891, 0.0845164, 0.163016, 0.398412, 1.06927" \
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
            "0.00609299, 0.0061515, 0.00621516, 0.00627224, 0.00632442", \
            "0.00601639, 0.00607551, 0.00614455, 0.00620596, 0.00625914", \
            "0.00592567, 0.00597945, 0.00605502, 0.00613187, 0.00619838", \
            "0.00595914, 0.00599775, 0.00606741, 0.00615563, 0.0062352", \
            "0.00671931, 0.00672334, 0.00675215, 0.00681937, 0.00690006" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00782633, 0.00788454, 0.0079391, 0.00797238, 0.00799046", \
            "0.0077229, 0.0077792, 0.00783745, 0.00787481, 0.00789377", \
            "0.00765361, 0.00769942, 0.0077591, 0.00781118, 0.00784284", \
            "0.00779829, 0.00783536, 0.00789312, 0.00795918, 0.00800876", \
            "0.00869646, 0.00872052, 0.00876601, 0.00883182, 0.00889342" \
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
            "0.110646, 0.128873, 0.173001, 0.294762, 0.635929", \
            "0.122559, 0.140793, 0.184953, 0.30673, 0.647896", \
            "0.150817, 0.169015, 0.213245, 0.33518, 0.676352", \
            "0.213984, 0.233039, 0.278052, 0.400335, 0.741895", \
            "0.313144, 0.335676, 0.383797, 0.507006, 0.849003" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0431779, 0.0645706, 0.122963, 0.295045, 0.784361", \
            "0.0432217, 0.0646088, 0.123009, 0.295074, 0.78437", \
            "0.0433922, 0.0647073, 0.123031, 0.2951, 0.78447", \
            "0.0484832, 0.0686953, 0.125168, 0.295522, 0.784547", \
            "0.0647172, 0.0832174, 0.134245, 0.298858, 0.785865" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.123752, 0.149194, 0.213355, 0.394294, 0.903649", \
            "0.135829, 0.161247, 0.225396, 0.406316, 0.915655", \
            "0.169815, 0.195149, 0.259357, 0.440486, 0.949907", \
            "0.248195, 0.274287, 0.338973, 0.520347, 1.03039", \
            "0.371087, 0.400399, 0.467322, 0.649301, 1.15958" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0473031, 0.0776454, 0.159499, 0.396922, 1.06864", \
            "0.0473296, 0.077653, 0.159509, 0.396922, 1.06862", \
            "0.0473843, 0.0777008, 0.159524, 0.396935, 1.06865", \
            "0.0506653, 0.0799851, 0.160364, 0.397017, 1.06875", \
            "0.0626063, 0.0893697, 0.165119, 0.398631, 1.06922" \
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
            "0.00666127, 0.00673777, 0.00681947, 0.006878, 0.00691259", \
            "0.00659491, 0.00667129, 0.00675649, 0.00681783, 0.00685332", \
            "0.006497, 0.00656633, 0.00665835, 0.00673665, 0.00678356", \
            "0.00650404, 0.00655114, 0.00663687, 0.00673657, 0.00680837", \
            "0.00723113, 0.00723289, 0.00726723, 0.0073491, 0.00743718" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00636273, 0.00642378, 0.00649027, 0.00654298, 0.00658068", \
            "0.00623634, 0.00629401, 0.00635925, 0.00641054, 0.006446", \
            "0.00615691, 0.00620515, 0.00626958, 0.00633044, 0.00637439", \
            "0.00629199, 0.00632993, 0.00639053, 0.00646259, 0.00652175", \
            "0.00719394, 0.00721177, 0.00725283, 0.00731889, 0.00738653" \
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
            "0.106335, 0.124353, 0.168582, 0.290842, 0.63252", \
            "0.11663, 0.134655, 0.17891, 0.301174, 0.642858", \
            "0.146837, 0.164844, 0.20919, 0.331571, 0.673076", \
            "0.211288, 0.229883, 0.274861, 0.397626, 0.739573", \
            "0.309103, 0.330334, 0.37694, 0.499724, 0.842504" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0472233, 0.0691258, 0.128244, 0.300906, 0.790543", \
            "0.0472398, 0.0691662, 0.128287, 0.300923, 0.790551", \
            "0.0474589, 0.0692646, 0.128308, 0.300979, 0.790657", \
            "0.0528861, 0.0735189, 0.130859, 0.301683, 0.79073", \
            "0.069449, 0.0875039, 0.138672, 0.304849, 0.792807" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.121002, 0.146259, 0.210195, 0.390877, 0.899998", \
            "0.132654, 0.157881, 0.221861, 0.40259, 0.91173", \
            "0.166148, 0.191309, 0.255421, 0.43652, 0.945652", \
            "0.236157, 0.261881, 0.32653, 0.507812, 1.01788", \
            "0.342458, 0.370428, 0.436618, 0.618511, 1.12882" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0468416, 0.0777031, 0.160042, 0.397649, 1.06939", \
            "0.046853, 0.0777111, 0.160078, 0.397667, 1.0694", \
            "0.0469165, 0.0777462, 0.160063, 0.397704, 1.06945", \
            "0.0491637, 0.0795057, 0.160825, 0.397747, 1.06953", \
            "0.0570821, 0.08585, 0.164109, 0.399051, 1.07002" \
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
            "0.00507404, 0.00513039, 0.00519448, 0.00525549, 0.00531093", \
            "0.00496457, 0.005021, 0.00509016, 0.0051555, 0.00521265", \
            "0.00488547, 0.00493657, 0.00501362, 0.0050973, 0.00517189", \
            "0.00508424, 0.00511624, 0.00517997, 0.00526906, 0.0053537", \
            "0.00615594, 0.00615155, 0.00616918, 0.00622739, 0.00630657" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00791778, 0.00796842, 0.00800961, 0.00802806, 0.00803233", \
            "0.00777771, 0.00782607, 0.00787186, 0.00789542, 0.00790129", \
            "0.00769548, 0.00773655, 0.00778784, 0.0078286, 0.00784857", \
            "0.00786103, 0.0078951, 0.00794699, 0.00800265, 0.00803973", \
            "0.00879416, 0.00881564, 0.00885663, 0.00891418, 0.00896386" \
          );
        }
      }
    }
  }
  cell (kb_ggf_500) {
    area : 31.0464;
    cell_leakage_power : 10386.8;
    leakage_power () {
      when : "!A";
      value : 11016.3;
    }
    leakage_power () {
      when : "A";
      value : 9757.3;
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
      capacitance : 0.00757277;
      rise_capacitance : 0.00758907;
      fall_capacitance : 0.00755646;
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
            "0.757865, 0.77458, 0.808511, 0.892974, 1.12373", \
            "0.762447, 0.779169, 0.813124, 0.897574, 1.12829", \
            "0.784268, 0.800996, 0.834962, 0.919555, 1.15066", \
            "0.859653, 0.876382, 0.910353, 0.99496, 1.22684", \
            "0.999242, 1.01598, 1.04994, 1.13457, 1.36634" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0348867, 0.0483648, 0.0846544, 0.196724, 0.525184", \
            "0.03492, 0.0484194, 0.0847756, 0.196767, 0.525197", \
            "0.0349497, 0.0484459, 0.0847847, 0.19677, 0.525227", \
            "0.034973, 0.0484821, 0.0847859, 0.196824, 0.525373", \
            "0.034994, 0.0484998, 0.0847473, 0.196835, 0.525376" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.752056, 0.767885, 0.79948, 0.873682, 1.07022", \
            "0.760151, 0.775979, 0.807571, 0.881755, 1.07827", \
            "0.787642, 0.803468, 0.835073, 0.909373, 1.10623", \
            "0.873934, 0.889761, 0.921372, 0.995709, 1.1934", \
            "1.04825, 1.06407, 1.09568, 1.17001, 1.36765" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.032413, 0.0443644, 0.0741207, 0.161565, 0.419533", \
            "0.0324442, 0.0444236, 0.0741797, 0.161633, 0.419545", \
            "0.032455, 0.0444278, 0.0741791, 0.16164, 0.419638", \
            "0.0324679, 0.0444174, 0.0741916, 0.161631, 0.419851", \
            "0.0324813, 0.0444567, 0.07426, 0.161711, 0.419805" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.02332, 0.0233602, 0.0234702, 0.023643, 0.0237612", \
            "0.0229939, 0.0230338, 0.0231443, 0.0233152, 0.0234277", \
            "0.0226208, 0.0226599, 0.0227684, 0.0229381, 0.0230545", \
            "0.0224771, 0.0225157, 0.0226228, 0.0227888, 0.0229109", \
            "0.0234044, 0.0234422, 0.0235477, 0.0237098, 0.0238249" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0227984, 0.0228574, 0.0229978, 0.0231592, 0.0232406", \
            "0.0225908, 0.0226493, 0.0227892, 0.0229476, 0.023026", \
            "0.0223428, 0.0224003, 0.0225375, 0.0226941, 0.0227769", \
            "0.0222219, 0.0222788, 0.0224138, 0.0225664, 0.0226588", \
            "0.0230628, 0.0231184, 0.0232512, 0.0233985, 0.0234808" \
          );
        }
      }
    }
  }
  cell (kb_ggf_180) {
    area : 19.9584;
    cell_leakage_power : 5472.12;
    leakage_power () {
      when : "!A";
      value : 6101.64;
    }
    leakage_power () {
      when : "A";
      value : 4842.6;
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
      capacitance : 0.00529546;
      rise_capacitance : 0.00531191;
      fall_capacitance : 0.00527901;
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
            "0.271655, 0.287961, 0.321551, 0.405772, 0.636389", \
            "0.278869, 0.295175, 0.328776, 0.412972, 0.643553", \
            "0.306165, 0.322473, 0.356087, 0.440419, 0.67136", \
            "0.376786, 0.393104, 0.426717, 0.511019, 0.742499", \
            "0.528161, 0.546441, 0.58212, 0.667358, 0.898606" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0330587, 0.0467731, 0.0835504, 0.196228, 0.525142", \
            "0.0330761, 0.0468131, 0.0836329, 0.196238, 0.525154", \
            "0.0330989, 0.0468155, 0.0836113, 0.196349, 0.525168", \
            "0.0331548, 0.0468737, 0.0836739, 0.196318, 0.525315", \
            "0.0401925, 0.0537867, 0.0889173, 0.19865, 0.525625" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.264305, 0.279928, 0.31126, 0.385094, 0.581455", \
            "0.274063, 0.289679, 0.320996, 0.394801, 0.591152", \
            "0.303982, 0.319593, 0.350925, 0.424852, 0.621443", \
            "0.37373, 0.389346, 0.420676, 0.494627, 0.69199", \
            "0.509441, 0.526514, 0.559735, 0.635254, 0.832806" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0312617, 0.0432982, 0.0732318, 0.161008, 0.419435", \
            "0.0312842, 0.0433373, 0.0733274, 0.161072, 0.419445", \
            "0.0312846, 0.0433532, 0.0733096, 0.161146, 0.41951", \
            "0.0313439, 0.0433847, 0.0733373, 0.161188, 0.419698", \
            "0.0368129, 0.0489575, 0.0782522, 0.164156, 0.420591" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0117368, 0.0117925, 0.0119224, 0.0120984, 0.0121873", \
            "0.01145, 0.0115054, 0.0116357, 0.0118094, 0.0118961", \
            "0.0112149, 0.0112697, 0.0113978, 0.0115704, 0.0116635", \
            "0.0113692, 0.0114224, 0.0115472, 0.0117135, 0.0118108", \
            "0.0125626, 0.0125729, 0.0126495, 0.0127964, 0.0129185" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0114795, 0.0115539, 0.0117088, 0.0118601, 0.0119163", \
            "0.0112857, 0.0113594, 0.0115133, 0.0116621, 0.0117187", \
            "0.0110935, 0.0111661, 0.0113168, 0.0114652, 0.0115328", \
            "0.011219, 0.0112894, 0.0114356, 0.0115788, 0.0116495", \
            "0.0123898, 0.0124187, 0.0125288, 0.0126743, 0.0127621" \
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
