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
  slew_upper_threshold_pct_rise : 90;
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
  cell (tiny_latch) {
    area : 7.5;
    latch (IQ, IQN) {
      enable : "EN";
      data_in : "D";
      clear : "!RB";
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (RB) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (check_2x3) {
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.22, 0.23");
        }
        fall_constraint (check_2x3) {
          index_1 ("0.2, 0.5");
          index_2 ("0.2, 0.6, 1.1");
          values ("0.31, 0.32, 0.33", \
                  "0.41, 0.42, 0.43");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D EN";
        timing_sense : positive_unate;
        when : "(EN * RB)";
        cell_rise (delay_3) {
          values ("0.5, 0.6, 0.9");
        }
      }
    }
  }
}
