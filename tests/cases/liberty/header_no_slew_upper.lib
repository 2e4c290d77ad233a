/* Made-up library for the reader tests */
library (tiny_typ) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : 40;
  nom_voltage : 1.5;
  lu_table_template (check_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.4");
    index_2 ("0.1, 0.3, 0.9");
  }
  lu_table_template (delay_3) {
    variable_1 : input_net_transition;
    index_1 ("0.05, 0.2, 0.8");
  }
  cell (tiny_buffer) {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
  }
}
