/* written by python3 -m kobiasgen.liberty from build/char/plain */
library (kobias_plain_tt_zb) {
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.0036444;
      rise_capacitance : 0.0036444;
      fall_capacitance : 0.0036444;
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
            "0.0158905, 0.0241631, 0.0451934, 0.104601, 0.271887", \
            "0.027361, 0.0365839, 0.0576546, 0.117256, 0.284728", \
            "0.0434794, 0.0613359, 0.0914274, 0.151779, 0.319163", \
            "0.0649459, 0.0966894, 0.152688, 0.247383, 0.419407", \
            "0.0905531, 0.142753, 0.238881, 0.411224, 0.687574" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0112686, 0.0224824, 0.0523646, 0.138296, 0.381168", \
            "0.0164823, 0.0245082, 0.052406, 0.138312, 0.381176", \
            "0.0329057, 0.0437514, 0.0641935, 0.139221, 0.381367", \
            "0.0631648, 0.0836895, 0.118304, 0.179543, 0.385595", \
            "0.122138, 0.157972, 0.221429, 0.329092, 0.505624" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0141339, 0.0205923, 0.0369946, 0.0834428, 0.214342", \
            "0.0257006, 0.0337515, 0.0502616, 0.096832, 0.227851", \
            "0.0426439, 0.0584311, 0.0847214, 0.133181, 0.264014", \
            "0.0675186, 0.0965506, 0.146659, 0.229791, 0.369377", \
            "0.1027, 0.152063, 0.24104, 0.39616, 0.639082" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00821738, 0.0163953, 0.0381921, 0.100861, 0.27798", \
            "0.0135094, 0.0188579, 0.0383387, 0.10094, 0.278013", \
            "0.0285094, 0.0370025, 0.0517298, 0.102881, 0.278246", \
            "0.0580694, 0.0748939, 0.102176, 0.147539, 0.286334", \
            "0.117238, 0.14846, 0.201365, 0.286757, 0.419052" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00178007, 0.00194862, 0.00208101, 0.00215196, 0.00218083", \
            "0.00160387, 0.00170682, 0.00187901, 0.00204606, 0.00213683", \
            "0.00172779, 0.00171322, 0.001757, 0.00189956, 0.00205383", \
            "0.00251214, 0.0023252, 0.00211858, 0.00197924, 0.00200081", \
            "0.00530266, 0.00480796, 0.00410854, 0.0033009, 0.00263377" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00197059, 0.00213072, 0.00223918, 0.00229229, 0.00231302", \
            "0.00174901, 0.00188207, 0.00206572, 0.00221094, 0.00228089", \
            "0.00183222, 0.00183726, 0.00191927, 0.00208424, 0.00221939", \
            "0.00258598, 0.00240272, 0.00221578, 0.00212516, 0.00218", \
            "0.005353, 0.00484548, 0.00413088, 0.00333987, 0.00274285" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.0258119;
      rise_capacitance : 0.0258119;
      fall_capacitance : 0.0258119;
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
            "0.0138358, 0.0221126, 0.0431147, 0.102494, 0.269767", \
            "0.0245564, 0.0346373, 0.0556635, 0.115215, 0.282641", \
            "0.038573, 0.0579462, 0.0892235, 0.149787, 0.31728", \
            "0.0569001, 0.09096, 0.148918, 0.245091, 0.417556", \
            "0.0779322, 0.133609, 0.232695, 0.407342, 0.685197" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00917962, 0.0203858, 0.0502699, 0.136204, 0.379076", \
            "0.0153868, 0.0229673, 0.0502972, 0.13621, 0.379096", \
            "0.0303416, 0.0421577, 0.0628891, 0.137128, 0.379254", \
            "0.0582606, 0.0804813, 0.116452, 0.178294, 0.383258", \
            "0.113826, 0.152129, 0.217943, 0.327362, 0.50424" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0124644, 0.0189408, 0.0353286, 0.0817612, 0.212653", \
            "0.0232445, 0.0320528, 0.0486621, 0.0951892, 0.226168", \
            "0.0382223, 0.055421, 0.0827798, 0.131591, 0.262321", \
            "0.0599944, 0.0913034, 0.143283, 0.227783, 0.367792", \
            "0.0905954, 0.143388, 0.235281, 0.392655, 0.637021" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00669607, 0.0148935, 0.0366697, 0.099335, 0.276457", \
            "0.0125715, 0.0179132, 0.0369355, 0.0994232, 0.27649", \
            "0.0265782, 0.0358516, 0.0510082, 0.101422, 0.276757", \
            "0.0540666, 0.0724474, 0.100913, 0.146846, 0.285069", \
            "0.109892, 0.14373, 0.198613, 0.285366, 0.418427" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00975403, 0.0111219, 0.0121282, 0.0126409, 0.0128438", \
            "0.00876151, 0.00947827, 0.0107142, 0.0119048, 0.0125438", \
            "0.0100532, 0.00979413, 0.00998816, 0.0109268, 0.0119838", \
            "0.016717, 0.0149592, 0.0131071, 0.0118047, 0.0117536", \
            "0.039633, 0.0352503, 0.0292957, 0.0225903, 0.0170533" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0122603, 0.0136069, 0.0144423, 0.0148281, 0.0149747", \
            "0.0109101, 0.0118729, 0.01322, 0.0142613, 0.0147522", \
            "0.0119393, 0.0118224, 0.0123004, 0.013416, 0.0143418", \
            "0.0184039, 0.0166589, 0.0149424, 0.0139978, 0.0142019", \
            "0.0411681, 0.0366676, 0.0305676, 0.0239678, 0.0189575" \
          );
        }
      }
    }
  }
  cell (kb_tspc_1_plain) {
    area : 19.9584;
    cell_leakage_power : 689552;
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
      value : 1.01355e+06;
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
      capacitance : 0.00304885;
      rise_capacitance : 0.00305321;
      fall_capacitance : 0.0030445;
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
            "0.144031, 0.156406, 0.115156" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.207969, 0.218281, 0.513562", \
            "0.210031, 0.240969, 0.532125", \
            "0.245094, 0.268125, 0.53625" \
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
            "0.0257812, 0.0773438, 0.186656", \
            "0.0123125, 0.0670313, 0.166031", \
            "0.0405625, 0.100031, 0.178406" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0421875, -0.0826875, -0.1755", \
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
            "0.000830292, 0.000317177, -0.00128749" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-3.7422e-05, -0.000341689, -0.00257214" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00222015, 0.00173145, 0.00235888" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00434345, 0.00387188, 0.00318918" \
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
      capacitance : 0.00587499;
      rise_capacitance : 0.00587503;
      fall_capacitance : 0.00587496;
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
            "0.209687, 0.279813, 0.663781" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000356428, 0.000126784, -0.00140683" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.00106321, -0.00124679, -0.00271825" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00578476, 0.00517351, 0.00703205" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00444237, 0.00409951, 0.0047662" \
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
            "0.0508541, 0.0620431, 0.0890909, 0.164391, 0.375797", \
            "0.0639344, 0.0752615, 0.102507, 0.17795, 0.389419", \
            "0.0913307, 0.10346, 0.131267, 0.206939, 0.418516", \
            "0.134779, 0.149137, 0.178623, 0.255066, 0.466705", \
            "0.190954, 0.211127, 0.245995, 0.324227, 0.536544" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0189101, 0.0324472, 0.0688305, 0.174744, 0.474623", \
            "0.0193504, 0.0327864, 0.0690256, 0.174872, 0.474744", \
            "0.021167, 0.034204, 0.0697665, 0.175091, 0.474937", \
            "0.0262386, 0.0381549, 0.0715799, 0.175615, 0.47512", \
            "0.0406682, 0.0525432, 0.0808686, 0.178095, 0.475434" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0344608, 0.0591214, 0.118323, 0.284103, 0.751894", \
            "0.0463239, 0.0713379, 0.131348, 0.299439, 0.773769", \
            "0.0726459, 0.102762, 0.163502, 0.333754, 0.81421", \
            "0.103463, 0.160452, 0.249062, 0.42455, 0.90955", \
            "0.0958627, 0.208898, 0.376683, 0.655477, 1.16301" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0271236, 0.0572914, 0.13723, 0.366789, 1.01555", \
            "0.0276511, 0.0583005, 0.139461, 0.372516, 1.03116", \
            "0.040095, 0.0640286, 0.141424, 0.377771, 1.04571", \
            "0.0746497, 0.108076, 0.174476, 0.384088, 1.05598", \
            "0.153008, 0.208129, 0.311832, 0.502264, 1.07587" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00664829, 0.00666153, 0.00644516, 0.00557887, 0.00296505", \
            "0.00607704, 0.00609767, 0.00591315, 0.00507682, 0.0024761", \
            "0.00537159, 0.00542035, 0.00528444, 0.00449585, 0.00191946", \
            "0.00491208, 0.00495328, 0.00483211, 0.00408797, 0.00154515", \
            "0.00531093, 0.00530643, 0.00514016, 0.00441403, 0.0019187" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00223231, 0.00202405, 0.00160544, 0.000619624, -0.0020363", \
            "0.00210036, 0.0018953, 0.00147756, 0.000492296, -0.00216324", \
            "0.00191313, 0.00170347, 0.00128072, 0.000293628, -0.00236266", \
            "0.00156162, 0.00131879, 0.000869848, -0.000130718, -0.00279209", \
            "0.000709858, 0.000366086, -0.000169788, -0.00122149, -0.00390542" \
          );
        }
      }
    }
  }
  cell (kb_maj3_1_plain) {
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00409496;
      rise_capacitance : 0.00408517;
      fall_capacitance : 0.00410474;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00378267;
      rise_capacitance : 0.0038346;
      fall_capacitance : 0.00373074;
      max_transition : 1;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00388245;
      rise_capacitance : 0.00384693;
      fall_capacitance : 0.00391798;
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
            "0.0786564, 0.0918816, 0.124209, 0.213561, 0.463376", \
            "0.090344, 0.103566, 0.135945, 0.225351, 0.475176", \
            "0.11815, 0.131363, 0.163806, 0.253349, 0.503004", \
            "0.172086, 0.186019, 0.219045, 0.309022, 0.558739", \
            "0.251826, 0.268495, 0.303968, 0.394207, 0.644434" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0333372, 0.0494775, 0.0930971, 0.220373, 0.58118", \
            "0.0333732, 0.0495211, 0.0931344, 0.220399, 0.58119", \
            "0.0338439, 0.0497764, 0.0932113, 0.220454, 0.581318", \
            "0.0385991, 0.0536142, 0.0954107, 0.221262, 0.581486", \
            "0.0526265, 0.0662839, 0.103389, 0.223878, 0.582884" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0917962, 0.109526, 0.154039, 0.279644, 0.633502", \
            "0.104232, 0.121911, 0.166472, 0.292137, 0.646017", \
            "0.138208, 0.155809, 0.200423, 0.326243, 0.679854", \
            "0.205283, 0.223529, 0.268664, 0.394916, 0.749399", \
            "0.307535, 0.328025, 0.374935, 0.501557, 0.856746" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0312456, 0.0525179, 0.109741, 0.275384, 0.743817", \
            "0.0312872, 0.052558, 0.109763, 0.275418, 0.743827", \
            "0.0313369, 0.0526117, 0.109809, 0.275485, 0.743947", \
            "0.033689, 0.0544028, 0.110823, 0.275686, 0.744079", \
            "0.0409104, 0.0606766, 0.11425, 0.276918, 0.744896" \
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
            "0.00729416, 0.00737264, 0.00744728, 0.00750547, 0.00755896", \
            "0.00718253, 0.00725853, 0.00734204, 0.00740923, 0.00746694", \
            "0.00704914, 0.00711834, 0.00721495, 0.00730939, 0.00738692", \
            "0.00708971, 0.00713683, 0.00722414, 0.00733635, 0.00744081", \
            "0.00803887, 0.00804307, 0.00807978, 0.00816707, 0.00827356" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00937135, 0.00945127, 0.00951904, 0.0095554, 0.00957471", \
            "0.00922656, 0.00929862, 0.00937213, 0.00941805, 0.00944085", \
            "0.0091452, 0.00920288, 0.00927983, 0.00935042, 0.0093959", \
            "0.00936738, 0.00941336, 0.00948582, 0.00957149, 0.00964009", \
            "0.0105666, 0.010597, 0.0106544, 0.0107386, 0.0108212" \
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
            "0.0780289, 0.0914296, 0.123718, 0.212758, 0.462246", \
            "0.0897893, 0.103183, 0.135506, 0.224582, 0.474076", \
            "0.117706, 0.131085, 0.163484, 0.252717, 0.502039", \
            "0.172604, 0.186966, 0.220162, 0.309936, 0.559511", \
            "0.253693, 0.271582, 0.308044, 0.398381, 0.648438" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0303811, 0.0461297, 0.0892397, 0.216119, 0.576735", \
            "0.0304223, 0.0461697, 0.0892793, 0.216161, 0.576746", \
            "0.0309508, 0.0464586, 0.089339, 0.216157, 0.576853", \
            "0.0363262, 0.0508212, 0.0918044, 0.21702, 0.577044", \
            "0.0515515, 0.0648679, 0.100769, 0.219923, 0.578369" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0886015, 0.106532, 0.151246, 0.276998, 0.630963", \
            "0.10109, 0.118977, 0.163696, 0.289451, 0.643417", \
            "0.135193, 0.15304, 0.197833, 0.323825, 0.677616", \
            "0.203962, 0.222905, 0.268438, 0.394752, 0.749417", \
            "0.309323, 0.33175, 0.380042, 0.506932, 0.861874" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0318126, 0.0529487, 0.109939, 0.275455, 0.743883", \
            "0.0318422, 0.0529829, 0.109988, 0.275475, 0.743873", \
            "0.0320058, 0.0530727, 0.10997, 0.27552, 0.743933", \
            "0.0360117, 0.0560283, 0.111412, 0.275766, 0.74412", \
            "0.0474842, 0.065698, 0.116669, 0.277329, 0.744874" \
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
            "0.00787661, 0.00798705, 0.00809545, 0.00816522, 0.00820526", \
            "0.00777767, 0.00788481, 0.00799914, 0.00807601, 0.00811924", \
            "0.00763156, 0.00772588, 0.00785341, 0.00796228, 0.00802721", \
            "0.00763949, 0.0076991, 0.00781274, 0.0079518, 0.00805715", \
            "0.00855069, 0.00855271, 0.00859893, 0.00871218, 0.00883992" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00765921, 0.00774133, 0.0078239, 0.0078846, 0.00792843", \
            "0.00749735, 0.00757114, 0.00765139, 0.00771111, 0.00775094", \
            "0.00740942, 0.00746982, 0.00755114, 0.00762904, 0.00768481", \
            "0.00762249, 0.00766949, 0.00774459, 0.00783546, 0.00791117", \
            "0.00882463, 0.0088482, 0.00890064, 0.00898468, 0.00907153" \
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
            "0.0749495, 0.0881589, 0.120489, 0.209867, 0.459705", \
            "0.0860112, 0.0992088, 0.131578, 0.220995, 0.470847", \
            "0.115974, 0.129174, 0.161607, 0.251196, 0.500859", \
            "0.17013, 0.183963, 0.21685, 0.307029, 0.556824", \
            "0.248627, 0.265366, 0.300366, 0.389992, 0.640291" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0333472, 0.0494816, 0.0931039, 0.220379, 0.581183", \
            "0.033394, 0.0495229, 0.0931575, 0.220403, 0.581198", \
            "0.0341784, 0.0499563, 0.0932139, 0.220404, 0.581311", \
            "0.0397453, 0.054287, 0.095885, 0.221701, 0.581518", \
            "0.0554811, 0.0683146, 0.104009, 0.223975, 0.583595" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0866558, 0.104458, 0.149018, 0.274613, 0.628441", \
            "0.0988001, 0.116551, 0.161182, 0.286869, 0.640727", \
            "0.131867, 0.149586, 0.194303, 0.320115, 0.673764", \
            "0.192443, 0.210898, 0.256214, 0.382567, 0.73728", \
            "0.284217, 0.305111, 0.352498, 0.479231, 0.834247" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.031523, 0.0530469, 0.11042, 0.276096, 0.744547", \
            "0.0315454, 0.0530722, 0.110444, 0.276106, 0.744554", \
            "0.0316809, 0.0531581, 0.11049, 0.276151, 0.744619", \
            "0.0342516, 0.0551341, 0.111606, 0.276444, 0.74466", \
            "0.0419761, 0.0619263, 0.115302, 0.277509, 0.74546" \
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
            "0.00594462, 0.00601983, 0.00609524, 0.00615908, 0.00621745", \
            "0.00578619, 0.00585871, 0.00594429, 0.00601946, 0.00608344", \
            "0.00567585, 0.00573983, 0.00583758, 0.00594339, 0.00603439", \
            "0.00593543, 0.00597351, 0.00605195, 0.00616454, 0.0062743", \
            "0.00728644, 0.00728031, 0.0073035, 0.00738008, 0.00748606" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00958943, 0.0096612, 0.0097141, 0.00973485, 0.00973993", \
            "0.00939242, 0.00945598, 0.0095167, 0.00954914, 0.00955911", \
            "0.00930639, 0.00936035, 0.00942946, 0.00948831, 0.00952178", \
            "0.00955448, 0.00959815, 0.00966516, 0.0097403, 0.00979567", \
            "0.010797, 0.0108252, 0.0108784, 0.0109547, 0.0110246" \
          );
        }
      }
    }
  }
  cell (kb_ggf_500_plain) {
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00763456;
      rise_capacitance : 0.00765697;
      fall_capacitance : 0.00761216;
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
            "0.523395, 0.535549, 0.560148, 0.621617, 0.789635", \
            "0.529718, 0.541879, 0.566513, 0.627989, 0.795961", \
            "0.554024, 0.566192, 0.590848, 0.652524, 0.821013", \
            "0.618725, 0.630896, 0.655558, 0.717272, 0.886531", \
            "0.715138, 0.727622, 0.752619, 0.814492, 0.983661" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0244659, 0.034371, 0.0612235, 0.143927, 0.385601", \
            "0.0245403, 0.0344458, 0.0613505, 0.14396, 0.385609", \
            "0.0245509, 0.034463, 0.0613289, 0.144094, 0.385799", \
            "0.0245471, 0.0344705, 0.0613346, 0.144091, 0.385984", \
            "0.0255737, 0.0354883, 0.062172, 0.144458, 0.386003" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.530045, 0.541311, 0.563204, 0.613541, 0.745607", \
            "0.538843, 0.550102, 0.572009, 0.622338, 0.754385", \
            "0.569005, 0.580266, 0.60219, 0.652728, 0.785359", \
            "0.658748, 0.670015, 0.691946, 0.742529, 0.876292", \
            "0.830361, 0.841651, 0.863584, 0.914109, 1.04758" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0225551, 0.0307868, 0.0511025, 0.110314, 0.284949", \
            "0.0225699, 0.0308607, 0.0512487, 0.110395, 0.28496", \
            "0.0226055, 0.0308704, 0.0512074, 0.110532, 0.28521", \
            "0.022619, 0.0308742, 0.0512584, 0.11048, 0.285335", \
            "0.0227231, 0.0309729, 0.0512959, 0.110613, 0.285321" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0285657, 0.0286379, 0.0287993, 0.0290367, 0.029191", \
            "0.0280926, 0.0281648, 0.0283272, 0.0285621, 0.028709", \
            "0.0275835, 0.0276547, 0.0278147, 0.0280494, 0.0282041", \
            "0.0273957, 0.0274664, 0.027625, 0.0278553, 0.0280241", \
            "0.0284376, 0.0284995, 0.0286477, 0.0288704, 0.0290388" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0274835, 0.0275909, 0.0277989, 0.0280046, 0.0280905", \
            "0.0271424, 0.0272489, 0.027456, 0.0276569, 0.0277388", \
            "0.0267888, 0.0268945, 0.0270981, 0.0272976, 0.0273869", \
            "0.0266389, 0.0267439, 0.0269454, 0.0271405, 0.0272373", \
            "0.0276488, 0.0277508, 0.027948, 0.0281373, 0.0282366" \
          );
        }
      }
    }
  }
  cell (kb_ggf_180_plain) {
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00536043;
      rise_capacitance : 0.00538237;
      fall_capacitance : 0.0053385;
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
            "0.190028, 0.201883, 0.226246, 0.287533, 0.455434", \
            "0.19869, 0.210547, 0.234933, 0.2962, 0.464076", \
            "0.226171, 0.238036, 0.262428, 0.323887, 0.492031", \
            "0.286501, 0.298449, 0.322858, 0.38429, 0.552841", \
            "0.408851, 0.42342, 0.450643, 0.513333, 0.681718" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0231433, 0.0332153, 0.0604282, 0.143567, 0.385574", \
            "0.0231513, 0.0332831, 0.0605568, 0.1436, 0.385582", \
            "0.0231847, 0.0332721, 0.0605657, 0.143652, 0.385732", \
            "0.0236701, 0.0336585, 0.060684, 0.143778, 0.385948", \
            "0.0327281, 0.0427066, 0.0678468, 0.147087, 0.386661" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.189631, 0.200779, 0.222516, 0.272624, 0.40458", \
            "0.200357, 0.211498, 0.233234, 0.283316, 0.415268", \
            "0.23231, 0.243455, 0.265216, 0.315505, 0.448001", \
            "0.303495, 0.314641, 0.336409, 0.386709, 0.519319", \
            "0.441883, 0.454665, 0.478524, 0.530667, 0.663967" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0219227, 0.0301875, 0.0505967, 0.109995, 0.284898", \
            "0.0219572, 0.030245, 0.0507474, 0.110063, 0.284903", \
            "0.0219242, 0.0302434, 0.0507419, 0.110144, 0.285119", \
            "0.0220963, 0.0303338, 0.0508463, 0.110252, 0.285322", \
            "0.0278854, 0.0363161, 0.0562064, 0.113748, 0.286841" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0143085, 0.0143991, 0.014585, 0.014824, 0.0149373", \
            "0.01392, 0.0140106, 0.0141969, 0.0144317, 0.0145414", \
            "0.0135825, 0.0136723, 0.0138563, 0.0140922, 0.0142244", \
            "0.0136758, 0.0137554, 0.0139242, 0.0141536, 0.0143074", \
            "0.0150064, 0.0150131, 0.0151021, 0.0152915, 0.015478" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0137693, 0.013892, 0.0141128, 0.0143019, 0.014357", \
            "0.0134789, 0.0136005, 0.0138197, 0.0140047, 0.0140611", \
            "0.0132133, 0.0133338, 0.0135502, 0.0137392, 0.013821", \
            "0.0133495, 0.0134613, 0.0136677, 0.0138559, 0.013954", \
            "0.0146703, 0.0147227, 0.0148807, 0.0150808, 0.0152013" \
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
