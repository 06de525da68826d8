/* Hand-written: a latch with one edge arc, one transparent arc, setup, hold and pulse width */
library (latch_typ) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (grid) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
  }
  lu_table_template (constraint) {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
  }
  lu_table_template (pulse) {
    variable_1 : related_pin_transition ;
  }
  cell (elvane_cmllat_2) {
    pin (D) {
      direction : input ;
      capacitance : 10 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint) {
          index_1 ("0.03, 0.08") ;
          index_2 ("0.03, 0.08") ;
          values ("0.010, 0.020", \
"0.030, 0.040") ;
        }
        fall_constraint (constraint) {
          index_1 ("0.03, 0.08") ;
          index_2 ("0.03, 0.08") ;
          values ("0.014, 0.018", \
"0.022, 0.026") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_falling ;
        rise_constraint (constraint) {
          index_1 ("0.03, 0.08") ;
          index_2 ("0.03, 0.08") ;
          values ("-0.010, -0.006", \
"-0.002, 0.002") ;
        }
        fall_constraint (constraint) {
          index_1 ("0.03, 0.08") ;
          index_2 ("0.03, 0.08") ;
          values ("-0.020, -0.012", \
"-0.008, -0.004") ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 30 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse) {
          index_1 ("0.03, 0.08") ;
          values ("0.040, 0.060") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (grid) {
          index_1 ("0.03, 0.08") ;
          index_2 ("10, 30") ;
          values ("0.02, 0.04", \
"0.03, 0.06") ;
        }
        cell_fall (grid) {
          index_1 ("0.03, 0.08") ;
          index_2 ("10, 30") ;
          values ("0.024, 0.044", \
"0.036, 0.068") ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (grid) {
          index_1 ("0.03, 0.08") ;
          index_2 ("10, 30") ;
          values ("0.02, 0.04", \
"0.03, 0.06") ;
        }
        cell_fall (grid) {
          index_1 ("0.03, 0.08") ;
          index_2 ("10, 30") ;
          values ("0.024, 0.044", \
"0.036, 0.068") ;
        }
      }
    }
    latch (IQ, IQN) {
      data_in : "D" ;
      enable : "CLK" ;
    }
  }
}
