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
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
    index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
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
      capacitance : 0.00607617;
      rise_capacitance : 0.00607583;
      fall_capacitance : 0.00607652;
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
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0205294, 0.0309058, 0.0510326, 0.100468, 0.215087", \
            "0.0337503, 0.047807, 0.0680115, 0.117577, 0.232405", \
            "0.0497078, 0.073744, 0.104718, 0.156656, 0.271505", \
            "0.0694631, 0.107139, 0.157661, 0.237671, 0.359084", \
            "0.094611, 0.15044, 0.228155, 0.356571, 0.542098" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0123231, 0.0260674, 0.0544922, 0.12558, 0.291483", \
            "0.0218545, 0.031275, 0.0553365, 0.12558, 0.291483", \
            "0.0382189, 0.0529778, 0.0726124, 0.129616, 0.291483", \
            "0.0634764, 0.0880554, 0.11943, 0.170057, 0.302039", \
            "0.105623, 0.143826, 0.195036, 0.275282, 0.393228" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0175077, 0.0244952, 0.0379288, 0.0709744, 0.147735", \
            "0.0294733, 0.0410913, 0.0559645, 0.0891092, 0.165967", \
            "0.0442067, 0.0645895, 0.0903634, 0.130189, 0.207015", \
            "0.0621816, 0.0952487, 0.138345, 0.205113, 0.298766", \
            "0.0834334, 0.134278, 0.202887, 0.312755, 0.467631" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.00851666, 0.0163986, 0.0341962, 0.0786898, 0.182562", \
            "0.0173654, 0.0235854, 0.0365821, 0.078689, 0.182564", \
            "0.0323928, 0.0431467, 0.0568723, 0.0872814, 0.182586", \
            "0.0571234, 0.0757551, 0.0986521, 0.134019, 0.204237", \
            "0.099599, 0.13057, 0.169559, 0.228168, 0.310142" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.00677459, 0.00707242, 0.00732091, 0.00751043, 0.00760756", \
            "0.00671624, 0.00682138, 0.00702799, 0.00730054, 0.00750675", \
            "0.0070535, 0.00697737, 0.00697806, 0.00711333, 0.00733634", \
            "0.00821526, 0.00786871, 0.00757407, 0.00734935, 0.00731832", \
            "0.0113532, 0.0105659, 0.00976246, 0.00887642, 0.00815587" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "-0.00150384, -0.00118774, -0.000972895, -0.000838287, -0.000774886", \
            "-0.00166069, -0.00148369, -0.00124202, -0.00100346, -0.000857947", \
            "-0.00137459, -0.00142111, -0.00135856, -0.00117134, -0.000974875", \
            "-0.000238541, -0.000590851, -0.000861379, -0.00101261, -0.000980706", \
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
