/* Two cells on 2 x 2 grids, for the specify blocks of the Verilog models. */
library (specify_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_cml) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04");
    index_2 ("0.002, 0.01");
  }
  lu_table_template (delay_en) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.002, 0.01");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.04");
    index_2 ("0.01, 0.04");
  }
  cell (gs_buf_1) {
    pin (A_P) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (Y_P) {
      direction : output;
      function : "(A_P | !EN)";
      timing () {
        related_pin : "A_P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_cml) {
          values ("0.011, 0.012", "0.021, 0.022");
        }
        cell_fall (delay_cml) {
          values ("0.013, 0.014", "0.023, 0.024");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        cell_rise (delay_en) {
          values ("0.031, 0.032", "0.041, 0.042");
        }
        cell_fall (delay_en) {
          values ("0.033, 0.034", "0.043, 0.044");
        }
      }
    }
  }
  cell (gs_dlat_1) {
    latch (IQ, IQN) {
      enable : "CK_P";
      data_in : "D_P";
    }
    pin (D_P) {
      direction : input;
      timing () {
        related_pin : "CK_P";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.001, 0.002", "0.003, 0.015");
        }
        fall_constraint (constraint_3x3) {
          values ("0.001, 0.002", "0.003, 0.012");
        }
      }
      timing () {
        related_pin : "CK_P";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.001, -0.002", "-0.003, -0.006");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.001, -0.002", "-0.003, -0.004");
        }
      }
    }
    pin (CK_P) {
      direction : input;
    }
    pin (Q_P) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK_P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_cml) {
          values ("0.051, 0.052", "0.061, 0.062");
        }
        cell_fall (delay_cml) {
          values ("0.053, 0.054", "0.063, 0.064");
        }
      }
    }
  }
}
