/* Written by zurin.liberty from the zurin.characterise results in build/characterise/typ_1p20V_25C.json; do not edit. */
library (zurin_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 105.591;
    leakage_power () {
      when : "!A";
      value : 68.4808;
    }
    leakage_power () {
      when : "A";
      value : 142.702;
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
      capacitance : 0.00607626;
      rise_capacitance : 0.00607533;
      fall_capacitance : 0.0060772;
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
            "0.0157216, 0.0261954, 0.0461918, 0.0954438, 0.209953", \
            "0.0248029, 0.0350735, 0.0552146, 0.104732, 0.219425", \
            "0.042034, 0.0610532, 0.0853877, 0.134869, 0.249749", \
            "0.0654481, 0.100317, 0.146666, 0.219738, 0.337136", \
            "0.094611, 0.15044, 0.228155, 0.356571, 0.542098" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.011899, 0.0260679, 0.0544875, 0.125577, 0.291484", \
            "0.0142489, 0.0262934, 0.0544876, 0.125577, 0.291484", \
            "0.029889, 0.0415674, 0.0612759, 0.125713, 0.291482", \
            "0.0578587, 0.0803441, 0.108935, 0.157794, 0.296599", \
            "0.105623, 0.143826, 0.195036, 0.275282, 0.393228" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0123929, 0.0193, 0.0326402, 0.0656005, 0.142317", \
            "0.0212977, 0.0289447, 0.0424131, 0.0755097, 0.152305", \
            "0.0371028, 0.0530403, 0.0731063, 0.107315, 0.18419", \
            "0.0585994, 0.0889831, 0.128318, 0.189045, 0.275774", \
            "0.0834334, 0.134278, 0.202887, 0.312755, 0.467631" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.00754169, 0.0164361, 0.0341913, 0.0786939, 0.182563", \
            "0.0107868, 0.0173484, 0.0341876, 0.0786934, 0.182562", \
            "0.0246172, 0.0329656, 0.044394, 0.0804952, 0.18256", \
            "0.0515406, 0.0684231, 0.0891568, 0.121675, 0.19609", \
            "0.099599, 0.13057, 0.169559, 0.228168, 0.310142" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0070395, 0.00735503, 0.00753199, 0.00763151, 0.00767596", \
            "0.00669626, 0.0069493, 0.00721399, 0.00745055, 0.00758596", \
            "0.00683265, 0.00684801, 0.00694914, 0.00717694, 0.00741555", \
            "0.00790086, 0.00761407, 0.00738568, 0.00724484, 0.00728832", \
            "0.0113532, 0.0105659, 0.00976246, 0.00887642, 0.00815587" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.03, 0.1, 0.3, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "-0.00121771, -0.000960449, -0.000838034, -0.00077475, -0.000747515", \
            "-0.00159838, -0.00130885, -0.00106274, -0.000886816, -0.000798018", \
            "-0.00157448, -0.00151301, -0.00134811, -0.00110675, -0.000921069", \
            "-0.000550544, -0.00083579, -0.00103186, -0.00109605, -0.00100536", \
            "0.00289836, 0.00207753, 0.0012382, 0.000369524, -0.000255093" \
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
