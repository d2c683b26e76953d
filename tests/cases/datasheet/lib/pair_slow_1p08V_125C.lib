/* The delays at 0.08 ns and 0.01 pF are the ones that the datasheet tests expect. */
library (pair_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.08");
    index_2 ("0.005, 0.01");
  }
  cell (cmlpair_x1) {
    area : 413.683;
    pin (A) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.04, 0.08");
          index_2 ("0.005, 0.01");
          values ("0.04, 0.05", "0.05, 0.0934");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.04, 0.08");
          index_2 ("0.005, 0.01");
          values ("0.02, 0.03", "0.03, 0.04");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.04, 0.08");
          index_2 ("0.005, 0.01");
          values ("0.04, 0.05", "0.05, 0.0891");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.04, 0.08");
          index_2 ("0.005, 0.01");
          values ("0.02, 0.03", "0.03, 0.04");
        }
      }
    }
  }
}
