/* kit_capacitance.lib    input pins with good, missing and garbled capacitance */

library (kit_capacitance) {
  capacitive_load_unit (1,pf);
  cell (good) {
    pin (A) {
      direction : "input";
      capacitance : 0.00255;
      rise_capacitance : 0.0026;
      rise_capacitance_range (0.0024, 0.0027);
      fall_capacitance : 0.0025;
      fall_capacitance_range (0.0022, 0.0029);
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (no_fall) {
    pin (A) {
      direction : "input";
      rise_capacitance : 0.0026;
      rise_capacitance_range (0.0024, 0.0027);
    }
  }
  cell (garbled) {
    pin (A) {
      direction : "input";
      rise_capacitance : 0.0026x;
      rise_capacitance_range (0.0024, 0.0027);
      fall_capacitance : 0.0025;
      fall_capacitance_range (0.0022, 0.0029);
    }
  }
  cell (no_range) {
    pin (A) {
      direction : "input";
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0025;
      fall_capacitance_range (0.0022, 0.0029);
    }
  }
  cell (short_range) {
    pin (A) {
      direction : "input";
      rise_capacitance : 0.0026;
      rise_capacitance_range (0.0024);
      fall_capacitance : 0.0025;
      fall_capacitance_range (0.0022, 0.0029);
    }
  }
  cell (garbled_range) {
    pin (A) {
      direction : "input";
      rise_capacitance : 0.0026;
      rise_capacitance_range (0.0024, 0.0027);
      fall_capacitance : 0.0025;
      fall_capacitance_range (0.0022, 0.002.9);
    }
  }
  cell (outside) {
    pin (A) {
      direction : "input";
      rise_capacitance : 0.0028;
      rise_capacitance_range (0.0024, 0.0027);
      fall_capacitance : 0.0025;
      fall_capacitance_range (0.0022, 0.0029);
    }
  }
  cell (negative) {
    pin (A) {
      direction : "input";
      rise_capacitance : -0.0026;
      rise_capacitance_range (-0.0027, -0.0024);
      fall_capacitance : 0.0025;
      fall_capacitance_range (0.0022, 0.0029);
    }
  }
}
