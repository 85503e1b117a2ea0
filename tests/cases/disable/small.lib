/* Tables of two made-up cells for the disable table reader; every value is a hand value. */
library (case_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (case_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 0.7");
    index_2 ("0.01, 0.05, 0.2");
  }
  lu_table_template (case_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (case_buffer) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (case_2x2) {
          index_1 ("0.1, 0.7");
          index_2 ("0.01, 0.2");
          values ("0.11, 0.12", "0.13, 0.14");
        }
        rise_transition (case_2x2) {
          index_1 ("0.1, 0.7");
          index_2 ("0.01, 0.2");
          values ("0.21, 0.22", "0.23, 0.24");
        }
        cell_fall (case_2x2) {
          index_1 ("0.1, 0.7");
          index_2 ("0.01, 0.2");
          values ("0.31, 0.32", "0.33, 0.34");
        }
        fall_transition (case_2x2) {
          index_1 ("0.1, 0.7");
          index_2 ("0.01, 0.2");
          values ("0.41, 0.42", "0.43, 0.44");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (case_3x3) {
          index_1 ("0.1, 0.3, 0.7");
          index_2 ("0.01, 0.05, 0.2");
          values ( \
            "0.050, 0.060, 0.080", \
            "0.070, 0.085, 0.110", \
            "0.100, 0.120, 0.160" \
          );
        }
        rise_transition (case_3x3) {
          values ( \
            "0.020, 0.030, 0.055", \
            "0.025, 0.036, 0.062", \
            "0.031, 0.043, 0.071" \
          );
        }
        cell_fall (case_3x3) {
          index_2 ("0.02, 0.06, 0.25");
          values ( \
            "0.040, 0.052, 0.075", \
            "0.061, 0.074, 0.101", \
            "0.090, 0.108, 0.149" \
          );
        }
        fall_transition (case_3x3) {
          index_2 ("0.02, 0.06, 0.25");
          values ( \
            "0.018, 0.027, 0.050", \
            "0.022, 0.033, 0.058", \
            "0.029, 0.040, 0.066" \
          );
        }
      }
    }
  }
  cell (case_inverter) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable_rise;
        cell_rise (case_2x2) {
          index_1 ("0.2, 0.6");
          index_2 ("0.03, 0.3");
          values ("0.051, 0.052", "0.093, 0.094");
        }
        rise_transition (case_2x2) {
          index_1 ("0.2, 0.6");
          index_2 ("0.03, 0.3");
          values ("0.061, 0.062", "0.103, 0.104");
        }
      }
    }
  }
}
