library (unterminated_group) {
  time_unit : "1ns";
  cell (case_inv) {
    area : 1;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
}
