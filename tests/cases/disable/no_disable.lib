/* atoll_tinv_1 with its enable arc and without its disable arc */
library (atoll_tt_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1.2, 2.5");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  cell (atoll_tinv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0084;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      capacitance : 0.0021;
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
        "0.10, 0.15, 0.27, 0.56, 1.26", \
        "0.13, 0.18, 0.30, 0.59, 1.29", \
        "0.17, 0.22, 0.34, 0.62, 1.32", \
        "0.19, 0.25, 0.38, 0.67, 1.36", \
        "0.18, 0.26, 0.39, 0.70, 1.40" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
        "0.05, 0.07, 0.13, 0.29, 0.67", \
        "0.04, 0.09, 0.16, 0.32, 0.70", \
        "0.02, 0.06, 0.19, 0.39, 0.77", \
        "0.01, 0.08, 0.13, 0.44, 0.93", \
        "0.01, 0.05, 0.13, 0.35, 1.06" );
        }
      }
    }
  }
}
