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
      capacitance : 0.00352562;
      rise_capacitance : 0.00352562;
      fall_capacitance : 0.00352562;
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
            "0.00155644, 0.00166576, 0.00173597, 0.00176983, 0.00178324", \
            "0.00137094, 0.00148331, 0.00161826, 0.00171642, 0.00176224", \
            "0.00133297, 0.00137592, 0.00147564, 0.0016155, 0.00171522", \
            "0.00155698, 0.00150427, 0.00147629, 0.00152335, 0.00163516", \
            "0.00255148, 0.00232601, 0.00205393, 0.00180219, 0.001683" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00171037, 0.00180835, 0.00186599, 0.00189244, 0.00190245", \
            "0.00150997, 0.00163519, 0.00176577, 0.00184967, 0.00188619", \
            "0.00145168, 0.00150795, 0.00162663, 0.00176478, 0.00184975", \
            "0.00168416, 0.00163355, 0.00161448, 0.00167982, 0.0017879", \
            "0.0027215, 0.00250391, 0.00222835, 0.00197203, 0.00185913" \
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
    area : 17.7408;
    cell_leakage_power : 1656.42;
    leakage_power () {
      when : "!CLK & !D";
      value : 242.762;
    }
    leakage_power () {
      when : "!CLK & D";
      value : 560.423;
    }
    leakage_power () {
      when : "CLK & !D";
      value : 433.545;
    }
    leakage_power () {
      when : "CLK & D";
      value : 5388.95;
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
      capacitance : 0.00216615;
      rise_capacitance : 0.00216695;
      fall_capacitance : 0.00216535;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.06875, 0.0955625, 0.10175", \
            "0.122375, 0.147125, 0.136812", \
            "0.194562, 0.2255, 0.176" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "0.104844, 0.133719, 0.348219", \
            "0.148156, 0.177031, 0.379156", \
            "0.226531, 0.243031, 0.424531" \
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
            "0.04125, 0.0969375, 0.224812", \
            "0.018875, 0.0721875, 0.193875", \
            "0.033, 0.09075, 0.193875" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.12, 0.35");
          index_2 ("0.01, 0.12, 1");
          values ( \
            "-0.0407813, -0.0762188, -0.113344", \
            "-0.0728438, -0.103219, -0.135281", \
            "-0.104906, -0.130219, -0.158906" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000949511, 0.000789529, 0.000791808" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "4.04768e-05, 2.23988e-05, 2.11679e-05" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00187512, 0.00166864, 0.00217772" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00214438, 0.00201071, 0.00230374" \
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
      capacitance : 0.00417117;
      rise_capacitance : 0.00417907;
      fall_capacitance : 0.00416326;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.0825, 0.187687, 0.471969" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.101406, 0.185625, 0.639375" \
          );
        }
      }
      internal_power () {
        when : "D & !QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.000831736, 0.000782671, 0.000741763" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "-0.000770452, -0.000751941, -0.000730713" \
          );
        }
      }
      internal_power () {
        when : "!D & QN";
        rise_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00422503, 0.00388876, 0.00484883" \
          );
        }
        fall_power (input_power_template_3) {
          index_1 ("0.01, 0.12, 1");
          values ( \
            "0.00289368, 0.00267575, 0.00328608" \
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
            "0.0769822, 0.0925117, 0.128736, 0.228268, 0.505951", \
            "0.0936163, 0.109557, 0.146133, 0.245754, 0.523057", \
            "0.12676, 0.143336, 0.1804, 0.280202, 0.557189", \
            "0.184419, 0.203564, 0.242684, 0.343526, 0.620427", \
            "0.269755, 0.294531, 0.338333, 0.440845, 0.719881" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0258844, 0.0434947, 0.0912021, 0.232359, 0.633865", \
            "0.0272076, 0.0446464, 0.0919272, 0.232754, 0.634209", \
            "0.0292582, 0.0461237, 0.0927016, 0.233103, 0.634495", \
            "0.0343323, 0.0505642, 0.0954976, 0.233875, 0.634409", \
            "0.0490505, 0.06368, 0.103181, 0.236069, 0.63544" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0482389, 0.0845423, 0.176855, 0.440962, 1.18924", \
            "0.0618543, 0.098823, 0.192823, 0.461795, 1.22381", \
            "0.0968969, 0.134707, 0.230464, 0.504546, 1.28102", \
            "0.161232, 0.225059, 0.331955, 0.610014, 1.39822", \
            "0.236005, 0.363208, 0.561031, 0.893726, 1.69018" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0407975, 0.0884486, 0.215131, 0.579327, 1.60912", \
            "0.0418084, 0.090439, 0.219683, 0.591228, 1.64169", \
            "0.0485285, 0.0930844, 0.22441, 0.603728, 1.67611", \
            "0.0901397, 0.133075, 0.239704, 0.613473, 1.70385", \
            "0.184796, 0.257137, 0.380565, 0.669735, 1.72293" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00465981, 0.00475101, 0.0048135, 0.00479545, 0.00438707", \
            "0.00442499, 0.00451625, 0.00458994, 0.00457627, 0.00411225", \
            "0.00416525, 0.0042725, 0.00437349, 0.00438019, 0.00386946", \
            "0.00409228, 0.00421204, 0.00433649, 0.004382, 0.0038892", \
            "0.00479169, 0.00490319, 0.00503493, 0.0051355, 0.00479992" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00216117, 0.00209204, 0.00204201, 0.00201699, 0.00200534", \
            "0.00210592, 0.00203894, 0.00198998, 0.00196553, 0.00195428", \
            "0.00205996, 0.00199316, 0.00194402, 0.00191963, 0.00190851", \
            "0.0020539, 0.00197927, 0.00192433, 0.00189763, 0.00188558", \
            "0.00201352, 0.00190597, 0.00182566, 0.00178598, 0.00176904" \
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
