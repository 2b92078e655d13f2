/* written by python3 -m kobiasgen.liberty from build/char/plain */
library (kobias_plain_tt_fb) {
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
    cell_leakage_power : 186.889;
    leakage_power () {
      when : "!A";
      value : 41.2864;
    }
    leakage_power () {
      when : "A";
      value : 332.491;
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
      capacitance : 0.00365983;
      rise_capacitance : 0.00365983;
      fall_capacitance : 0.00365983;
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
            "0.0145558, 0.0219441, 0.040773, 0.0939947, 0.243871", \
            "0.0244703, 0.0336728, 0.0525428, 0.10592, 0.255935", \
            "0.0360646, 0.0532298, 0.0827728, 0.138369, 0.288268", \
            "0.0472713, 0.0767648, 0.129997, 0.222571, 0.382579", \
            "0.0476853, 0.0954064, 0.184382, 0.347567, 0.617088" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0102727, 0.0203684, 0.0472381, 0.124526, 0.342965", \
            "0.016632, 0.0233788, 0.0474329, 0.124555, 0.342993", \
            "0.03186, 0.0427607, 0.0622619, 0.126861, 0.343142", \
            "0.0602574, 0.0799473, 0.114447, 0.174809, 0.352163", \
            "0.116654, 0.14996, 0.210485, 0.317209, 0.4924" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0141507, 0.02063, 0.037078, 0.0835589, 0.214473", \
            "0.025808, 0.0337754, 0.0502872, 0.0969072, 0.227962", \
            "0.0437871, 0.0590072, 0.0849191, 0.133269, 0.264116", \
            "0.0740131, 0.101056, 0.148887, 0.230534, 0.369672", \
            "0.12803, 0.173106, 0.255643, 0.40325, 0.641463" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00830908, 0.0164866, 0.0382889, 0.100955, 0.278076", \
            "0.0136033, 0.0189765, 0.0384389, 0.101037, 0.278108", \
            "0.0280504, 0.0367306, 0.0517132, 0.102971, 0.278344", \
            "0.0561942, 0.0727521, 0.100538, 0.146938, 0.286357", \
            "0.113125, 0.143159, 0.194796, 0.281095, 0.416633" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00191461, 0.00207681, 0.0022065, 0.00227656, 0.00230472", \
            "0.00177085, 0.00185852, 0.0020168, 0.00217576, 0.00226272", \
            "0.00199975, 0.00195301, 0.00195599, 0.00206135, 0.00219472", \
            "0.00313845, 0.0028834, 0.00257608, 0.00231403, 0.0022317", \
            "0.00700266, 0.00640455, 0.00549603, 0.00437329, 0.00335366" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00186659, 0.00203592, 0.00216269, 0.00222829, 0.00225446", \
            "0.00166534, 0.00178175, 0.00196691, 0.00213105, 0.0022151", \
            "0.00186309, 0.00183168, 0.00186782, 0.00200935, 0.00215025", \
            "0.00299435, 0.00274615, 0.00245068, 0.00222403, 0.00218288", \
            "0.00686618, 0.0062828, 0.00537964, 0.00425545, 0.00326996" \
          );
        }
      }
    }
  }
  cell (kb_inv_8_plain) {
    area : 24.3936;
    cell_leakage_power : 1495.11;
    leakage_power () {
      when : "!A";
      value : 330.282;
    }
    leakage_power () {
      when : "A";
      value : 2659.93;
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
      capacitance : 0.0259352;
      rise_capacitance : 0.0259352;
      fall_capacitance : 0.0259352;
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
            "0.0126932, 0.0200821, 0.0388828, 0.0920811, 0.241946", \
            "0.0216996, 0.0317252, 0.0507047, 0.104057, 0.254041", \
            "0.0313694, 0.0499163, 0.0805918, 0.136519, 0.286548", \
            "0.0397639, 0.0713512, 0.126368, 0.220302, 0.380762", \
            "0.0360384, 0.0868815, 0.178493, 0.34377, 0.614745" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00834663, 0.0184127, 0.0453041, 0.122588, 0.34103", \
            "0.0152156, 0.0220515, 0.0456072, 0.12264, 0.341042", \
            "0.0291723, 0.0410164, 0.0611545, 0.125038, 0.341173", \
            "0.0554239, 0.0766886, 0.112467, 0.173522, 0.35016", \
            "0.108614, 0.144382, 0.206874, 0.315298, 0.491318" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0124357, 0.0189346, 0.035369, 0.0818317, 0.212737", \
            "0.0233287, 0.0320486, 0.0486552, 0.0952247, 0.226235", \
            "0.039479, 0.0560088, 0.0829529, 0.13165, 0.262387", \
            "0.0668693, 0.095981, 0.145579, 0.228504, 0.368059", \
            "0.116705, 0.164897, 0.25012, 0.399853, 0.639377" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00675065, 0.0149481, 0.0367234, 0.0993902, 0.276512", \
            "0.0126202, 0.0179972, 0.0369953, 0.0994782, 0.276545", \
            "0.0260422, 0.0355039, 0.0509335, 0.101462, 0.276811", \
            "0.052231, 0.0702901, 0.0991449, 0.146202, 0.285051", \
            "0.10595, 0.138363, 0.191904, 0.279702, 0.415981" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0103817, 0.0116963, 0.0126814, 0.013188, 0.013385", \
            "0.00966265, 0.0102446, 0.0113664, 0.012494, 0.0131049", \
            "0.0118268, 0.0112809, 0.0111324, 0.011771, 0.0126549", \
            "0.0213946, 0.0190417, 0.0163412, 0.0140369, 0.0131648", \
            "0.0529441, 0.047708, 0.0400239, 0.0307455, 0.0223644" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0116865, 0.0131118, 0.0140938, 0.0145717, 0.0147569", \
            "0.0105738, 0.0113823, 0.0127247, 0.0138977, 0.0144855", \
            "0.0125646, 0.0121256, 0.0122161, 0.0131228, 0.0140681", \
            "0.0221078, 0.0198069, 0.0171781, 0.0151214, 0.0145353", \
            "0.0537219, 0.0486143, 0.0409703, 0.0316524, 0.0235089" \
          );
        }
      }
    }
  }
  cell (kb_tspc_1_plain) {
    area : 19.9584;
    cell_leakage_power : 293.37;
    leakage_power () {
      when : "!CLK & !D";
      value : 137.914;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 347.058;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 303.651;
    }
    leakage_power () {
      when : "CLK & D";
      value : 384.855;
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
      capacitance : 0.00308046;
      rise_capacitance : 0.00308359;
      fall_capacitance : 0.00307734;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.0429688, 0.0512188, 0.053625", \
            "0.0862812, 0.0945312, 0.0804375", \
            "0.150219, 0.150219, 0.0845625" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.180469, 0.192844, 0.442406", \
            "0.178406, 0.209344, 0.446531", \
            "0.196969, 0.217594, 0.442406" \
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
            "0.0257812, 0.0752812, 0.199031", \
            "0.0110625, 0.0670313, 0.178406", \
            "0.0367812, 0.0979688, 0.188719" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0365625, -0.072, -0.0973125", \
            "-0.0433125, -0.075375, -0.0871875", \
            "-0.03825, -0.0669375, -0.075375" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00113205, 0.000797878, 0.000700848" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000242029, 0.000226781, 0.000232496" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00241717, 0.0021512, 0.00536583" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0050146, 0.00479666, 0.00741873" \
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
      capacitance : 0.0059853;
      rise_capacitance : 0.00598537;
      fall_capacitance : 0.00598524;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.147813, 0.240625, 0.5335" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.182187, 0.25025, 0.668937" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00109656, 0.00102202, 0.000973618" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.00102162, -0.000990755, -0.000970471" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00634741, 0.00595634, 0.0107433" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00482272, 0.0047615, 0.00788089" \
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
            "0.0481365, 0.0581162, 0.0819128, 0.147783, 0.332575", \
            "0.0611959, 0.0713337, 0.0953296, 0.161329, 0.346175", \
            "0.0885824, 0.0995483, 0.124207, 0.190418, 0.375352", \
            "0.133325, 0.146738, 0.173248, 0.240266, 0.42528", \
            "0.200613, 0.219747, 0.252465, 0.322186, 0.508092" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0173725, 0.0292103, 0.0610699, 0.154242, 0.418446", \
            "0.0178494, 0.0295887, 0.0612903, 0.154368, 0.418562", \
            "0.0198205, 0.0312059, 0.0621127, 0.154592, 0.418735", \
            "0.0254025, 0.0358031, 0.0644329, 0.155216, 0.418851", \
            "0.0399882, 0.0508289, 0.0754733, 0.158937, 0.41947" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0339465, 0.0593081, 0.11916, 0.285685, 0.755034", \
            "0.0457783, 0.0715523, 0.132318, 0.301402, 0.777963", \
            "0.0717497, 0.102874, 0.164409, 0.335719, 0.818587", \
            "0.101672, 0.160376, 0.249809, 0.426171, 0.91365", \
            "0.091786, 0.208327, 0.377632, 0.656503, 1.16586" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0275045, 0.0578104, 0.137985, 0.368114, 1.0185", \
            "0.0280704, 0.0589074, 0.140443, 0.374437, 1.0357", \
            "0.041212, 0.0646475, 0.142393, 0.379778, 1.0506", \
            "0.0771492, 0.108834, 0.174777, 0.385651, 1.06071", \
            "0.159516, 0.210237, 0.311263, 0.501929, 1.07892" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0073894, 0.00751496, 0.00761767, 0.0076816, 0.00770121", \
            "0.00683327, 0.0069674, 0.00710135, 0.00719453, 0.00722752", \
            "0.00630532, 0.00646393, 0.00664291, 0.00678184, 0.00683805", \
            "0.00650388, 0.00664324, 0.00682581, 0.00700298, 0.00709077", \
            "0.00889168, 0.00896746, 0.00908419, 0.00926338, 0.00939491" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00273403, 0.0026929, 0.00261423, 0.00256524, 0.0025457", \
            "0.00264026, 0.00260237, 0.00252442, 0.00247639, 0.00245802", \
            "0.00259147, 0.00254557, 0.00246058, 0.00240912, 0.00239085", \
            "0.00266248, 0.0025686, 0.00244732, 0.00237596, 0.00235049", \
            "0.00297346, 0.00277721, 0.00254254, 0.00239858, 0.0023411" \
          );
        }
      }
    }
  }
  cell (kb_maj3_1_plain) {
    area : 28.8288;
    cell_leakage_power : 756.199;
    leakage_power () {
      when : "!A & !B & !C";
      value : 810.351;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 811.219;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 850.547;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 511.591;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 830.883;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 465.336;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 559.907;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1209.76;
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
      capacitance : 0.00411057;
      rise_capacitance : 0.00410076;
      fall_capacitance : 0.00412037;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00379828;
      rise_capacitance : 0.00385018;
      fall_capacitance : 0.00374638;
      max_transition : 1;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW";
      capacitance : 0.00389803;
      rise_capacitance : 0.00386252;
      fall_capacitance : 0.00393355;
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
            "0.0747686, 0.0867677, 0.115852, 0.195906, 0.419553", \
            "0.0863964, 0.0983909, 0.127529, 0.207628, 0.43128", \
            "0.11417, 0.126169, 0.155355, 0.235562, 0.459075", \
            "0.168713, 0.18156, 0.211455, 0.292068, 0.5156", \
            "0.258192, 0.273979, 0.306942, 0.388392, 0.612411" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0307797, 0.0451599, 0.0841155, 0.198284, 0.522459", \
            "0.0307979, 0.0451787, 0.084183, 0.198325, 0.522472", \
            "0.0314719, 0.0455491, 0.084255, 0.198413, 0.522606", \
            "0.0365352, 0.0498024, 0.086765, 0.199199, 0.522795", \
            "0.0504329, 0.0629764, 0.0958227, 0.202502, 0.524243" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0871641, 0.104786, 0.149276, 0.274902, 0.628772", \
            "0.0989324, 0.116498, 0.16104, 0.286764, 0.640664", \
            "0.129701, 0.147196, 0.191766, 0.317708, 0.671362", \
            "0.183066, 0.201143, 0.246179, 0.372554, 0.726809", \
            "0.254921, 0.27489, 0.321323, 0.44785, 0.80308" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0312466, 0.052579, 0.109889, 0.275574, 0.744008", \
            "0.0312831, 0.0526122, 0.109901, 0.27559, 0.744013", \
            "0.03142, 0.0526873, 0.109946, 0.275678, 0.744087", \
            "0.0336531, 0.0544278, 0.111044, 0.276004, 0.744151", \
            "0.0399978, 0.0598456, 0.113806, 0.276976, 0.745152" \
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
            "0.00751707, 0.0075924, 0.00766622, 0.00772543, 0.00777987", \
            "0.00739536, 0.0074677, 0.00754917, 0.00761698, 0.00767482", \
            "0.00727867, 0.00734308, 0.00743553, 0.00752889, 0.00761077", \
            "0.00745907, 0.00749659, 0.0075732, 0.00767804, 0.00778255", \
            "0.00902658, 0.00901164, 0.00902353, 0.00908816, 0.009184" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00926579, 0.00934774, 0.00942245, 0.00946527, 0.0094877", \
            "0.00912966, 0.00920265, 0.00928209, 0.00933569, 0.00936271", \
            "0.00908611, 0.00914442, 0.00922602, 0.00930509, 0.00935878", \
            "0.00947277, 0.00951762, 0.00959157, 0.00968327, 0.00976008", \
            "0.0112165, 0.0112422, 0.011296, 0.0113811, 0.0114692" \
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
            "0.0744382, 0.0866264, 0.1157, 0.195461, 0.418792", \
            "0.0861293, 0.0983093, 0.127424, 0.207216, 0.430544", \
            "0.114011, 0.126203, 0.155382, 0.23529, 0.458491", \
            "0.169387, 0.182708, 0.212853, 0.293286, 0.516662", \
            "0.259867, 0.276805, 0.31083, 0.392461, 0.616309" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0282388, 0.0422708, 0.0807375, 0.194499, 0.51849", \
            "0.0282953, 0.0423465, 0.0807936, 0.194518, 0.518507", \
            "0.0289422, 0.0427297, 0.08093, 0.194615, 0.518649", \
            "0.0346582, 0.047498, 0.0836908, 0.19544, 0.518807", \
            "0.0494462, 0.0618792, 0.0937699, 0.199035, 0.520285" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0838942, 0.101679, 0.146337, 0.272098, 0.626071", \
            "0.0957038, 0.113441, 0.158111, 0.2839, 0.637884", \
            "0.126711, 0.144423, 0.189145, 0.31509, 0.669113", \
            "0.181738, 0.200461, 0.245851, 0.372253, 0.72696", \
            "0.256605, 0.278223, 0.325813, 0.452529, 0.807526" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0317204, 0.0529264, 0.11005, 0.275636, 0.744069", \
            "0.0317518, 0.0529551, 0.110096, 0.275659, 0.744061", \
            "0.0320047, 0.0531036, 0.110133, 0.275727, 0.74418", \
            "0.0358765, 0.0559648, 0.11157, 0.276064, 0.744327", \
            "0.0459018, 0.0643278, 0.115951, 0.277326, 0.745118" \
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
            "0.00809831, 0.00820236, 0.00830687, 0.00837587, 0.00841617", \
            "0.00798807, 0.00808853, 0.00819824, 0.00827405, 0.00831713", \
            "0.00785775, 0.00794426, 0.00806478, 0.00817118, 0.00823908", \
            "0.00800744, 0.00805396, 0.00815281, 0.0082815, 0.00838488", \
            "0.00953777, 0.00951671, 0.00953328, 0.00961886, 0.00973134" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00756322, 0.0076476, 0.0077365, 0.00780338, 0.00785022", \
            "0.00740901, 0.00748406, 0.00757026, 0.00763724, 0.0076812", \
            "0.00735759, 0.00741844, 0.00750451, 0.00759091, 0.00765478", \
            "0.00773546, 0.00778014, 0.00785582, 0.00795224, 0.00803627", \
            "0.00949296, 0.00950706, 0.00955114, 0.00963229, 0.00972324" \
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
            "0.0710016, 0.0829845, 0.112071, 0.192146, 0.415812", \
            "0.082051, 0.0940247, 0.12315, 0.203249, 0.426936", \
            "0.112202, 0.124197, 0.153368, 0.233596, 0.457125", \
            "0.168201, 0.18099, 0.210718, 0.291452, 0.515142", \
            "0.258393, 0.274386, 0.307052, 0.387815, 0.611828" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0307817, 0.04517, 0.0841221, 0.19829, 0.52246", \
            "0.0308076, 0.0452336, 0.084183, 0.198331, 0.522466", \
            "0.03182, 0.0458114, 0.0843499, 0.198401, 0.522617", \
            "0.0379043, 0.0506517, 0.0871736, 0.199613, 0.522867", \
            "0.0535124, 0.0654064, 0.0967398, 0.20262, 0.524812" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0826559, 0.100345, 0.144867, 0.270471, 0.624309", \
            "0.0941692, 0.111803, 0.156406, 0.282147, 0.636025", \
            "0.123564, 0.141182, 0.185865, 0.311835, 0.665405", \
            "0.170822, 0.18908, 0.234268, 0.360703, 0.715474", \
            "0.233276, 0.253628, 0.300498, 0.42711, 0.782127" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0315271, 0.0530576, 0.110513, 0.276228, 0.744679", \
            "0.0315398, 0.0531015, 0.110542, 0.276262, 0.744694", \
            "0.0317944, 0.0532083, 0.110585, 0.276295, 0.744818", \
            "0.03412, 0.0550602, 0.111623, 0.276654, 0.744838", \
            "0.0410659, 0.06104, 0.114807, 0.277478, 0.745623" \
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
            "0.0061837, 0.00625576, 0.00632997, 0.00639443, 0.00645336", \
            "0.00602172, 0.00609083, 0.00617451, 0.00625, 0.00631433", \
            "0.00596814, 0.0060265, 0.00611865, 0.00622179, 0.00631425", \
            "0.00643425, 0.0064611, 0.00652631, 0.00662834, 0.00673504", \
            "0.00842471, 0.00839656, 0.00839074, 0.00844026, 0.00853049" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00946149, 0.00953589, 0.00959593, 0.00962277, 0.00963074", \
            "0.00927645, 0.00934185, 0.00940939, 0.00944963, 0.0094636", \
            "0.00923164, 0.00928664, 0.00936098, 0.00942843, 0.00946969", \
            "0.00964553, 0.00968793, 0.00975677, 0.00983841, 0.00990158", \
            "0.011441, 0.0114638, 0.0115131, 0.0115905, 0.0116663" \
          );
        }
      }
    }
  }
  cell (kb_ggf_500_plain) {
    area : 31.0464;
    cell_leakage_power : 703.356;
    leakage_power () {
      when : "!A";
      value : 817.867;
    }
    leakage_power () {
      when : "A";
      value : 588.845;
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
      capacitance : 0.00780992;
      rise_capacitance : 0.0078323;
      fall_capacitance : 0.00778753;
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
            "0.495655, 0.507027, 0.529613, 0.584968, 0.735532", \
            "0.501443, 0.512829, 0.535455, 0.590822, 0.741349", \
            "0.526063, 0.537452, 0.560106, 0.615735, 0.766773", \
            "0.594011, 0.605405, 0.628058, 0.683674, 0.835442", \
            "0.707585, 0.719308, 0.742341, 0.798194, 0.950187" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0233788, 0.0322983, 0.0561302, 0.129921, 0.346985", \
            "0.0234325, 0.032371, 0.0562286, 0.129975, 0.347008", \
            "0.0234358, 0.0323879, 0.0563028, 0.13011, 0.347012", \
            "0.0234472, 0.0324334, 0.0562863, 0.130086, 0.347396", \
            "0.0245622, 0.0335562, 0.0572148, 0.130453, 0.347371" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.493448, 0.5042, 0.525562, 0.575512, 0.70748", \
            "0.501862, 0.512614, 0.533999, 0.58395, 0.715896", \
            "0.53011, 0.540865, 0.562267, 0.612462, 0.745064", \
            "0.608082, 0.618835, 0.640245, 0.690477, 0.824127", \
            "0.742477, 0.753396, 0.775021, 0.825432, 0.959162" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0212907, 0.0295438, 0.0499486, 0.109459, 0.284425", \
            "0.0213338, 0.0295919, 0.0500917, 0.109526, 0.284436", \
            "0.0213384, 0.029633, 0.0500168, 0.109559, 0.28468", \
            "0.0213405, 0.029645, 0.0501081, 0.109566, 0.284869", \
            "0.0219159, 0.0302216, 0.0506483, 0.10999, 0.284749" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.029316, 0.0293678, 0.0295123, 0.0297351, 0.0298784", \
            "0.0287887, 0.0288405, 0.0289863, 0.0292066, 0.0293415", \
            "0.0282963, 0.0283473, 0.0284905, 0.0287122, 0.0288624", \
            "0.0283183, 0.0283687, 0.0285106, 0.0287281, 0.0289114", \
            "0.0299817, 0.0300203, 0.0301489, 0.0303576, 0.030525" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0279985, 0.0280886, 0.0282888, 0.0285028, 0.0286027", \
            "0.027661, 0.0277506, 0.0279505, 0.0281604, 0.028256", \
            "0.0273243, 0.027413, 0.0276094, 0.0278192, 0.0279246", \
            "0.0273451, 0.027433, 0.027627, 0.0278315, 0.0279495", \
            "0.0289516, 0.0290313, 0.0292172, 0.0294168, 0.0295409" \
          );
        }
      }
    }
  }
  cell (kb_ggf_180_plain) {
    area : 19.9584;
    cell_leakage_power : 416.65;
    leakage_power () {
      when : "!A";
      value : 531.161;
    }
    leakage_power () {
      when : "A";
      value : 302.139;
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
      capacitance : 0.00545548;
      rise_capacitance : 0.00547738;
      fall_capacitance : 0.00543358;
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
            "0.18116, 0.192238, 0.214582, 0.269761, 0.420219", \
            "0.189647, 0.20073, 0.223113, 0.278281, 0.428706", \
            "0.217797, 0.228887, 0.251276, 0.306646, 0.457207", \
            "0.281669, 0.292875, 0.315298, 0.370639, 0.521936", \
            "0.415218, 0.428865, 0.454188, 0.511059, 0.66228" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0221333, 0.0311977, 0.0553562, 0.129574, 0.346951", \
            "0.0221483, 0.031274, 0.0555164, 0.129633, 0.346972", \
            "0.0221718, 0.0312755, 0.055499, 0.12978, 0.347005", \
            "0.0227374, 0.0317212, 0.0557134, 0.129834, 0.347341", \
            "0.0312022, 0.0404912, 0.0629755, 0.133322, 0.348248" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.175771, 0.18642, 0.207639, 0.257364, 0.38922", \
            "0.185891, 0.19654, 0.217768, 0.267482, 0.399324", \
            "0.214521, 0.225174, 0.24642, 0.296333, 0.428745", \
            "0.27208, 0.28288, 0.304283, 0.3543, 0.487336", \
            "0.373107, 0.385355, 0.408684, 0.460393, 0.593913" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0206956, 0.028986, 0.0494677, 0.10915, 0.28438", \
            "0.0207385, 0.0290381, 0.0496233, 0.109223, 0.284406", \
            "0.020732, 0.0290268, 0.0495507, 0.109364, 0.284606", \
            "0.0213636, 0.0296403, 0.04996, 0.109501, 0.284918", \
            "0.0267569, 0.0352249, 0.0551668, 0.112984, 0.286253" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0146149, 0.0146866, 0.0148562, 0.0150809, 0.0151852", \
            "0.0142012, 0.0142729, 0.0144434, 0.0146639, 0.0147642", \
            "0.0139385, 0.0140095, 0.0141778, 0.0144017, 0.0145312", \
            "0.0142483, 0.0143064, 0.0144566, 0.0146722, 0.0148192", \
            "0.016376, 0.0163455, 0.0164051, 0.0165726, 0.0167541" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0138771, 0.0139847, 0.0142005, 0.0144002, 0.0144688", \
            "0.013593, 0.0136998, 0.0139142, 0.0141094, 0.0141789", \
            "0.0133707, 0.0134762, 0.0136876, 0.0138872, 0.0139899", \
            "0.0137173, 0.0138081, 0.0140052, 0.0142063, 0.0143253", \
            "0.0157806, 0.0157977, 0.0159311, 0.01613, 0.0162772" \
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
