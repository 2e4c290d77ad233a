/* Made-up library for the cell removal tests: braces and cell heads inside comments and strings */
library (tiny_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  /* a comment with cell (tiny_gate) { inside */
  cell (tiny_gate) {
    area : 27;
    cell_footprint : "gate } {";
    user_note : ±5/°C;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    // a line comment with a brace }
    pin (tiny_gate_pin) {
      direction : input;
      capacitance : 0.002;
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK * int_GATE";
    }
  }
  cell ("tiny_quoted") {
    area : 3;
    pin (tiny_quoted_pin) {
      direction : input;
      capacitance : 0.001;
    }
  }
  cell (tiny_latch) {
    area : 7.5;
    latch (IQ, IQN) {
      enable : "EN";
      data_in : "D";
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (tiny_gate_x2) { area : 4;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
  }
}
