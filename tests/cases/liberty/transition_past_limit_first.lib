library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  default_max_transition : 0.8;
  cell (buffer) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.005;
      max_transition : 0.8;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.8");
          index_2 ("0.002, 0.12");
          values ( \
            "0.02, 0.2", \
            "0.09, 0.5" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.8");
          index_2 ("0.002, 0.12");
          values ( \
            "0.8001, 0.3", \
            "0.1, 0.8" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.8");
          index_2 ("0.002, 0.12");
          values ("0.02, 0.15", "0.08, 0.4");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.8");
          index_2 ("0.002, 0.12");
          values ("0.01, 0.2", "0.1, 0.3");
        }
      }
    }
  }
}
