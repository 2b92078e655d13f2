/* written by python3 -m kobiasgen.liberty from build/char/central */
library (kobias_central_ss_zb) {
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
  operating_conditions (ss_zb) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_zb;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.08);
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
    cell_leakage_power : 327.42;
    leakage_power () {
      when : "!A";
      value : 146.509;
    }
    leakage_power () {
      when : "A";
      value : 508.332;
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
      capacitance : 0.00352295;
      rise_capacitance : 0.00352295;
      fall_capacitance : 0.00352295;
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
            "0.0232661, 0.0361017, 0.0688755, 0.161904, 0.424203", \
            "0.0360453, 0.0488028, 0.0818941, 0.17521, 0.437699", \
            "0.0609879, 0.0819159, 0.117788, 0.211305, 0.473786", \
            "0.0964416, 0.136969, 0.204708, 0.316285, 0.578891", \
            "0.141464, 0.213029, 0.339504, 0.551567, 0.877204" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0178051, 0.0351415, 0.0813574, 0.214241, 0.589791", \
            "0.0196129, 0.0351369, 0.0813866, 0.214246, 0.589804", \
            "0.0386888, 0.0505401, 0.0854472, 0.214325, 0.589851", \
            "0.0784217, 0.101241, 0.138977, 0.232819, 0.590079", \
            "0.153463, 0.197999, 0.27151, 0.389414, 0.650117" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0209618, 0.0316073, 0.0588608, 0.136374, 0.355022", \
            "0.0341204, 0.0448267, 0.0723951, 0.150098, 0.368883", \
            "0.0588342, 0.0777875, 0.109406, 0.187253, 0.405935", \
            "0.0967953, 0.133794, 0.195341, 0.295367, 0.513843", \
            "0.150899, 0.217755, 0.334231, 0.527281, 0.820762" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0138757, 0.027425, 0.0635245, 0.16733, 0.46071", \
            "0.016006, 0.0276146, 0.0635558, 0.167378, 0.460727", \
            "0.0339896, 0.043799, 0.0688554, 0.167384, 0.460865", \
            "0.0722494, 0.0914656, 0.122422, 0.190206, 0.460983", \
            "0.147134, 0.186411, 0.248733, 0.345585, 0.534346" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0015564, 0.00166573, 0.00173593, 0.00176979, 0.0017828", \
            "0.00137091, 0.00148328, 0.00161822, 0.00171638, 0.00176179", \
            "0.00133293, 0.0013759, 0.0014756, 0.00161556, 0.00171577", \
            "0.00155695, 0.00150424, 0.00147624, 0.00152331, 0.00163472", \
            "0.00255145, 0.00232597, 0.00205388, 0.00180214, 0.00168356" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0017104, 0.00180838, 0.00186602, 0.00189246, 0.00190248", \
            "0.00151, 0.00163523, 0.0017658, 0.0018497, 0.00188622", \
            "0.00145171, 0.00150799, 0.00162666, 0.00176481, 0.00184977", \
            "0.00168419, 0.00163358, 0.00161451, 0.00167984, 0.00178792", \
            "0.00272153, 0.00250394, 0.00222838, 0.00197206, 0.00185916" \
          );
        }
      }
    }
  }
  cell (kb_inv_8) {
    area : 24.3936;
    cell_leakage_power : 2618.79;
    leakage_power () {
      when : "!A";
      value : 1170.99;
    }
    leakage_power () {
      when : "A";
      value : 4066.59;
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
      capacitance : 0.0248216;
      rise_capacitance : 0.0248216;
      fall_capacitance : 0.0248216;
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
            "0.0197784, 0.0326645, 0.0654103, 0.158411, 0.420696", \
            "0.0327084, 0.0454986, 0.0785156, 0.171761, 0.434207", \
            "0.0544506, 0.0775015, 0.114531, 0.207933, 0.470486", \
            "0.0847731, 0.129022, 0.199735, 0.313038, 0.575466", \
            "0.122271, 0.19944, 0.330738, 0.546372, 0.87398" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0143267, 0.0316559, 0.0778784, 0.210761, 0.586312", \
            "0.0172955, 0.0319449, 0.0778887, 0.210805, 0.58632", \
            "0.0358697, 0.0489376, 0.0826475, 0.210866, 0.586348", \
            "0.0724198, 0.0976754, 0.137029, 0.230198, 0.586558", \
            "0.142, 0.190531, 0.267476, 0.387375, 0.647586" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0179741, 0.0286771, 0.0559162, 0.13341, 0.35205", \
            "0.0309526, 0.041996, 0.0695067, 0.14717, 0.365919", \
            "0.0528772, 0.07377, 0.106632, 0.184398, 0.40298", \
            "0.0859867, 0.126508, 0.190814, 0.292626, 0.510975", \
            "0.13264, 0.204997, 0.326104, 0.522589, 0.817919" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0111667, 0.024706, 0.0608099, 0.164616, 0.457995", \
            "0.014444, 0.0252728, 0.0608482, 0.164661, 0.458012", \
            "0.0318042, 0.0424724, 0.0669138, 0.164746, 0.458168", \
            "0.0673036, 0.0886793, 0.120948, 0.188256, 0.458137", \
            "0.136969, 0.180161, 0.245495, 0.344168, 0.532632" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.00861917, 0.00956053, 0.010104, 0.0103482, 0.0104401", \
            "0.00741962, 0.00826808, 0.0092699, 0.00997617, 0.0102961", \
            "0.00737036, 0.00762492, 0.00830374, 0.00928101, 0.00997891", \
            "0.00941701, 0.00885047, 0.0084983, 0.00872356, 0.00944947", \
            "0.0177899, 0.0156894, 0.013302, 0.0111313, 0.0100162" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.008, 0.032, 0.096, 0.28, 0.8");
          values ( \
            "0.0104574, 0.0113268, 0.0117771, 0.0119697, 0.0120403", \
            "0.00910624, 0.0100798, 0.0110646, 0.011671, 0.0119276", \
            "0.008944, 0.00929181, 0.0101158, 0.0110875, 0.0116787", \
            "0.0110857, 0.0105315, 0.0102335, 0.0105839, 0.0112855", \
            "0.0197732, 0.0177678, 0.0153526, 0.013126, 0.0120339" \
          );
        }
      }
    }
  }
  cell (kb_tspc_1) {
    area : 19.9584;
    cell_leakage_power : 4134.47;
    leakage_power () {
      when : "!CLK & !D";
      value : 374.342;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 744.694;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 584.259;
    }
    leakage_power () {
      when : "CLK & D";
      value : 14834.6;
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
      capacitance : 0.00289645;
      rise_capacitance : 0.00291275;
      fall_capacitance : 0.00288014;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.075625, 0.102438, 0.0979688", \
            "0.1375, 0.154, 0.130969", \
            "0.207625, 0.230313, 0.16225" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.34375, 0.355438, 0.5665", \
            "0.385, 0.37675, 0.693688", \
            "0.378813, 0.402875, 0.716375" \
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
            "0.0429688, 0.100719, 0.284281", \
            "0.017625, 0.0800938, 0.255406", \
            "0.03575, 0.0986563, 0.253344" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0660938, -0.108281, -0.275344", \
            "-0.0880312, -0.128531, -0.278719", \
            "-0.104906, -0.142031, -0.287156" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000970024, 0.000738083, 0.00059474" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00023162, 0.000215789, 0.00021272" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00219218, 0.00184495, 0.00253037" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00344806, 0.00347513, 0.00383352" \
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
      capacitance : 0.00563615;
      rise_capacitance : 0.00563555;
      fall_capacitance : 0.00563674;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.245781, 0.344781, 0.839781" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.347187, 0.409063, 0.908188" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000581391, 0.000555645, 0.00051703" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.000505777, -0.000517509, -0.00050614" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00486868, 0.00451708, 0.00572629" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00384442, 0.00366761, 0.00429525" \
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
            "0.0781661, 0.0950875, 0.136021, 0.249078, 0.562908", \
            "0.0923972, 0.109483, 0.150628, 0.263778, 0.577133", \
            "0.126875, 0.144479, 0.186109, 0.299617, 0.612665", \
            "0.193, 0.213222, 0.256828, 0.371415, 0.684929", \
            "0.288239, 0.315009, 0.363949, 0.480964, 0.797504" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0286835, 0.0490034, 0.103629, 0.262737, 0.713276", \
            "0.029135, 0.0493832, 0.103868, 0.262901, 0.713434", \
            "0.0306786, 0.0504462, 0.104422, 0.26322, 0.713735", \
            "0.0363544, 0.0550256, 0.107021, 0.263994, 0.714116", \
            "0.0531004, 0.0699659, 0.115481, 0.266195, 0.714724" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0559746, 0.0979536, 0.198921, 0.482033, 1.28133", \
            "0.0683057, 0.110865, 0.213105, 0.499807, 1.30922", \
            "0.100695, 0.143898, 0.247626, 0.538538, 1.35981", \
            "0.157295, 0.227453, 0.341145, 0.635564, 1.46692", \
            "0.201875, 0.340288, 0.547055, 0.896975, 1.73541" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0473818, 0.0989063, 0.235323, 0.627022, 1.73421", \
            "0.0482053, 0.100472, 0.238778, 0.635873, 1.75826", \
            "0.053942, 0.102301, 0.242743, 0.64618, 1.78645", \
            "0.0960556, 0.139471, 0.255589, 0.654447, 1.81003", \
            "0.193336, 0.261646, 0.394777, 0.709603, 1.82527" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00565848, 0.00576154, 0.00582888, 0.00571863, 0.00482322", \
            "0.00536925, 0.00547672, 0.00556009, 0.00545875, 0.00450309", \
            "0.00493143, 0.00505959, 0.00517964, 0.00511705, 0.0041225", \
            "0.00463307, 0.00477227, 0.00492317, 0.00494173, 0.00401733", \
            "0.0049544, 0.00507369, 0.00522091, 0.00533823, 0.0047196" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00217525, 0.00211081, 0.00203294, 0.00198334, 0.00195856", \
            "0.0021225, 0.0020615, 0.00198484, 0.00193553, 0.00191092", \
            "0.00206971, 0.00201116, 0.00193448, 0.0018854, 0.00186053", \
            "0.00204962, 0.00198557, 0.00190232, 0.00185073, 0.00182415", \
            "0.00212168, 0.00202313, 0.00190896, 0.00184144, 0.00180827" \
          );
        }
      }
    }
  }
  cell (kb_maj3_1) {
    area : 28.8288;
    cell_leakage_power : 1110.36;
    leakage_power () {
      when : "!A & !B & !C";
      value : 1111.67;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1229.85;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 1254.31;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 828.983;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 1242.08;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 810.193;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 859.654;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1546.14;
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
      capacitance : 0.00399329;
      rise_capacitance : 0.00398494;
      fall_capacitance : 0.00400163;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00363465;
      rise_capacitance : 0.00368584;
      fall_capacitance : 0.00358345;
      max_transition : 1;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : "VNW VPW";
      capacitance : 0.00377751;
      rise_capacitance : 0.00374309;
      fall_capacitance : 0.00381194;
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
            "0.125947, 0.146544, 0.197021, 0.336768, 0.727649", \
            "0.138936, 0.159555, 0.210091, 0.349853, 0.740744", \
            "0.170314, 0.190903, 0.241531, 0.381517, 0.772595", \
            "0.246348, 0.267441, 0.318555, 0.458573, 0.849819", \
            "0.374629, 0.398234, 0.451275, 0.59196, 0.983431" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.051617, 0.0765405, 0.143926, 0.340669, 0.898387", \
            "0.0516423, 0.0765695, 0.143963, 0.340694, 0.898395", \
            "0.0516834, 0.076586, 0.143962, 0.340726, 0.898473", \
            "0.0553371, 0.0794498, 0.145273, 0.340855, 0.898477", \
            "0.0697033, 0.091464, 0.152463, 0.343797, 0.899649" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.145846, 0.174789, 0.248209, 0.456086, 1.04201", \
            "0.158663, 0.187586, 0.26105, 0.468948, 1.05488", \
            "0.194826, 0.223616, 0.297172, 0.505422, 1.09224", \
            "0.286223, 0.315305, 0.388962, 0.597464, 1.1846", \
            "0.437994, 0.469154, 0.544307, 0.753543, 1.34053" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0515943, 0.0866316, 0.180839, 0.453081, 1.2227", \
            "0.0516193, 0.0866576, 0.180872, 0.453104, 1.22271", \
            "0.0516337, 0.0866814, 0.180878, 0.453113, 1.22273", \
            "0.0530459, 0.0875165, 0.181061, 0.453161, 1.22278", \
            "0.0602122, 0.0933646, 0.184232, 0.454552, 1.22318" \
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
            "0.00589853, 0.00596474, 0.0060337, 0.00609513, 0.00615249", \
            "0.0058323, 0.00589946, 0.00597432, 0.00603987, 0.00609744", \
            "0.00574717, 0.00580797, 0.00588865, 0.00596782, 0.00603532", \
            "0.00568541, 0.00573566, 0.00581707, 0.00591202, 0.00599296", \
            "0.00590103, 0.00592693, 0.00598432, 0.00607574, 0.006169" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00751627, 0.00757597, 0.00762638, 0.00765539, 0.00767311", \
            "0.00741982, 0.00747803, 0.00753302, 0.00756549, 0.0075835", \
            "0.00732479, 0.00737193, 0.00742924, 0.00747562, 0.00750322", \
            "0.00731591, 0.00735525, 0.00741287, 0.00747506, 0.00751998", \
            "0.00766618, 0.00769618, 0.00774632, 0.0078134, 0.00787318" \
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
            "0.125508, 0.146358, 0.196754, 0.336, 0.726344", \
            "0.13863, 0.159491, 0.20992, 0.349162, 0.739504", \
            "0.170027, 0.190843, 0.241352, 0.380811, 0.771333", \
            "0.246928, 0.268389, 0.3195, 0.45912, 0.849894", \
            "0.377738, 0.402567, 0.456402, 0.596935, 0.988034" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0475542, 0.071898, 0.138503, 0.33465, 0.892028", \
            "0.0475809, 0.0719278, 0.138514, 0.334656, 0.892035", \
            "0.0476776, 0.0720052, 0.138533, 0.334669, 0.892093", \
            "0.0516836, 0.0750609, 0.139921, 0.33484, 0.892152", \
            "0.0679322, 0.0888468, 0.148163, 0.337978, 0.893192" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.140492, 0.169706, 0.243405, 0.451527, 1.03765", \
            "0.153401, 0.182593, 0.256282, 0.464364, 1.05046", \
            "0.189622, 0.218708, 0.29247, 0.500793, 1.08709", \
            "0.28231, 0.311912, 0.385891, 0.594498, 1.18129", \
            "0.43861, 0.471622, 0.547905, 0.75719, 1.34411" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.052421, 0.0872158, 0.181107, 0.453212, 1.22284", \
            "0.05243, 0.0872184, 0.181116, 0.453195, 1.22281", \
            "0.0524684, 0.0872552, 0.181119, 0.453229, 1.22285", \
            "0.0548168, 0.0886699, 0.181479, 0.453257, 1.22289", \
            "0.0669996, 0.0980935, 0.18613, 0.454642, 1.22322" \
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
            "0.00634139, 0.00642589, 0.00651054, 0.00656838, 0.00660249", \
            "0.00628602, 0.00637087, 0.00645931, 0.00651934, 0.00655345", \
            "0.00619656, 0.00627425, 0.0063686, 0.00644243, 0.00648333", \
            "0.0061067, 0.00616859, 0.00626651, 0.00636762, 0.00643402", \
            "0.00628533, 0.00631396, 0.00638176, 0.00648824, 0.00658212" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00622861, 0.00629197, 0.00635721, 0.00640984, 0.00645235", \
            "0.00611578, 0.00617531, 0.00623789, 0.00628569, 0.00632277", \
            "0.00601669, 0.00606654, 0.00612857, 0.00618367, 0.00622427", \
            "0.00600201, 0.00604325, 0.00610443, 0.00617269, 0.00622699", \
            "0.00634667, 0.00637591, 0.00642697, 0.0064979, 0.00656482" \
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
            "0.120454, 0.141032, 0.191517, 0.331304, 0.722219", \
            "0.13138, 0.151962, 0.202473, 0.342252, 0.733174", \
            "0.163389, 0.183952, 0.234589, 0.374558, 0.765483", \
            "0.239917, 0.261037, 0.312354, 0.45238, 0.843632", \
            "0.361527, 0.385215, 0.437798, 0.578149, 0.970144" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0516152, 0.0765472, 0.143936, 0.340679, 0.898392", \
            "0.051669, 0.0765916, 0.143955, 0.340699, 0.898397", \
            "0.0517364, 0.0766436, 0.143954, 0.340749, 0.898414", \
            "0.0564816, 0.0804061, 0.145932, 0.340943, 0.89855", \
            "0.0738212, 0.0942285, 0.153524, 0.344669, 0.900433" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.138144, 0.167163, 0.240598, 0.448412, 1.03425", \
            "0.150537, 0.179529, 0.253018, 0.460863, 1.04672", \
            "0.186403, 0.2153, 0.288937, 0.497165, 1.08321", \
            "0.272046, 0.30144, 0.375349, 0.583837, 1.17062", \
            "0.409654, 0.441292, 0.516882, 0.726113, 1.31308" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0520841, 0.0874275, 0.181805, 0.454074, 1.22372", \
            "0.0520937, 0.0874414, 0.181817, 0.454095, 1.22372", \
            "0.0521496, 0.0874821, 0.181824, 0.454122, 1.22379", \
            "0.0539045, 0.0886661, 0.182216, 0.454142, 1.22387", \
            "0.0615912, 0.0948728, 0.185451, 0.455413, 1.22417" \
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
            "0.00489104, 0.00495495, 0.00502463, 0.00509029, 0.00515111", \
            "0.00478971, 0.0048536, 0.00492797, 0.00499713, 0.00505906", \
            "0.0046806, 0.00473916, 0.00482246, 0.00490957, 0.00498593", \
            "0.00469737, 0.00474262, 0.00482136, 0.00492126, 0.00501058", \
            "0.00516743, 0.00518687, 0.00523637, 0.00532368, 0.00542061" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00766554, 0.00771671, 0.00775258, 0.00776533, 0.00776751", \
            "0.00753074, 0.00757982, 0.00762082, 0.00763806, 0.00764105", \
            "0.00741392, 0.00745499, 0.00750218, 0.00753543, 0.00754949", \
            "0.00741607, 0.0074516, 0.00750181, 0.00755182, 0.00758252", \
            "0.00779196, 0.00781931, 0.00786422, 0.00792148, 0.00796748" \
          );
        }
      }
    }
  }
  cell (kb_ggf_500) {
    area : 31.0464;
    cell_leakage_power : 2135.15;
    leakage_power () {
      when : "!A";
      value : 2239.63;
    }
    leakage_power () {
      when : "A";
      value : 2030.67;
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
      capacitance : 0.00730237;
      rise_capacitance : 0.00732451;
      fall_capacitance : 0.00728022;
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
            "0.855678, 0.87483, 0.913461, 1.00982, 1.27333", \
            "0.861034, 0.880188, 0.918829, 1.01516, 1.27863", \
            "0.884147, 0.903303, 0.94195, 1.03838, 1.30212", \
            "0.963939, 0.983102, 1.02176, 1.11823, 1.38258", \
            "1.1204, 1.13957, 1.17823, 1.27469, 1.53912" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0393802, 0.0545883, 0.0960027, 0.223758, 0.597497", \
            "0.0394163, 0.0546391, 0.0960718, 0.223796, 0.597497", \
            "0.039438, 0.0546723, 0.0960681, 0.223878, 0.597621", \
            "0.0394589, 0.054666, 0.0961004, 0.223798, 0.597717", \
            "0.0394765, 0.054705, 0.0961138, 0.223851, 0.59767" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.850846, 0.868839, 0.904226, 0.987169, 1.20738", \
            "0.859868, 0.877854, 0.913227, 0.996134, 1.21633", \
            "0.889455, 0.907436, 0.942822, 1.02581, 1.2462", \
            "0.983658, 1.00164, 1.03703, 1.12007, 1.34118", \
            "1.19768, 1.21567, 1.25105, 1.33408, 1.55522" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.036569, 0.0497843, 0.0830794, 0.181416, 0.471435", \
            "0.0365975, 0.04982, 0.0831435, 0.181467, 0.471443", \
            "0.0365937, 0.0498305, 0.0831729, 0.181481, 0.471586", \
            "0.0366132, 0.0498478, 0.0831474, 0.181575, 0.47148", \
            "0.0366115, 0.0498375, 0.0831864, 0.181484, 0.471673" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0224566, 0.0225237, 0.0226551, 0.0228413, 0.0229646", \
            "0.0221615, 0.0222281, 0.0223595, 0.0225438, 0.0226616", \
            "0.0217863, 0.0218519, 0.0219815, 0.0221635, 0.0222824", \
            "0.0214684, 0.0215333, 0.0216615, 0.0218396, 0.0219598", \
            "0.0217511, 0.021815, 0.0219414, 0.0221159, 0.022231" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0218047, 0.0218916, 0.0220529, 0.0222196, 0.0222938", \
            "0.0216213, 0.0217077, 0.0218681, 0.0220316, 0.0221032", \
            "0.0213764, 0.0214619, 0.0216197, 0.0217803, 0.021854", \
            "0.0211178, 0.0212027, 0.0213585, 0.0215149, 0.0215934", \
            "0.0213303, 0.0214143, 0.021568, 0.0217197, 0.0217858" \
          );
        }
      }
    }
  }
  cell (kb_ggf_180) {
    area : 19.9584;
    cell_leakage_power : 1003.45;
    leakage_power () {
      when : "!A";
      value : 1107.93;
    }
    leakage_power () {
      when : "A";
      value : 898.961;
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
      capacitance : 0.00514252;
      rise_capacitance : 0.00516545;
      fall_capacitance : 0.00511959;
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
            "0.310566, 0.329247, 0.367496, 0.463592, 0.726952", \
            "0.318492, 0.337167, 0.375407, 0.471464, 0.734796", \
            "0.347099, 0.365777, 0.404037, 0.500192, 0.763805", \
            "0.425528, 0.444206, 0.482461, 0.578594, 0.842316", \
            "0.59563, 0.616115, 0.656115, 0.75297, 1.0168" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0373038, 0.0528194, 0.0947795, 0.223229, 0.597475", \
            "0.0373299, 0.0528563, 0.0948248, 0.223234, 0.597485", \
            "0.0373293, 0.0528467, 0.0948618, 0.223332, 0.597596", \
            "0.0373463, 0.0528852, 0.0948297, 0.223282, 0.597683", \
            "0.0438837, 0.0590282, 0.0993057, 0.225108, 0.597815" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.301988, 0.319735, 0.354824, 0.437372, 0.657418", \
            "0.31262, 0.330352, 0.365414, 0.447919, 0.667958", \
            "0.345046, 0.362776, 0.397848, 0.480425, 0.700625", \
            "0.429323, 0.447048, 0.482115, 0.564702, 0.785148", \
            "0.599413, 0.618447, 0.65511, 0.73901, 0.959988" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0352818, 0.0486184, 0.0821125, 0.180843, 0.471359", \
            "0.0352992, 0.0486564, 0.0821843, 0.180864, 0.471362", \
            "0.035291, 0.0486332, 0.0821787, 0.180902, 0.471482", \
            "0.0353135, 0.0486475, 0.0821778, 0.180907, 0.471567", \
            "0.0401286, 0.0533874, 0.0862447, 0.183293, 0.472175" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0114219, 0.0115008, 0.0116491, 0.0118364, 0.0119274", \
            "0.0111563, 0.0112349, 0.0113829, 0.0115675, 0.0116564", \
            "0.0108788, 0.0109567, 0.0111026, 0.0112837, 0.0113723", \
            "0.0107798, 0.0108564, 0.0109998, 0.0111768, 0.0112681", \
            "0.0112, 0.011249, 0.0113592, 0.011527, 0.0116479" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0110934, 0.0111932, 0.0113658, 0.0115193, 0.0115668", \
            "0.0109159, 0.0110148, 0.0111862, 0.0113369, 0.0113849", \
            "0.0107009, 0.0107986, 0.0109667, 0.011114, 0.0111629", \
            "0.0105846, 0.0106808, 0.0108456, 0.0109906, 0.011049", \
            "0.0110033, 0.0110738, 0.0112172, 0.0113729, 0.011449" \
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
