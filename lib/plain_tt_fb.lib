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
      capacitance : 0.00367036;
      rise_capacitance : 0.00367036;
      fall_capacitance : 0.00367036;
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
            "0.0146605, 0.0220522, 0.0408779, 0.0941009, 0.243979", \
            "0.0246138, 0.0337708, 0.0526432, 0.106025, 0.256041", \
            "0.0363028, 0.0534064, 0.0828918, 0.13847, 0.288371", \
            "0.0476515, 0.0770468, 0.130192, 0.222695, 0.382678", \
            "0.0482719, 0.0958478, 0.184689, 0.347773, 0.617216" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0103788, 0.0204573, 0.0473411, 0.124626, 0.343066", \
            "0.0167034, 0.0234511, 0.0475073, 0.124661, 0.343095", \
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
            "0.0019415, 0.00210391, 0.0022339, 0.00230455, 0.00233312", \
            "0.00179481, 0.00188332, 0.0020427, 0.00220285, 0.00229112", \
            "0.00202148, 0.00197581, 0.00197999, 0.00208694, 0.00222111", \
            "0.00315728, 0.0029041, 0.00259838, 0.00233773, 0.0022581", \
            "0.00701736, 0.00642205, 0.00551613, 0.00439538, 0.00337705" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0018935, 0.00206284, 0.00219006, 0.00225605, 0.00228242", \
            "0.0016891, 0.00180642, 0.00199273, 0.00215801, 0.00224272", \
            "0.00188426, 0.00185399, 0.00189152, 0.00203477, 0.00217709", \
            "0.00301252, 0.00276613, 0.0024723, 0.00224735, 0.00220814", \
            "0.00688034, 0.00629954, 0.00539893, 0.00427681, 0.00329315" \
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
            "0.0127295, 0.0201087, 0.038913, 0.0921105, 0.241975", \
            "0.0217653, 0.0317635, 0.0507366, 0.104089, 0.254074", \
            "0.0314923, 0.0499943, 0.0806361, 0.136546, 0.286571", \
            "0.0399782, 0.0714951, 0.126455, 0.220349, 0.380786", \
            "0.0363847, 0.0871169, 0.178645, 0.34386, 0.614792" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00840216, 0.0184927, 0.0453607, 0.122645, 0.341086", \
            "0.0152616, 0.0220986, 0.0456379, 0.122714, 0.341112", \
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
            "0.0106451, 0.0119471, 0.012927, 0.0134327, 0.0136356", \
            "0.00991972, 0.0104996, 0.011617, 0.0127407, 0.0133456", \
            "0.012076, 0.0115331, 0.011385, 0.0120206, 0.0128955", \
            "0.0216308, 0.0192869, 0.0165908, 0.0142885, 0.0134054", \
            "0.0531618, 0.0479396, 0.0402675, 0.0309951, 0.022615" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0116338, 0.0130462, 0.0140217, 0.0144976, 0.0146821", \
            "0.0105154, 0.0113209, 0.0126573, 0.0138257, 0.0144115", \
            "0.0124978, 0.0120616, 0.0121514, 0.0130541, 0.0139958", \
            "0.022028, 0.0197357, 0.0171118, 0.0150555, 0.014466", \
            "0.0536243, 0.0485298, 0.0408968, 0.0315853, 0.0234425" \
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
