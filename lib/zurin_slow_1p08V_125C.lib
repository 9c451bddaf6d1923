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
    area : 89.5104;
    cell_leakage_power : 4170.71;
    leakage_power () {
      when : "!D&!CLK&CTL&!RESET_B";
      value : 4099.96;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&!Q";
      value : 4204.62;
    }
    leakage_power () {
      when : "!D&!CLK&CTL&RESET_B&Q";
      value : 4161.01;
    }
    leakage_power () {
      when : "!D&CLK&CTL&!RESET_B";
      value : 4175.51;
    }
    leakage_power () {
      when : "!D&CLK&CTL&RESET_B";
      value : 4117.05;
    }
    leakage_power () {
      when : "D&!CLK&CTL&!RESET_B";
      value : 4245.83;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&!Q";
      value : 4350.53;
    }
    leakage_power () {
      when : "D&!CLK&CTL&RESET_B&Q";
      value : 3968.66;
    }
    leakage_power () {
      when : "D&CLK&CTL&!RESET_B";
      value : 4321.38;
    }
    leakage_power () {
      when : "D&CLK&CTL&RESET_B";
      value : 4062.56;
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
      capacitance : 0.00314955;
      rise_capacitance : 0.0031849;
      fall_capacitance : 0.00311419;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.0605469, -0.0976562, -0.400391", \
            "-0.0292969, -0.0644531, -0.369141", \
            "0.158203, 0.117188, -0.203125" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "0.177734, 0.146484, 0.0976562", \
            "0.210938, 0.179688, 0.125", \
            "0.419922, 0.386719, 0.244141" \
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
            "0.111328, 0.150391, 0.458984", \
            "0.0761719, 0.115234, 0.423828", \
            "-0.0917969, -0.0527344, 0.267578" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.1, 0.8");
          index_2 ("0.008, 0.1, 0.8");
          values ( \
            "-0.107422, -0.078125, 0.0996094", \
            "-0.142578, -0.111328, 0.0625", \
            "-0.34375, -0.310547, -0.111328" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00243123;
      rise_capacitance : 0.0024318;
      fall_capacitance : 0.00243066;
      max_transition : 0.8;
    }
    pin (CTL) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00158878;
      rise_capacitance : 0.00158995;
      fall_capacitance : 0.00158761;
      max_transition : 0.8;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00666901;
      rise_capacitance : 0.00666746;
      fall_capacitance : 0.00667056;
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
            "0.396484, 0.400391, 0.664062" \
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
            "-0.138672, -0.152344, -0.341797", \
            "-0.175781, -0.191406, -0.375", \
            "-0.382812, -0.386719, -0.521484" \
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
            "0.329681, 0.366902, 0.42228, 0.537425, 0.874899", \
            "0.338007, 0.375222, 0.430605, 0.545751, 0.883222", \
            "0.366415, 0.403639, 0.459022, 0.574167, 0.91164", \
            "0.44413, 0.481355, 0.53674, 0.651888, 0.989356", \
            "0.570746, 0.607967, 0.663378, 0.778533, 1.116" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0488598, 0.0796991, 0.137128, 0.275232, 0.739098", \
            "0.0489389, 0.0797654, 0.137113, 0.275227, 0.739097", \
            "0.0489423, 0.0797609, 0.137132, 0.275212, 0.739094", \
            "0.0488537, 0.0796839, 0.137125, 0.275227, 0.739097", \
            "0.0489472, 0.0797763, 0.137123, 0.275225, 0.739108" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.349359, 0.402063, 0.479877, 0.618455, 1.00452", \
            "0.357658, 0.410356, 0.488178, 0.626749, 1.01281", \
            "0.385921, 0.438629, 0.516441, 0.655016, 1.04108", \
            "0.462193, 0.514878, 0.592676, 0.731246, 1.11731", \
            "0.59532, 0.648139, 0.725982, 0.864558, 1.25069" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0711867, 0.112377, 0.175921, 0.310794, 0.797931", \
            "0.0711862, 0.112381, 0.175944, 0.310779, 0.797928", \
            "0.0711586, 0.112379, 0.175929, 0.310789, 0.79793", \
            "0.0712103, 0.112398, 0.175963, 0.31079, 0.79793", \
            "0.0719116, 0.113053, 0.176358, 0.31091, 0.797939" \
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
            "0.184533, 0.22178, 0.277232, 0.392399, 0.729803", \
            "0.19301, 0.230259, 0.285714, 0.400885, 0.738289", \
            "0.2186, 0.255842, 0.311286, 0.426471, 0.763891", \
            "0.288652, 0.325929, 0.381409, 0.496729, 0.834284", \
            "0.421994, 0.465685, 0.525792, 0.644118, 0.982368" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0488845, 0.0796475, 0.137046, 0.275154, 0.739079", \
            "0.0488867, 0.0796545, 0.137044, 0.275154, 0.739079", \
            "0.0489157, 0.079705, 0.137059, 0.275158, 0.739078", \
            "0.0495545, 0.0802232, 0.137397, 0.275322, 0.739101", \
            "0.0633443, 0.0930846, 0.147216, 0.280304, 0.739833" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.278305, 0.330952, 0.408675, 0.547005, 0.933019", \
            "0.287922, 0.340576, 0.418301, 0.55664, 0.942654", \
            "0.313519, 0.366151, 0.443875, 0.582211, 0.968232", \
            "0.380622, 0.433181, 0.510791, 0.649095, 1.03518", \
            "0.531962, 0.588671, 0.669265, 0.808404, 1.1948" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0709456, 0.112254, 0.175653, 0.310511, 0.797907", \
            "0.070934, 0.112263, 0.175638, 0.310511, 0.797907", \
            "0.0709609, 0.112261, 0.175668, 0.310494, 0.797905", \
            "0.0709762, 0.112315, 0.175719, 0.310513, 0.797904", \
            "0.0808087, 0.121838, 0.181953, 0.312626, 0.79827" \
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
            "0.370503, 0.437627, 0.527845, 0.669363, 1.05496", \
            "0.379766, 0.446905, 0.53713, 0.678657, 1.06426", \
            "0.411199, 0.478334, 0.568557, 0.710098, 1.09571", \
            "0.502987, 0.570137, 0.660288, 0.801761, 1.18742", \
            "0.73927, 0.806227, 0.895879, 1.03702, 1.42269" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0954975, 0.143576, 0.198583, 0.317649, 0.798285", \
            "0.0954671, 0.143585, 0.198586, 0.317639, 0.798288", \
            "0.0955243, 0.143604, 0.198596, 0.317637, 0.798285", \
            "0.0955566, 0.143628, 0.198644, 0.317683, 0.798289", \
            "0.097246, 0.144604, 0.198982, 0.317759, 0.798292" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0243937, 0.0244485, 0.0244726, 0.0243735, 0.0238223", \
            "0.0243597, 0.0244137, 0.0244382, 0.0243393, 0.023788", \
            "0.0242697, 0.0243235, 0.0243477, 0.0242495, 0.0236981", \
            "0.0241, 0.0241538, 0.0241784, 0.0240803, 0.0235264", \
            "0.0240725, 0.0241267, 0.0241501, 0.0240532, 0.0234972" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0229791, 0.0230458, 0.0232069, 0.0235134, 0.0240074", \
            "0.0229477, 0.0230144, 0.0231762, 0.0234828, 0.023976", \
            "0.0228622, 0.022929, 0.0230906, 0.023399, 0.0238903", \
            "0.0226693, 0.0227343, 0.0228936, 0.0232057, 0.023695", \
            "0.0226985, 0.0227481, 0.0228916, 0.0232094, 0.0237028" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0158304, 0.0159309, 0.0160482, 0.0161563, 0.0162376", \
            "0.0157835, 0.0158839, 0.0160015, 0.01611, 0.016191", \
            "0.0157364, 0.015834, 0.0159493, 0.016059, 0.0161419", \
            "0.0157183, 0.0157918, 0.0158909, 0.0160063, 0.0161081", \
            "0.0159386, 0.0159543, 0.0160144, 0.0161151, 0.0162397" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0175478, 0.0175926, 0.0177016, 0.0178452, 0.0179783", \
            "0.0175147, 0.0175595, 0.0176688, 0.0178131, 0.0179459", \
            "0.01742, 0.0174646, 0.0175726, 0.0177167, 0.01785", \
            "0.017278, 0.017314, 0.0174076, 0.0175463, 0.0176896", \
            "0.0173642, 0.0173454, 0.0173923, 0.0175033, 0.0176587" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.1475");
          values ( \
            "0.0175649, 0.0175531, 0.0176502, 0.0178993, 0.0182944", \
            "0.0174872, 0.0174721, 0.017565, 0.0178093, 0.0181956", \
            "0.0173931, 0.0173772, 0.0174681, 0.0177122, 0.0180929", \
            "0.0172186, 0.0172016, 0.017286, 0.0175231, 0.0179046", \
            "0.0171041, 0.0170479, 0.0170886, 0.017297, 0.0176778" \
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
            "0.855291, 0.862415, 0.868885, 0.877905, 0.886469", \
            "0.864128, 0.871252, 0.877721, 0.886739, 0.895306", \
            "0.890026, 0.897142, 0.903618, 0.912646, 0.921192", \
            "0.95813, 0.965249, 0.971729, 0.980754, 0.989303", \
            "1.12297, 1.1301, 1.13657, 1.14559, 1.15415" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0376763, 0.0438362, 0.0501647, 0.0599156, 0.0698672", \
            "0.0376661, 0.0438041, 0.0501729, 0.0599107, 0.0698515", \
            "0.037623, 0.0438525, 0.0501747, 0.0598446, 0.0699004", \
            "0.03764, 0.043862, 0.0501784, 0.0598162, 0.0698929", \
            "0.0375944, 0.0437798, 0.0501679, 0.059837, 0.0698642" \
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
            "0.932347, 0.941335, 0.94954, 0.961099, 0.972023", \
            "0.94093, 0.949902, 0.958097, 0.969626, 0.980638", \
            "0.958261, 0.96721, 0.975424, 0.986931, 0.997841", \
            "1.00489, 1.01382, 1.02201, 1.03348, 1.04436", \
            "1.1097, 1.1186, 1.12676, 1.1382, 1.14904" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0455859, 0.053105, 0.0606528, 0.0721753, 0.0838886", \
            "0.0455605, 0.0530939, 0.0606764, 0.0721581, 0.0838878", \
            "0.0456217, 0.0531157, 0.0606995, 0.0721746, 0.0838695", \
            "0.045527, 0.0531037, 0.0606268, 0.0721833, 0.0838551", \
            "0.0456215, 0.0531194, 0.0606977, 0.0721762, 0.0838694" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.023341, 0.0233982, 0.0234446, 0.0235028, 0.0235511", \
            "0.0233369, 0.0233944, 0.0234401, 0.0234981, 0.0235461", \
            "0.0233441, 0.0233998, 0.0234472, 0.0235038, 0.0235515", \
            "0.0233368, 0.0233929, 0.0234402, 0.0234966, 0.0235441", \
            "0.0234256, 0.0234816, 0.0235277, 0.023584, 0.0236307" \
          );
        }
      }
      internal_power () {
        related_pin : "CTL";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.006");
          values ( \
            "0.0170163, 0.0169126, 0.0168046, 0.016637, 0.0164658", \
            "0.0171104, 0.0170087, 0.0169022, 0.0167367, 0.0165676", \
            "0.0170705, 0.0169707, 0.0168665, 0.0167047, 0.0165389", \
            "0.016338, 0.01624, 0.0161377, 0.0159786, 0.0158154", \
            "0.0148169, 0.014724, 0.0146271, 0.0144766, 0.0143222" \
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
