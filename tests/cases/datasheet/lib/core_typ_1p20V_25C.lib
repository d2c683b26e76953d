/* The core converters of the datasheet tests: tables linear in slew and load, which bilinear
   interpolation reproduces, so that the tests work the delays by hand. */
library (core_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (cml_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.16");
    index_2 ("0.005, 0.08");
  }
  lu_table_template (pair_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.32");
    index_2 ("0.0005, 0.16");
  }
  cell (cmos2cml_x2) {
    area : 290.304;
    pin (A) {
      direction : "input";
      capacitance : 0.04;
      max_transition : 0.16;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.011, 0.086", "0.026, 0.101");
        }
        rise_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.017, 0.092", "0.047, 0.122");
        }
        cell_fall (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.01, 0.085", "0.025, 0.1");
        }
        fall_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.017, 0.092", "0.047, 0.122");
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.012, 0.087", "0.027, 0.102");
        }
        rise_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.017, 0.092", "0.047, 0.122");
        }
        cell_fall (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.013, 0.088", "0.028, 0.103");
        }
        fall_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.017, 0.092", "0.047, 0.122");
        }
      }
    }
  }
  cell (cml2cmos_x2) {
    area : 244.944;
    pin (A) {
      direction : "input";
      capacitance : 0.01;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.01;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.01275, 0.252", "0.07475, 0.314");
        }
        rise_transition (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.012, 0.331", "0.043, 0.362");
        }
        cell_fall (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.01075, 0.25", "0.07275, 0.312");
        }
        fall_transition (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.012, 0.331", "0.043, 0.362");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.01475, 0.254", "0.07675, 0.316");
        }
        rise_transition (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.012, 0.331", "0.043, 0.362");
        }
        cell_fall (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.01175, 0.251", "0.07375, 0.313");
        }
        fall_transition (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.012, 0.331", "0.043, 0.362");
        }
      }
    }
  }
}
