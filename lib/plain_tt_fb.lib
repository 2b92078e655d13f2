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
      capacitance : 0.00367035;
      rise_capacitance : 0.00367036;
      fall_capacitance : 0.00367035;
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
            "0.0146605, 0.0220489, 0.0408779, 0.0941009, 0.243979", \
            "0.0246138, 0.0337708, 0.0526433, 0.106025, 0.256041", \
            "0.0363028, 0.0534064, 0.0828918, 0.13847, 0.288371", \
            "0.0476515, 0.0770468, 0.130192, 0.222695, 0.382678", \
            "0.0482719, 0.0958478, 0.184689, 0.347773, 0.617216" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0103788, 0.0204679, 0.0473411, 0.124626, 0.343066", \
            "0.0167034, 0.0234511, 0.0475227, 0.124661, 0.343095", \
            "0.0319889, 0.0428457, 0.0623314, 0.126955, 0.34324", \
            "0.0605002, 0.0801142, 0.114549, 0.174871, 0.352244", \
            "0.117031, 0.150262, 0.210661, 0.317316, 0.492454" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142416, 0.0207217, 0.0371704, 0.0836528, 0.214567", \
            "0.0259334, 0.0338611, 0.0503748, 0.0969999, 0.228056", \
            "0.0440022, 0.0591589, 0.0850249, 0.133356, 0.264207", \
            "0.0743679, 0.101318, 0.149059, 0.230642, 0.36976", \
            "0.128592, 0.173523, 0.255924, 0.403428, 0.641574" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00839545, 0.0165718, 0.0383722, 0.101037, 0.278158", \
            "0.0136491, 0.0190225, 0.0385135, 0.101121, 0.278191", \
            "0.0281521, 0.0367902, 0.0517594, 0.103047, 0.278428", \
            "0.0564054, 0.0728849, 0.100618, 0.146976, 0.286427", \
            "0.113465, 0.143398, 0.19495, 0.281177, 0.416667" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0019415, 0.00210384, 0.00223392, 0.00230457, 0.00233314", \
            "0.00179481, 0.00188333, 0.00204272, 0.00220277, 0.00229114", \
            "0.00202148, 0.00197583, 0.00198002, 0.00208687, 0.00222113", \
            "0.00315728, 0.00290411, 0.0025984, 0.00233775, 0.00225712", \
            "0.00701738, 0.00642207, 0.00551616, 0.00439541, 0.00337707" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00189351, 0.00206285, 0.00219006, 0.00225605, 0.00228242", \
            "0.00168911, 0.00180642, 0.00199274, 0.00215802, 0.00224272", \
            "0.00188427, 0.001854, 0.00189153, 0.00203478, 0.0021771", \
            "0.00301252, 0.00276613, 0.00247231, 0.00224735, 0.00220814", \
            "0.00688035, 0.00629955, 0.00539894, 0.00427683, 0.00329315" \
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
      capacitance : 0.0256703;
      rise_capacitance : 0.0256703;
      fall_capacitance : 0.0256703;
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
            "0.0127294, 0.0201146, 0.038913, 0.0921105, 0.241975", \
            "0.0217653, 0.0317635, 0.0507371, 0.104089, 0.254074", \
            "0.0314923, 0.0499943, 0.0806361, 0.136546, 0.286571", \
            "0.0399782, 0.0714951, 0.126455, 0.220349, 0.380786", \
            "0.0363847, 0.0871169, 0.178645, 0.34386, 0.614792" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00840216, 0.0184707, 0.0453607, 0.122645, 0.341086", \
            "0.0152616, 0.0220986, 0.0456597, 0.122714, 0.341112", \
            "0.0292518, 0.0410693, 0.0611932, 0.1251, 0.341241", \
            "0.0555657, 0.0767847, 0.112525, 0.17356, 0.35019", \
            "0.108866, 0.144544, 0.206988, 0.315359, 0.491356" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0124684, 0.0189633, 0.035395, 0.0818571, 0.212762", \
            "0.0233855, 0.032082, 0.0486827, 0.0952522, 0.22626", \
            "0.0395884, 0.0560794, 0.0829905, 0.131677, 0.262424", \
            "0.067066, 0.0961115, 0.145658, 0.228545, 0.368099", \
            "0.117023, 0.165121, 0.250262, 0.399935, 0.639418" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0067932, 0.0149948, 0.0367683, 0.0994367, 0.276558", \
            "0.0126542, 0.0180339, 0.0370382, 0.0995255, 0.276589", \
            "0.0261131, 0.0355509, 0.050963, 0.101513, 0.276849", \
            "0.0523555, 0.0703754, 0.0991925, 0.14623, 0.284975", \
            "0.106187, 0.138518, 0.191991, 0.279751, 0.41601" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0106451, 0.0119486, 0.0129272, 0.0134328, 0.0136358", \
            "0.00991975, 0.0104997, 0.0116161, 0.0127398, 0.0133457", \
            "0.012076, 0.0115332, 0.0113851, 0.0120207, 0.0128957", \
            "0.0216309, 0.019287, 0.016591, 0.0142886, 0.0134056", \
            "0.0531618, 0.0479398, 0.0402677, 0.0309953, 0.0226152" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0116338, 0.0130462, 0.0140217, 0.0144976, 0.0146822", \
            "0.0105154, 0.011321, 0.0126573, 0.0138257, 0.0144116", \
            "0.0124978, 0.0120616, 0.0121515, 0.0130541, 0.0139958", \
            "0.0220281, 0.0197357, 0.0171119, 0.0150555, 0.0144661", \
            "0.0536243, 0.0485298, 0.040897, 0.0315853, 0.0234426" \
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
