/* Linear tables, so that bilinear interpolation is exact and the FO4 point has a closed form. */
library (thruvo_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_map (VDD, 1.2);
  lu_table_template (delay_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (inv_ref) {
    area : 27.216;
    pin (A) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.016, 0.043, 0.313", \
            "0.043, 0.07, 0.34", \
            "0.313, 0.34, 0.61" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0245, 0.0425, 0.2225", \
            "0.047, 0.065, 0.245", \
            "0.272, 0.29, 0.47" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0125, 0.035, 0.26", \
            "0.0305, 0.053, 0.278", \
            "0.2105, 0.233, 0.458" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.016, 0.025, 0.115", \
            "0.061, 0.07, 0.16", \
            "0.511, 0.52, 0.61" \
          );
        }
      }
    }
  }
}
