/* leakage view in nanowatts at the base's corner */
library (case_view_nw) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (case_view_point) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case_view_point;
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    cell_leakage_power : 0.13825;
    leakage_power () {
      when : "A&B";
      value : 0.2386;
      related_pg_pin : VDD;
    }
    /* input A low */
    leakage_power () {
      when : "!A&B";
      value : 0.0379;
      related_pg_pin : VDD;
    }
  }
}
