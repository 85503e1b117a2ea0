/* The header of header_good.lib, except that it gives capacitive_load_unit in fF. */
library (case_header) {
  comment : "thresholds and derate chosen so that a swapped edge changes every figure";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 55;
  input_threshold_pct_rise : 40;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 35;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (CASE_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.002, 0.02, 0.2");
  }
  lu_table_template (CASE_1D) {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.1");
  }
  cell (case_ebufn) {
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }
}
