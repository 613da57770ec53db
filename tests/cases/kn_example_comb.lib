/* Test library for the Verilog model generator: combinational cells, one
   with conditional arcs as the kit's XOR has. The numbers are chosen for hand
   figures, not measured. */

library (kn_example_comb_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.011");
  }
  cell (kn_example_xor2_1) {
    area : 7.2576;
    leakage_power () {
      value : 80;
      when : "!A&!B&!X";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.04, 0.08", \
            "0.06, 0.10" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.03, 0.07", \
            "0.05, 0.09" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.05, 0.09", \
            "0.07, 0.11" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.04, 0.08", \
            "0.06, 0.10" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.06, 0.10", \
            "0.08, 0.12" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.05, 0.09", \
            "0.07, 0.11" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.05, 0.09", \
            "0.07, 0.11" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.04, 0.08", \
            "0.06, 0.10" \
          );
        }
      }
    }
  }
  cell (kn_example_mux2clk_1) {
    area : 9.0720;
    pin (A0) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (X) {
      direction : "output";
      function : "(A0*!CLK)+(A1*CLK)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.04, 0.08", \
            "0.06, 0.10" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.03, 0.07", \
            "0.05, 0.09" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.04, 0.08", \
            "0.06, 0.10" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.03, 0.07", \
            "0.05, 0.09" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.05, 0.09", \
            "0.07, 0.11" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.04, 0.08", \
            "0.06, 0.10" \
          );
        }
      }
    }
  }
  cell (kn_example_clkinv_4) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.02, 0.04", \
            "0.03, 0.05" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.02, 0.04", \
            "0.03, 0.05" \
          );
        }
      }
    }
  }
}
