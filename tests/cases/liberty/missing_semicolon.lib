/* two simple attributes on line 4 with no semicolon between them */
library (missing_semicolon) {
  cell (bad_cell) {
    area : 1.0 cell_footprint : "bad";
  }
}
