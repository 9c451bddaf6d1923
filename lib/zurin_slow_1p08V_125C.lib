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
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.008, 0.1, 0.8");
    index_2 ("0.008, 0.1, 0.8");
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
  cell (zr_idff_1) {
    area : 82.2528;
    cell_leakage_power : 2048.17;
    leakage_power () {
      when : "!D&!CLK&CTL&!RESET_B";
      value : 1977.42;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&!Q";
      value : 2082.08;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&Q";
      value : 2038.48;
    }
    leakage_power () {
      when : "!D&CLK&CTL&!RESET_B";
      value : 2052.97;
    }
    leakage_power () {
      when : "!D&CLK&CTL&RESET_B";
      value : 1994.51;
    }
    leakage_power () {
      when : "D&!CLK&CTL&!RESET_B";
      value : 2123.29;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&!Q";
      value : 2227.98;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&Q";
      value : 1846.13;
    }
    leakage_power () {
      when : "D&CLK&CTL&!RESET_B";
      value : 2198.84;
    }
    leakage_power () {
      when : "D&CLK&CTL&RESET_B";
      value : 1940;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    latch (IQ, IQN) {
      enable : "CLK&CTL";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0031494;
      rise_capacitance : 0.00318406;
      fall_capacitance : 0.00311473;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0625, -0.0996094, -0.402344", \
            "-0.0292969, -0.0664062, -0.369141", \
            "0.154297, 0.115234, -0.205078" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.175781, 0.142578, 0.0957031", \
            "0.208984, 0.175781, 0.123047", \
            "0.416016, 0.382812, 0.242188" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.113281, 0.150391, 0.458984", \
            "0.078125, 0.115234, 0.425781", \
            "-0.0898438, -0.0507812, 0.269531" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.105469, -0.0761719, 0.101562", \
            "-0.140625, -0.109375, 0.0644531", \
            "-0.341797, -0.306641, -0.109375" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0024312;
      rise_capacitance : 0.00243181;
      fall_capacitance : 0.00243058;
      max_transition : 0.8;
    }
    pin (CTL) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00158735;
      rise_capacitance : 0.00158833;
      fall_capacitance : 0.00158637;
      max_transition : 0.8;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00666421;
      rise_capacitance : 0.00666274;
      fall_capacitance : 0.00666569;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.152344, 0.164062, 0.560547", \
            "0.189453, 0.203125, 0.583984", \
            "0.394531, 0.398438, 0.664062" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.136719, -0.152344, -0.341797", \
            "-0.175781, -0.191406, -0.375", \
            "-0.380859, -0.386719, -0.521484" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1475;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.328246, 0.365221, 0.420307, 0.534977, 0.872222", \
            "0.336591, 0.373575, 0.428666, 0.543335, 0.880582", \
            "0.364995, 0.401985, 0.457071, 0.571743, 0.90899", \
            "0.442709, 0.479701, 0.534795, 0.649467, 0.986709", \
            "0.569315, 0.606311, 0.661433, 0.776112, 1.11335" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0486018, 0.0792652, 0.136513, 0.274544, 0.738931", \
            "0.0486285, 0.0793292, 0.136524, 0.274529, 0.738927", \
            "0.0485449, 0.0792551, 0.136518, 0.274549, 0.738933", \
            "0.0485746, 0.079282, 0.136512, 0.274546, 0.738932", \
            "0.048661, 0.0793627, 0.136534, 0.274532, 0.738942" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.346819, 0.399098, 0.47626, 0.613948, 0.999766", \
            "0.35512, 0.407391, 0.484558, 0.622241, 1.00806", \
            "0.383388, 0.435659, 0.512825, 0.650506, 1.03632", \
            "0.459638, 0.511915, 0.58905, 0.726738, 1.11256", \
            "0.592772, 0.645183, 0.72237, 0.860065, 1.24595" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0706085, 0.111532, 0.174499, 0.309543, 0.797723", \
            "0.070627, 0.111533, 0.174509, 0.309531, 0.797721", \
            "0.0706275, 0.111534, 0.17451, 0.309532, 0.797722", \
            "0.0705999, 0.111566, 0.174515, 0.309557, 0.797724", \
            "0.0713536, 0.112205, 0.174936, 0.30967, 0.797732" \
          );
        }
      }
      timing () {
        related_pin : "D";
        when : "CLK&CTL&RESET_B";
        sdf_cond : "CLK&CTL&RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.183125, 0.220139, 0.275301, 0.38999, 0.72717", \
            "0.191574, 0.2286, 0.283763, 0.398459, 0.735639", \
            "0.21717, 0.254175, 0.309325, 0.424034, 0.761228", \
            "0.287145, 0.324192, 0.379387, 0.494232, 0.83156", \
            "0.419772, 0.463255, 0.523091, 0.640924, 0.978957" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0485685, 0.0792156, 0.136451, 0.274459, 0.73891", \
            "0.0485092, 0.0791837, 0.13644, 0.274473, 0.738915", \
            "0.0485242, 0.0792114, 0.136448, 0.274479, 0.738915", \
            "0.0493877, 0.079787, 0.136811, 0.274627, 0.738934", \
            "0.0631645, 0.0927304, 0.146622, 0.279621, 0.739682" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.275825, 0.328039, 0.405101, 0.542549, 0.928317", \
            "0.285423, 0.33765, 0.414714, 0.552171, 0.937937", \
            "0.310974, 0.363199, 0.440249, 0.577709, 0.963485", \
            "0.378062, 0.430208, 0.507144, 0.644574, 1.03042", \
            "0.528841, 0.585187, 0.665156, 0.803495, 1.18966" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.070371, 0.111399, 0.174217, 0.30927, 0.797701", \
            "0.0703386, 0.111421, 0.174216, 0.309268, 0.797699", \
            "0.0702999, 0.111425, 0.174208, 0.309272, 0.7977", \
            "0.0703169, 0.111485, 0.174266, 0.309287, 0.797699", \
            "0.0803112, 0.1211, 0.180657, 0.311492, 0.798079" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "!CLK";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.366807, 0.433313, 0.522317, 0.66275, 1.04806", \
            "0.376065, 0.442583, 0.531589, 0.672035, 1.05734", \
            "0.407474, 0.473985, 0.562997, 0.70345, 1.08877", \
            "0.499244, 0.565763, 0.654696, 0.795088, 1.18045", \
            "0.735423, 0.801782, 0.890215, 1.03028, 1.41566" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0946073, 0.14207, 0.196312, 0.316032, 0.798021", \
            "0.0946438, 0.142073, 0.196311, 0.316017, 0.798019", \
            "0.0946613, 0.142073, 0.196307, 0.316028, 0.79802", \
            "0.094714, 0.142098, 0.196346, 0.316076, 0.798021", \
            "0.0965951, 0.143177, 0.196748, 0.316154, 0.798025" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0241494, 0.0242055, 0.0242297, 0.0241318, 0.0235834", \
            "0.0241155, 0.0241707, 0.0241958, 0.0240976, 0.0235493", \
            "0.0240263, 0.0240813, 0.0241057, 0.0240082, 0.0234598", \
            "0.0238568, 0.023912, 0.0239367, 0.0238393, 0.0232891", \
            "0.0238298, 0.023885, 0.0239093, 0.0238133, 0.0232602" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0227186, 0.0227867, 0.0229471, 0.0232492, 0.0237292", \
            "0.0226881, 0.0227559, 0.0229165, 0.0232189, 0.0236982", \
            "0.0226012, 0.0226689, 0.0228295, 0.0231332, 0.0236108", \
            "0.022407, 0.0224727, 0.0226309, 0.0229388, 0.0234144", \
            "0.022433, 0.0224832, 0.0226255, 0.0229395, 0.0234198" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.015584, 0.0156857, 0.0158032, 0.015911, 0.015992", \
            "0.015537, 0.0156378, 0.0157567, 0.0158644, 0.0159444", \
            "0.0154898, 0.0155883, 0.0157036, 0.015813, 0.0158956", \
            "0.0154706, 0.0155449, 0.0156459, 0.0157595, 0.0158614", \
            "0.0156925, 0.0157088, 0.0157693, 0.0158703, 0.0159948" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0172953, 0.0173419, 0.0174521, 0.0175958, 0.0177283", \
            "0.0172621, 0.0173087, 0.0174194, 0.0175635, 0.0176957", \
            "0.0171655, 0.0172119, 0.0173209, 0.0174653, 0.0175983", \
            "0.0170239, 0.0170615, 0.0171561, 0.0172945, 0.0174378", \
            "0.0171142, 0.0170967, 0.0171444, 0.017256, 0.0174115" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0173085, 0.0172988, 0.0173967, 0.0176432, 0.0180269", \
            "0.0172302, 0.0172173, 0.0173109, 0.0175527, 0.0179275", \
            "0.0171347, 0.0171208, 0.0172126, 0.0174543, 0.0178236", \
            "0.0169581, 0.0169431, 0.0170278, 0.0172624, 0.017633", \
            "0.0168462, 0.0167903, 0.0168303, 0.017036, 0.0174064" \
          );
        }
      }
    }
    pin (ERR) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.006;
      timing () {
        related_pin : "D";
        when : "CLK&!CTL&RESET_B";
        sdf_cond : "CLK&!CTL&RESET_B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.86377, 0.880351, 0.894751, 0.913557, 0.93003", \
            "0.871583, 0.888105, 0.902448, 0.921186, 0.937593", \
            "0.896411, 0.912868, 0.927154, 0.945818, 0.962154", \
            "0.963936, 0.980365, 0.996136, 1.01974, 1.04044", \
            "1.22975, 1.25031, 1.26831, 1.29191, 1.31261" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.107556, 0.11675, 0.124908, 0.13581, 0.145723", \
            "0.107067, 0.116216, 0.124311, 0.13523, 0.145059", \
            "0.106537, 0.115647, 0.123728, 0.134602, 0.144406", \
            "0.10626, 0.115379, 0.165957, 0.179081, 0.190789", \
            "0.144886, 0.15607, 0.165935, 0.179075, 0.190791" \
          );
        }
      }
      timing () {
        related_pin : "CTL";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.778997, 0.802032, 0.822431, 0.849608, 0.873842", \
            "0.788782, 0.811751, 0.832128, 0.859296, 0.883506", \
            "0.812193, 0.835116, 0.855448, 0.882531, 0.906678", \
            "0.864447, 0.887338, 0.907638, 0.934671, 0.958781", \
            "0.965313, 0.988175, 1.00845, 1.03545, 1.05953" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.172325, 0.186071, 0.198544, 0.215538, 0.231174", \
            "0.172327, 0.186086, 0.198539, 0.215551, 0.231164", \
            "0.172328, 0.186087, 0.19854, 0.215549, 0.231164", \
            "0.172322, 0.186077, 0.198549, 0.21556, 0.231178", \
            "0.172334, 0.186082, 0.198564, 0.215566, 0.231193" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0180774, 0.0180686, 0.0180686, 0.0180762, 0.0180883", \
            "0.0180759, 0.0180673, 0.0180675, 0.0180752, 0.0180874", \
            "0.018084, 0.0180758, 0.018076, 0.0180841, 0.0180964", \
            "0.0180758, 0.0180677, 0.00663551, 0.00673524, 0.00684636", \
            "0.00680112, 0.00684043, 0.00689722, 0.00699962, 0.00711329" \
          );
        }
      }
      internal_power () {
        related_pin : "CTL";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0159243, 0.0157499, 0.0155991, 0.0153981, 0.0152146", \
            "0.0160062, 0.0158326, 0.0156831, 0.0154848, 0.0153037", \
            "0.0159933, 0.015822, 0.0156748, 0.0154792, 0.0153004", \
            "0.0154474, 0.0152753, 0.0151275, 0.0149311, 0.0147522", \
            "0.0143778, 0.0142056, 0.014058, 0.0138621, 0.0136841" \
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
