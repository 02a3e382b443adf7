/* Case for the SDF checks: atoll_c2r_1's arcs with 2 by 2 tables */
library (sdf_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.015");
  }
  cell (atoll_c2r_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B & RESET_B";
        sdf_cond : "B == 1'b1 && RESET_B == 1'b1";
        cell_rise (delay_2x2) {
          values ("0.50, 0.60", "0.55, 0.65");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B & RESET_B";
        sdf_cond : "B == 1'b0 && RESET_B == 1'b1";
        cell_fall (delay_2x2) {
          values ("0.60, 0.70", "0.65, 0.75");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & RESET_B";
        sdf_cond : "A == 1'b1 && RESET_B == 1'b1";
        cell_rise (delay_2x2) {
          values ("0.50, 0.60", "0.55, 0.65");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A & RESET_B";
        sdf_cond : "A == 1'b0 && RESET_B == 1'b1";
        cell_fall (delay_2x2) {
          values ("0.60, 0.70", "0.65, 0.75");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "A & B";
        sdf_cond : "A == 1'b1 && B == 1'b1";
        cell_fall (delay_2x2) {
          values ("0.70, 0.80", "0.75, 0.85");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "A & !B";
        sdf_cond : "A == 1'b1 && B == 1'b0";
        cell_fall (delay_2x2) {
          values ("0.70, 0.80", "0.75, 0.85");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!A & B";
        sdf_cond : "A == 1'b0 && B == 1'b1";
        cell_fall (delay_2x2) {
          values ("0.70, 0.80", "0.75, 0.85");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & B";
        sdf_cond : "A == 1'b1 && B == 1'b1";
        cell_rise (delay_2x2) {
          values ("0.60, 0.70", "0.65, 0.75");
        }
      }
    }
  }
}
