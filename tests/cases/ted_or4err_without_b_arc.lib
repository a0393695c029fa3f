/* ted_or4err.lib with the arc from B to X left out */
library (without_b_arc) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (ted_or4err) {
    area : 21.7728;
    pin (X) {
      direction : "output";
      function : "(A|B|C|D)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.100, 0.120", "0.110, 0.130");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.101, 0.121", "0.111, 0.131");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.100, 0.120", "0.110, 0.130");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.101, 0.121", "0.111, 0.131");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.100, 0.120", "0.110, 0.130");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.101, 0.121", "0.111, 0.131");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
