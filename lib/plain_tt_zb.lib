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
      capacitance : 0.00365493;
      rise_capacitance : 0.00365493;
      fall_capacitance : 0.00365493;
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
            "0.0160042, 0.0242779, 0.0453101, 0.10472, 0.272007", \
            "0.0275076, 0.0366932, 0.0577652, 0.117373, 0.284846", \
            "0.0437346, 0.061516, 0.0915491, 0.15189, 0.319279", \
            "0.0653627, 0.0969984, 0.152889, 0.247511, 0.41952", \
            "0.0911982, 0.143236, 0.239219, 0.411438, 0.687706" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.011381, 0.0225907, 0.0524756, 0.138408, 0.38128", \
            "0.0165415, 0.0245926, 0.052514, 0.138418, 0.381287", \
            "0.033035, 0.043844, 0.0642602, 0.139331, 0.381481", \
            "0.0633995, 0.0838561, 0.118403, 0.179606, 0.385692", \
            "0.1226, 0.15827, 0.221626, 0.329181, 0.505696" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0142258, 0.0206848, 0.0370874, 0.0835369, 0.214437", \
            "0.0258288, 0.0338386, 0.0503502, 0.0969253, 0.227944", \
            "0.0428715, 0.0585934, 0.0848293, 0.13327, 0.264105", \
            "0.067908, 0.0968304, 0.146837, 0.2299, 0.369466", \
            "0.103324, 0.152515, 0.241351, 0.396351, 0.639196" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00829714, 0.0164717, 0.038276, 0.100943, 0.278063", \
            "0.0135556, 0.0189032, 0.0384136, 0.101024, 0.278095", \
            "0.0286151, 0.0370638, 0.0517751, 0.102957, 0.27833", \
            "0.0582777, 0.0750255, 0.102237, 0.147576, 0.286403", \
            "0.117622, 0.148721, 0.201513, 0.286831, 0.419084" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00180582, 0.00197444, 0.00210732, 0.00217868, 0.00220825", \
            "0.00162673, 0.00173044, 0.00190373, 0.00207198, 0.00216325", \
            "0.00174859, 0.00173494, 0.00177982, 0.00192387, 0.00208024", \
            "0.00253043, 0.00234502, 0.00213981, 0.00200176, 0.00202523", \
            "0.00531712, 0.00482498, 0.00412786, 0.00332191, 0.00265618" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00199906, 0.00215906, 0.00226787, 0.0023213, 0.00234218", \
            "0.00177464, 0.00190847, 0.00209312, 0.0022393, 0.00230979", \
            "0.0018554, 0.00186145, 0.00194476, 0.0021113, 0.00224766", \
            "0.00260638, 0.0024248, 0.00223931, 0.00215029, 0.00220691", \
            "0.00536935, 0.00486449, 0.00415233, 0.00336316, 0.00276784" \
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
      capacitance : 0.0255469;
      rise_capacitance : 0.0255469;
      fall_capacitance : 0.0255469;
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
            "0.0138781, 0.0221493, 0.0431486, 0.102527, 0.2698", \
            "0.0246223, 0.0346748, 0.0556992, 0.115237, 0.282667", \
            "0.0387037, 0.0580267, 0.089268, 0.149821, 0.317313", \
            "0.0571309, 0.0911111, 0.149007, 0.245137, 0.417591", \
            "0.0783084, 0.133864, 0.232857, 0.407433, 0.685245" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00924218, 0.0204479, 0.0503325, 0.136267, 0.379139", \
            "0.0154368, 0.0230208, 0.0503574, 0.13633, 0.379161", \
            "0.030429, 0.0422152, 0.0629336, 0.137197, 0.379314", \
            "0.058416, 0.0805805, 0.116514, 0.17834, 0.383305", \
            "0.114104, 0.152321, 0.218057, 0.327423, 0.50429" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0124969, 0.018969, 0.0353545, 0.0817866, 0.212678", \
            "0.0233018, 0.0320859, 0.0486893, 0.0952165, 0.226192", \
            "0.0383386, 0.0554923, 0.0828174, 0.131618, 0.262358", \
            "0.0602083, 0.0914414, 0.143362, 0.227825, 0.367833", \
            "0.0909464, 0.143628, 0.23543, 0.392738, 0.637062" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00673859, 0.0149403, 0.0367147, 0.0993816, 0.276503", \
            "0.0126061, 0.0179502, 0.0369784, 0.0994708, 0.276535", \
            "0.0266483, 0.035894, 0.0510379, 0.101473, 0.276795", \
            "0.0541977, 0.0725289, 0.100964, 0.146873, 0.284996", \
            "0.110127, 0.143885, 0.198705, 0.285414, 0.418456" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0100195, 0.0113755, 0.012375, 0.0128867, 0.0130846", \
            "0.00902131, 0.00973527, 0.010966, 0.0121526, 0.0127846", \
            "0.0103062, 0.0100491, 0.010242, 0.0111776, 0.0122246", \
            "0.0169591, 0.0152087, 0.0133598, 0.0120585, 0.0120044", \
            "0.0398575, 0.035488, 0.0295435, 0.0228431, 0.0173141" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0122057, 0.0135389, 0.0143684, 0.0147526, 0.0148987", \
            "0.0108512, 0.0118097, 0.0131504, 0.0141876, 0.0146768", \
            "0.011873, 0.0117577, 0.012234, 0.0133452, 0.0142678", \
            "0.0183259, 0.0165885, 0.0148754, 0.0139302, 0.0141307", \
            "0.0410717, 0.0365848, 0.0304952, 0.0239001, 0.0188893" \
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
