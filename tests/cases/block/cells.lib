/* Two cells for the block checks */
library (cases) {
  time_unit : "1ns";
  cell (dovik__inv_1) {
    area : 5.6304;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (dovik__nand2_1) {
    area : 5.6304;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
