library (coverage_cells) {
  leakage_power_unit : 1pW;
  cell (sg13g2_xor2_1) {
    area : 12.7008;
    cell_leakage_power : 40.5;
    leakage_power () {
      when : "A&B";
      value : 41.0;
    }
    leakage_power () {
      when : "!A&!B";
      value : 40.0;
    }
  }
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 33.1;
  }
  cell (sg13g2_or2_1) {
    area : 9.072;
  }
}
