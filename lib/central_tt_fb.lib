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
  cell (kb_inv_1) {
    area : 6.6528;
    cell_leakage_power : 221.555;
    leakage_power () {
      when : "!A&Y";
      value : 110.501;
    }
    leakage_power () {
      when : "A&!Y";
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
      capacitance : 0.0036897;
      rise_capacitance : 0.00368919;
      fall_capacitance : 0.00369021;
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
            "0.0146526, 0.0220616, 0.0409465, 0.0942131, 0.244111", \
            "0.0247597, 0.0338085, 0.0526553, 0.106151, 0.256243", \
            "0.0376884, 0.0541792, 0.0831976, 0.138583, 0.288753", \
            "0.0545658, 0.0822069, 0.133094, 0.223807, 0.383091", \
            "0.0734717, 0.117671, 0.200975, 0.356696, 0.620665" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0104721, 0.020545, 0.0474304, 0.124721, 0.343163", \
            "0.0167584, 0.0235325, 0.0475195, 0.124721, 0.343163", \
            "0.0313415, 0.0423421, 0.0620998, 0.126686, 0.343163", \
            "0.0584832, 0.0777281, 0.112303, 0.173562, 0.35142", \
            "0.112932, 0.144841, 0.203645, 0.310329, 0.48854" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0131677, 0.0190074, 0.0338489, 0.0757977, 0.193948", \
            "0.023467, 0.0313191, 0.0464255, 0.0885568, 0.206829", \
            "0.0377044, 0.0522826, 0.0776106, 0.123025, 0.241306", \
            "0.0589887, 0.0843019, 0.129868, 0.209432, 0.341295", \
            "0.0902481, 0.13196, 0.209161, 0.349485, 0.581466" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00766951, 0.0150238, 0.0346679, 0.0911776, 0.25088", \
            "0.0135638, 0.0183769, 0.0350424, 0.091178, 0.25088", \
            "0.0274565, 0.0359989, 0.0508446, 0.094468, 0.25088", \
            "0.0547173, 0.0705628, 0.0977438, 0.14425, 0.263593", \
            "0.110516, 0.138805, 0.188085, 0.272483, 0.408108" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0045149, 0.00468105, 0.00482858, 0.00491368, 0.004949", \
            "0.00440655, 0.00447574, 0.00462437, 0.00479566, 0.00489799", \
            "0.00475704, 0.00467981, 0.00463604, 0.00469933, 0.00482496", \
            "0.00627237, 0.00597342, 0.00557715, 0.00517835, 0.00496587", \
            "0.011213, 0.0105738, 0.00954181, 0.00815011, 0.00673963" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.00065536, -0.000494302, -0.000369721, -0.000304186, -0.000277614", \
            "-0.000831965, -0.000729398, -0.000558944, -0.000403744, -0.000321412", \
            "-0.000535096, -0.000595203, -0.000596505, -0.000492909, -0.000376389", \
            "0.000946166, 0.000636791, 0.000244854, -9.95294e-05, -0.000247137", \
            "0.00587147, 0.00520165, 0.00411145, 0.00267833, 0.00134698" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 1772.42;
    leakage_power () {
      when : "!A&Y";
      value : 883.992;
    }
    leakage_power () {
      when : "A&!Y";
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
      capacitance : 0.0258115;
      rise_capacitance : 0.025808;
      fall_capacitance : 0.025815;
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
            "0.0126932, 0.0200944, 0.0389496, 0.0921859, 0.242069", \
            "0.0219134, 0.0317913, 0.0507438, 0.104174, 0.254223", \
            "0.0330196, 0.0508079, 0.0809217, 0.136685, 0.28678", \
            "0.0472507, 0.0768408, 0.129406, 0.221436, 0.381197", \
            "0.0622106, 0.109359, 0.195197, 0.352897, 0.618259" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00846796, 0.0185299, 0.0454136, 0.122706, 0.341147", \
            "0.0152449, 0.0221524, 0.0456296, 0.122706, 0.341147", \
            "0.0285659, 0.0404994, 0.0608522, 0.124882, 0.341147", \
            "0.0536813, 0.0743976, 0.110225, 0.172333, 0.34965", \
            "0.10506, 0.139239, 0.199989, 0.308164, 0.487306" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0115528, 0.0174056, 0.0322316, 0.0741617, 0.192302", \
            "0.0209683, 0.0295337, 0.0448691, 0.0869535, 0.205198", \
            "0.0334827, 0.0492845, 0.0756142, 0.121483, 0.239707", \
            "0.052116, 0.0793632, 0.126561, 0.207345, 0.339759", \
            "0.0794113, 0.12406, 0.203797, 0.346068, 0.579345" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00619006, 0.0135441, 0.0332005, 0.0897064, 0.249409", \
            "0.0125266, 0.0175499, 0.033738, 0.0897054, 0.249409", \
            "0.025381, 0.0346949, 0.0500831, 0.0932539, 0.249409", \
            "0.0507802, 0.0680093, 0.0962577, 0.143459, 0.262419", \
            "0.103513, 0.134103, 0.185244, 0.270929, 0.407304" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0289142, 0.0302382, 0.0313522, 0.0319656, 0.032212", \
            "0.028546, 0.0289555, 0.0299711, 0.0311605, 0.0318619", \
            "0.0317182, 0.0309024, 0.0303559, 0.0306293, 0.0314117", \
            "0.0443353, 0.0416104, 0.0381632, 0.0347366, 0.032781", \
            "0.0845099, 0.0789409, 0.0702483, 0.0587767, 0.0472391" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "-0.00655599, -0.00521175, -0.00425527, -0.00378273, -0.00359649", \
            "-0.00743763, -0.00675879, -0.00555089, -0.00446204, -0.0038948", \
            "-0.00460204, -0.00530726, -0.00554417, -0.00496118, -0.00422459", \
            "0.00781189, 0.00497709, 0.00152419, -0.0015097, -0.00296956", \
            "0.0479038, 0.0420755, 0.0328844, 0.0210322, 0.0100836" \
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
