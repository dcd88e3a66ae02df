/* Made-up cells in the form of the kit's Liberty files */

library (netlist_cells) {
  time_unit : "1ns";
  cell (and_or) {
    area : 1;
    pin (Y) {
      direction : "output";
      function : "A+B*C";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (C) {
      direction : "input";
    }
  }
  cell (two_out) {
    ff (IQ,IQN) {
      next_state : "A";
    }
    pin (B) {
      direction : "input";
    }
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "(A * B)";
    }
    pin (Z) {
      direction : "output";
      function : "!A^B";
    }
    test_cell () {
      pin (Q) {
        direction : "output";
        function : "IQ";
      }
    }
  }
}
