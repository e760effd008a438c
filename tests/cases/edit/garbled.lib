/* stops inside a cell */
library (garbled) {
  cell (sg13g2_nand2_1) {
    area : 7.2576;
