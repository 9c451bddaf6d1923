/* Written by zurin.liberty from the zurin.characterise results in build/characterise/slow_1p08V_125C.json; do not edit. */
library (zurin_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_fanout : 8;
  default_max_transition : 0.8;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
    index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
    index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
  }
  cell (zr_inv_2) {
    area : 12.096;
    cell_leakage_power : 530.98;
    leakage_power () {
      when : "!A";
      value : 261.748;
    }
    leakage_power () {
      when : "A";
      value : 800.212;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00585873;
      rise_capacitance : 0.00585769;
      fall_capacitance : 0.00585976;
      max_transition : 0.8;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0232644, 0.039477, 0.0705888, 0.147526, 0.326638", \
            "0.032334, 0.0485981, 0.0800635, 0.15734, 0.336644", \
            "0.0576502, 0.079775, 0.111371, 0.188887, 0.368518", \
            "0.0944276, 0.138313, 0.19371, 0.280435, 0.460048", \
            "0.140083, 0.216045, 0.31659, 0.472874, 0.690611" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.018572, 0.0404935, 0.0844032, 0.194223, 0.450485", \
            "0.0187153, 0.0404942, 0.0844037, 0.194221, 0.450485", \
            "0.0347015, 0.0488043, 0.08574, 0.194223, 0.450486", \
            "0.07146, 0.096045, 0.127466, 0.207555, 0.450486", \
            "0.133152, 0.179761, 0.237286, 0.324742, 0.501177" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0184605, 0.0299094, 0.0521104, 0.107183, 0.235489", \
            "0.0280102, 0.039678, 0.0621294, 0.117388, 0.245781", \
            "0.0510804, 0.070138, 0.0945539, 0.149963, 0.278518", \
            "0.0847815, 0.123098, 0.171035, 0.243906, 0.372393", \
            "0.126124, 0.194189, 0.28257, 0.418202, 0.604843" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0125479, 0.0272903, 0.0567956, 0.13063, 0.302928", \
            "0.0134565, 0.0272814, 0.056791, 0.13063, 0.302929", \
            "0.0289912, 0.0387142, 0.0603657, 0.13063, 0.302929", \
            "0.0634089, 0.0825784, 0.106313, 0.152975, 0.304015", \
            "0.124445, 0.16235, 0.207427, 0.273961, 0.379688" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0057515, 0.0059484, 0.0060377, 0.00608394, 0.00610243", \
            "0.0054387, 0.00567451, 0.00586435, 0.00599828, 0.00606354", \
            "0.00533515, 0.00543882, 0.00560534, 0.00581541, 0.00597063", \
            "0.00561795, 0.00555278, 0.00554682, 0.00563583, 0.00580314", \
            "0.00681534, 0.00648428, 0.00619482, 0.00594492, 0.0058418" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "-0.000728329, -0.000575783, -0.000511229, -0.00047986, -0.000466639", \
            "-0.00103298, -0.000794441, -0.000635818, -0.000538142, -0.000492451", \
            "-0.0011953, -0.00105456, -0.000866805, -0.000679279, -0.000563591", \
            "-0.00090733, -0.000966926, -0.00095138, -0.00083295, -0.000679292", \
            "0.000357336, 2.2579e-05, -0.000277169, -0.000522783, -0.000606258" \
          );
        }
      }
    }
  }
  cell (zr_eclk_1) {
    area : 79.8336;
    cell_leakage_power : 3051.3;
    leakage_power () {
      when : "!CLK";
      value : 2932.74;
    }
    leakage_power () {
      when : "CLK";
      value : 3169.85;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0147754;
      rise_capacitance : 0.0147591;
      fall_capacitance : 0.0147918;
      max_transition : 0.8;
    }
    pin (CKL) {
      direction : output;
      function : "CLK";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0867636, 0.106247, 0.139099, 0.21695, 0.396934", \
            "0.0964376, 0.115907, 0.148784, 0.226665, 0.406662", \
            "0.128611, 0.147905, 0.180736, 0.25874, 0.438917", \
            "0.2117, 0.23246, 0.265527, 0.343281, 0.523721", \
            "0.33874, 0.367024, 0.404251, 0.482341, 0.662938" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0274863, 0.0472512, 0.0892995, 0.197938, 0.45612", \
            "0.0274969, 0.0472616, 0.0893043, 0.197943, 0.456126", \
            "0.0275789, 0.0473692, 0.0893254, 0.197958, 0.456154", \
            "0.0348349, 0.0518146, 0.091008, 0.198255, 0.456272", \
            "0.0575936, 0.0722381, 0.104125, 0.203961, 0.458228" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.76639, 0.796194, 0.84005, 0.931333, 1.13059", \
            "0.772243, 0.802047, 0.845904, 0.937187, 1.13644", \
            "0.799593, 0.829396, 0.873253, 0.964536, 1.16379", \
            "0.887383, 0.917187, 0.961044, 1.05233, 1.25158", \
            "1.06483, 1.09463, 1.13849, 1.22977, 1.42903" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0519874, 0.0738186, 0.115393, 0.222342, 0.482919", \
            "0.0519725, 0.0738296, 0.115391, 0.22234, 0.48292", \
            "0.0519796, 0.0738291, 0.115393, 0.222341, 0.48292", \
            "0.051984, 0.0738289, 0.115395, 0.222342, 0.48292", \
            "0.0519853, 0.0738319, 0.115393, 0.222342, 0.482921" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0108196, 0.0109032, 0.010966, 0.0110003, 0.0110131", \
            "0.0107338, 0.0108154, 0.0108802, 0.010917, 0.0109299", \
            "0.0105852, 0.0106505, 0.0107121, 0.0107609, 0.0107847", \
            "0.0104947, 0.0105359, 0.0105875, 0.0106437, 0.010686", \
            "0.010799, 0.0108026, 0.0108244, 0.0108665, 0.0109142" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0152014, 0.0152398, 0.0152985, 0.0153683, 0.0154174", \
            "0.0150373, 0.0150756, 0.0151342, 0.0152039, 0.0152529", \
            "0.0149341, 0.0149724, 0.015031, 0.0151007, 0.0151498", \
            "0.0149667, 0.0150051, 0.0150637, 0.0151334, 0.0151823", \
            "0.015341, 0.0153793, 0.0154378, 0.0155076, 0.0155565" \
          );
        }
      }
    }
    pin (CTL) {
      direction : output;
      function : "!CLK";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0345434, 0.0508655, 0.0823114, 0.159843, 0.339061", \
            "0.0432866, 0.0598801, 0.0916679, 0.169505, 0.348873", \
            "0.0737875, 0.0912118, 0.122942, 0.201068, 0.380748", \
            "0.129014, 0.162446, 0.210158, 0.29285, 0.472422", \
            "0.206782, 0.264765, 0.350278, 0.493954, 0.704547" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0307668, 0.0531788, 0.0976985, 0.208103, 0.46348", \
            "0.0307911, 0.0532479, 0.0977727, 0.208135, 0.462626", \
            "0.0409252, 0.0579174, 0.0982366, 0.208198, 0.46169", \
            "0.0837233, 0.104277, 0.133858, 0.218932, 0.461221", \
            "0.15509, 0.193603, 0.245971, 0.330218, 0.492904" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.735432, 0.7806, 0.847892, 0.965746, 1.16373", \
            "0.743827, 0.788987, 0.856271, 0.974118, 1.1721", \
            "0.770866, 0.816015, 0.883286, 1.0011, 1.19904", \
            "0.837245, 0.882399, 0.949674, 1.06747, 1.26534", \
            "0.924045, 0.969201, 1.03651, 1.15439, 1.35233" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.120649, 0.150521, 0.196508, 0.280987, 0.47032", \
            "0.120645, 0.150521, 0.196509, 0.280988, 0.470326", \
            "0.120646, 0.150524, 0.196511, 0.28099, 0.470344", \
            "0.120647, 0.150525, 0.196512, 0.28099, 0.470358", \
            "0.120658, 0.150526, 0.196472, 0.280862, 0.470259" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0152226, 0.0152702, 0.0153404, 0.0155321, 0.0157444", \
            "0.0150657, 0.0151417, 0.015244, 0.015463, 0.0156853", \
            "0.0149476, 0.0150077, 0.0151178, 0.0153687, 0.0156161", \
            "0.0149643, 0.0149895, 0.0150622, 0.0152879, 0.0155427", \
            "0.0153079, 0.0152686, 0.015282, 0.0154538, 0.015606" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0106992, 0.0105934, 0.0105429, 0.0105544, 0.0106209", \
            "0.0106135, 0.0105082, 0.0104578, 0.0104692, 0.0105347", \
            "0.0104728, 0.0103661, 0.0103152, 0.010326, 0.0103881", \
            "0.0104023, 0.0102955, 0.0102445, 0.0102553, 0.0103142", \
            "0.0107358, 0.0106293, 0.0105806, 0.0106006, 0.0106693" \
          );
        }
      }
    }
    pin (PCK) {
      direction : output;
      function : "CLK";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0837052, 0.103157, 0.135808, 0.213445, 0.392916", \
            "0.0933949, 0.112826, 0.145498, 0.22316, 0.402633", \
            "0.125552, 0.144824, 0.17747, 0.255249, 0.434829", \
            "0.207597, 0.228634, 0.261719, 0.339367, 0.519009", \
            "0.331534, 0.360537, 0.398127, 0.47655, 0.655963" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0259873, 0.0455908, 0.0874229, 0.196083, 0.452119", \
            "0.0259891, 0.0455924, 0.087426, 0.196086, 0.452119", \
            "0.0260135, 0.0456833, 0.0874502, 0.196092, 0.452119", \
            "0.0331756, 0.0501738, 0.0892656, 0.196382, 0.452163", \
            "0.054367, 0.0695561, 0.101815, 0.20137, 0.453882" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "1.01351, 1.04273, 1.08581, 1.17604, 1.37458", \
            "1.01936, 1.04859, 1.09166, 1.1819, 1.38044", \
            "1.04671, 1.07594, 1.11901, 1.20925, 1.40779", \
            "1.13451, 1.16373, 1.2068, 1.29704, 1.49558", \
            "1.31195, 1.34118, 1.38425, 1.47449, 1.67303" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0449972, 0.0674128, 0.109375, 0.216867, 0.478271", \
            "0.0449953, 0.0674189, 0.109377, 0.216866, 0.478272", \
            "0.0449981, 0.0674144, 0.109373, 0.216865, 0.478271", \
            "0.0449976, 0.0674115, 0.109374, 0.216866, 0.478271", \
            "0.0449956, 0.0674189, 0.109378, 0.216867, 0.478272" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0108124, 0.0108825, 0.0109332, 0.0109619, 0.0109742", \
            "0.0107268, 0.010795, 0.0108474, 0.0108782, 0.0108903", \
            "0.0105793, 0.0106333, 0.0106833, 0.0107246, 0.0107458", \
            "0.0104904, 0.0105228, 0.010564, 0.0106121, 0.010649", \
            "0.0107977, 0.0108005, 0.0108221, 0.0108611, 0.0109034" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0152064, 0.0152504, 0.0153085, 0.015365, 0.015397", \
            "0.0150423, 0.0150864, 0.0151444, 0.0152009, 0.0152329", \
            "0.0149391, 0.0149831, 0.0150412, 0.0150976, 0.0151296", \
            "0.0149718, 0.0150158, 0.0150738, 0.0151303, 0.0151623", \
            "0.015346, 0.01539, 0.0154481, 0.0155045, 0.0155365" \
          );
        }
      }
    }
  }
  cell (zr_tap) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (zr_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (zr_fill_4) {
    area : 9.6768;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
