/* string opened on line 4 and not closed on its line */
library (unterminated_string) {
  cell (bad_cell) {
    cell_footprint : "bad;
  }
}
