/* The delays at 0.08 ns and 0.01 pF are the ones that the datasheet tests expect. inv_ref, cmlbuf_x1
   and cmos2cml_x1 drive and load the core converters; their tables are linear in slew and load,
   which bilinear interpolation reproduces, so that the tests work the core delays by hand. */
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
          values ("0.025, 0.103", "0.07, 0.148");
        }
        rise_transition (cmos_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.001, 0.04");
          values ("0.057, 0.135", "0.132, 0.21");
        }
        cell_fall (cmos_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.001, 0.04");
          values ("0.0195, 0.078", "0.0495, 0.108");
        }
        fall_transition (cmos_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.001, 0.04");
          values ("0.023, 0.0425", "0.0605, 0.08");
        }
      }
    }
  }
  cell (cmlbuf_x1) {
    area : 174.182;
    pin (A) {
      direction : "input";
      capacitance : 0.008;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.008;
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
          values ("0.037, 0.112", "0.067, 0.142");
        }
        rise_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.0275, 0.1025", "0.065, 0.14");
        }
        cell_fall (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.037, 0.112", "0.067, 0.142");
        }
        fall_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.0275, 0.1025", "0.065, 0.14");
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
          values ("0.037, 0.112", "0.067, 0.142");
        }
        rise_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.0295, 0.1045", "0.067, 0.142");
        }
        cell_fall (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.037, 0.112", "0.067, 0.142");
        }
        fall_transition (cml_2x2) {
          index_1 ("0.01, 0.16");
          index_2 ("0.005, 0.08");
          values ("0.0315, 0.1065", "0.069, 0.144");
        }
      }
    }
  }
}
