library (excerpt) {
  cell (sg13g2_buf_2) {
    area : 9.072;
    pin (A) {
      direction : input;
      capacitance : 0.00236;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
