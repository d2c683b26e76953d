/* The core converters of the datasheet tests: tables linear in slew and load, which bilinear
   interpolation reproduces, so that the tests work the delays by hand. */
library (core_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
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
          values ("0.016, 0.091", "0.031, 0.106");
        }
        rise_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.027, 0.102", "0.057, 0.132");
        }
        cell_fall (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.014, 0.089", "0.029, 0.104");
        }
        fall_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.027, 0.102", "0.057, 0.132");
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
          values ("0.015, 0.09", "0.03, 0.105");
        }
        rise_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.027, 0.102", "0.057, 0.132");
        }
        cell_fall (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.017, 0.092", "0.032, 0.107");
        }
        fall_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.027, 0.102", "0.057, 0.132");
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
          values ("0.02275, 0.262", "0.08475, 0.324");
        }
        rise_transition (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.022, 0.341", "0.053, 0.372");
        }
        cell_fall (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.01875, 0.258", "0.08075, 0.32");
        }
        fall_transition (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.022, 0.341", "0.053, 0.372");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.02475, 0.264", "0.08675, 0.326");
        }
        rise_transition (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.022, 0.341", "0.053, 0.372");
        }
        cell_fall (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.02075, 0.26", "0.08275, 0.322");
        }
        fall_transition (pair_2x2) {
          index_1 ("0.01, 0.32");
          index_2 ("0.0005, 0.16");
          values ("0.022, 0.341", "0.053, 0.372");
        }
      }
    }
  }
}
