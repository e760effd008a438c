/* the closing brace of the library group on line 2 is missing */
library (unterminated_group) {
  time_unit : "1ns";
  cell (open_cell) {
    area : 1.0;
    pin (A) {
      direction : input;
    }
}
