library (coverage_other) {
  leakage_power_unit : 1pW;
  cell (sg13g2_or2_1) {
    area : 9.072;
    leakage_power () {
      when : "A&B";
      value : 20.2;
    }
  }
  cell (sg13g2_xor2_1) {
    area : 12.7008;
    cell_leakage_power : 40.5;
  }
}
