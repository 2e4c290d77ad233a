/* Made-up library for the timing tests: every table's four corners differ; each test sets SETUP_FALL_1 and HOLD_FALL_1 */
library (timing_tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (check_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }
  cell (tbuf) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.10, 0.14", "0.16, 0.30");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.09", "0.08, 0.20");
        }
        cell_fall (delay_2x2) {
          values ("0.09, 0.12", "0.15, 0.28");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.08", "0.07, 0.18");
        }
      }
    }
  }
  cell (tand) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A & B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.10, 0.14", "0.16, 0.30");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.09", "0.08, 0.20");
        }
        cell_fall (delay_2x2) {
          values ("0.09, 0.12", "0.15, 0.28");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.08", "0.07, 0.18");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.20, 0.24", "0.26, 0.40");
        }
        rise_transition (delay_2x2) {
          values ("0.06, 0.10", "0.09, 0.21");
        }
        cell_fall (delay_2x2) {
          values ("0.19, 0.22", "0.25, 0.38");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.09", "0.08, 0.19");
        }
      }
    }
  }
  cell (tff) {
    area : 4;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0025;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check_2x2) {
          values ("0.050, 0.070", "0.080, 0.120");
        }
        fall_constraint (check_2x2) {
          values ("SETUP_FALL_1, 0.060", "0.075, 0.110");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (check_2x2) {
          values ("-0.020, -0.010", "-0.030, 0.005");
        }
        fall_constraint (check_2x2) {
          values ("HOLD_FALL_1, -0.012", "-0.028, 0.004");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.20, 0.25", "0.27, 0.41");
        }
        rise_transition (delay_2x2) {
          values ("0.06, 0.11", "0.09, 0.22");
        }
        cell_fall (delay_2x2) {
          values ("0.18, 0.22", "0.26, 0.37");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.10", "0.08, 0.20");
        }
      }
    }
  }
}
