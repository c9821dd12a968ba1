/* Cells for the study's Liberty reader; the braces in this comment { and in strings must be skipped */
library (cases) {
  cell ("case__inv") {
    area : 1.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.0018;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
    }
  }
  cell ("case__inv_10") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
    }
  }
  cell ("case__braces") {
    /* } a closing brace in a comment */
    note : "a } and a { in a string";
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
    }
  }
  cell ("case__two_outputs") {
    pin ("A") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "(A)";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
    }
  }
  cell ("case__no_function") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
    }
  }
}
