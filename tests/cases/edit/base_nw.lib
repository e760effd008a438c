/* base library in nanowatts, with the timing, capacitance and limits that a rescale drops */
library (case_base_nw) {
  comment : "base case";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  /* design-rule default of the base corner */
  default_max_transition : 2.5;
  default_input_pin_cap : 0.006;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (case_typical) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case_typical;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 0.5;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_footprint : "nand2";
    cell_leakage_power : 0.1;
    leakage_power () {
      value : 0.2;
      when : "A&B";
    }
    leakage_power () {
      value : 0.05;
      when : "!A&B";
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      /* arc of the base corner */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", "0.03, 0.06");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", "0.02, 0.05");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ("0.001");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0029;
      rise_capacitance_range (0.0028, 0.0031);
      max_transition : 2.5;
    }
    /* second input */
    pin (B) {
      direction : input;
      capacitance : 0.0031;
    }
  }
}
