/* Two cells on small grids for the Timing section of the datasheets. The sheet's point
   (40 ps, EN 100 ps, 10 fF) is the middle row and last column of each delay table. */
library (sheet_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1uW";
  nom_temperature : 25;
  nom_voltage : 2.5;
  lu_table_template (delay_cml) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.16");
    index_2 ("0.002, 0.005, 0.01");
  }
  lu_table_template (delay_en) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.002, 0.005, 0.01");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.04, 0.16");
    index_2 ("0.01, 0.04, 0.16");
  }
  cell (gs_buf_1) {
    cell_leakage_power : 240.5;
    leakage_power () {
      when : "EN";
      value : 240.5;
    }
    leakage_power () {
      when : "!EN";
      value : 0.000125;
    }
    pin (A_P) {
      direction : input;
      capacitance : 0.006114;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.006482;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.003917;
    }
    pin (Y_P) {
      direction : output;
      function : "(A_P | !EN)";
      timing () {
        related_pin : "A_P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_cml) {
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.0271", "0.031, 0.032, 0.033");
        }
        cell_fall (delay_cml) {
          values ("0.014, 0.015, 0.016", "0.024, 0.025, 0.0282", "0.034, 0.035, 0.036");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_en) {
          values ("0.051, 0.052, 0.053", "0.061, 0.062, 0.0712", "0.071, 0.072, 0.073");
        }
        cell_fall (delay_en) {
          values ("0.151, 0.152, 0.153", "0.161, 0.162, 0.1836", "0.171, 0.172, 0.173");
        }
      }
    }
  }
  cell (gs_dlat_1) {
    cell_leakage_power : 241.7;
    latch (IQ, IQN) {
      enable : "CK_P";
      data_in : "D_P";
    }
    pin (D_P) {
      direction : input;
      capacitance : 0.00726;
      timing () {
        related_pin : "CK_P";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.0311, 0.005", "0.006, 0.007, 0.008");
        }
        fall_constraint (constraint_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.0297, 0.005", "0.006, 0.007, 0.008");
        }
      }
      timing () {
        related_pin : "CK_P";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.001, -0.002, -0.003", "-0.004, 0.0052, -0.005", "-0.006, -0.007, -0.008");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.001, -0.002, -0.003", "-0.004, 0.0071, -0.005", "-0.006, -0.007, -0.008");
        }
      }
    }
    pin (CK_P) {
      direction : input;
      capacitance : 0.00638;
    }
    pin (Q_P) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK_P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_cml) {
          values ("0.051, 0.052, 0.053", "0.054, 0.055, 0.0613", "0.057, 0.058, 0.059");
        }
        cell_fall (delay_cml) {
          values ("0.061, 0.062, 0.063", "0.064, 0.065, 0.0741", "0.067, 0.068, 0.069");
        }
      }
    }
  }
}
