/* stray ampersand on line 5 */
library (stray_token) {
  cell (stray_cell) {
    area : 1.0;
    & direction : input;
  }
}
