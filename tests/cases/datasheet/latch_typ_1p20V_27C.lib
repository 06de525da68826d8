/* Test case: a latch in the form of the CML library, with made-up values at typ_1p20V_27C */
library (elvane_cml_typ_1p20V_27C) {
  time_unit : "1ns" ;
  leakage_power_unit : "1uW" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (grid_elvane_cmllat_2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.25") ;
    index_2 ("1, 50") ;
  }
  lu_table_template (constraint_elvane_cmllat_2) {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.01, 0.05, 0.25") ;
    index_2 ("0.01, 0.05, 0.25") ;
  }
  lu_table_template (pulse_elvane_cmllat_2) {
    variable_1 : related_pin_transition ;
    index_1 ("0.01, 0.05, 0.25") ;
  }
  cell (elvane_cmllat_2) {
    area : 157.853 ;
    cell_leakage_power : 249.7 ;
    latch (IQ, IQN) {
      data_in : "D" ;
      enable : "CLK" ;
    }
    pin (D) {
      direction : input ;
      capacitance : 16.5 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_elvane_cmllat_2) {
          values ("0.02, 0.021, 0.03", "0.02, 0.021, 0.03", "0.02, 0.021, 0.03") ;
        }
        fall_constraint (constraint_elvane_cmllat_2) {
          values ("0.022, 0.023, 0.032", "0.022, 0.024, 0.032", "0.022, 0.023, 0.032") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_falling ;
        rise_constraint (constraint_elvane_cmllat_2) {
          values ("-0.01, -0.011, -0.012", "-0.01, -0.011, -0.012", "-0.01, -0.011, -0.012") ;
        }
        fall_constraint (constraint_elvane_cmllat_2) {
          values ("-0.008, -0.009, -0.01", "-0.008, -0.009, -0.01", "-0.008, -0.009, -0.01") ;
        }
      }
    }
    pin (D_N) {
      direction : input ;
      capacitance : 16.5 ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 18.2 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_elvane_cmllat_2) {
          values ("0.04, 0.045, 0.06") ;
        }
      }
    }
    pin (CLK_N) {
      direction : input ;
      capacitance : 18.2 ;
    }
    pin (VBN) {
      direction : input ;
      capacitance : 44.1 ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (grid_elvane_cmllat_2) {
          values ("0.06, 0.1", "0.06, 0.1") ;
        }
        cell_fall (grid_elvane_cmllat_2) {
          values ("0.062, 0.102", "0.062, 0.102") ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (grid_elvane_cmllat_2) {
          values ("0.04, 0.08", "0.04, 0.08") ;
        }
        cell_fall (grid_elvane_cmllat_2) {
          values ("0.042, 0.082", "0.042, 0.082") ;
        }
      }
    }
  }
}
