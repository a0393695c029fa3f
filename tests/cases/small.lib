/* small.lib    two cells in the form that the characteriser writes */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (fast) {
    area : 4.5;
    cell_leakage_power : 10;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.010, 0.020", \
            "0.030, 0.040" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.011, 0.021", "0.031, 0.041");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.001, 0.002", "0.003, 0.004");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.001, 0.003", "0.003, 0.004");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
