/* The delays at 0.08 ns and 0.01 pF are the ones that the datasheet tests expect. inv_ref, cmlbuf_x1
   and cmos2cml_x1 drive and load the core converters; their tables are linear in slew and load,
   which bilinear interpolation reproduces, so that the tests work the core delays by hand. */
library (pair_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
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
      max_transition : 0.16;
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
          values ("0.04, 0.05", "0.05, 0.0612");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.04, 0.08");
          index_2 ("0.005, 0.01");
          values ("0.02, 0.03", "0.03, 0.04");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.04, 0.08");
          index_2 ("0.005, 0.01");
          values ("0.04, 0.05", "0.05, 0.0587");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.04, 0.08");
          index_2 ("0.005, 0.01");
          values ("0.02, 0.03", "0.03, 0.04");
        }
      }
    }
  }
  lu_table_template (cmos_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.16");
    index_2 ("0.001, 0.04");
  }
  lu_table_template (cml_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.16");
    index_2 ("0.005, 0.08");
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
        cell_rise (cmos_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.001, 0.04");
          values ("0.015, 0.093", "0.06, 0.138");
        }
        rise_transition (cmos_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.001, 0.04");
          values ("0.027, 0.105", "0.102, 0.18");
        }
        cell_fall (cmos_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.001, 0.04");
          values ("0.0115, 0.07", "0.0415, 0.1");
        }
        fall_transition (cmos_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.001, 0.04");
          values ("0.013, 0.0325", "0.0505, 0.07");
        }
      }
    }
  }
  cell (cmlbuf_x1) {
    area : 174.182;
    pin (A) {
      direction : "input";
      capacitance : 0.0075;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.0075;
    }
  }
  cell (cmos2cml_x1) {
    area : 212.285;
    pin (A) {
      direction : "input";
      capacitance : 0.02;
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
          values ("0.027, 0.102", "0.057, 0.132");
        }
        rise_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.0175, 0.0925", "0.055, 0.13");
        }
        cell_fall (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.027, 0.102", "0.057, 0.132");
        }
        fall_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.0175, 0.0925", "0.055, 0.13");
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
          values ("0.027, 0.102", "0.057, 0.132");
        }
        rise_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.0195, 0.0945", "0.057, 0.132");
        }
        cell_fall (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.027, 0.102", "0.057, 0.132");
        }
        fall_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.0215, 0.0965", "0.059, 0.134");
        }
      }
    }
  }
}
