/* A made-up disable table of sg13g2_ebufn_2 for the second view; every value is a hand value. */
library (case_second_view) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (case_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3");
    index_2 ("0.005, 0.05, 0.2");
  }
  lu_table_template (case_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6");
    index_2 ("0.01, 0.1");
  }
  cell (sg13g2_ebufn_2) {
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
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (case_2x3) {
          values ("0.101, 0.102, 0.103", "0.111, 0.112, 0.113");
        }
        rise_transition (case_2x3) {
          values ("0.201, 0.202, 0.203", "0.211, 0.212, 0.213");
        }
        cell_fall (case_3x2) {
          values ("0.041, 0.042", "0.051, 0.052", "0.061, 0.062");
        }
        fall_transition (case_3x2) {
          values ("0.301, 0.302", "0.311, 0.312", "0.321, 0.322");
        }
      }
    }
  }
}
