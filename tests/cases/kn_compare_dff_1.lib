/* Test library for knitshift.compare: one rising-edge flip-flop in the style
   of knitshift.char's Liberty. Every table is 2 x 2 or 2 long and brackets the
   compared slew of 0.0966 ns and load of 0.0234 pF. The numbers are chosen for
   hand figures, not measured. */

library (kn_compare_dff_1__typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.01, 0.03");
  }
  power_lut_template (passive_power_2) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.15");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.15");
    index_2 ("0.05, 0.15");
  }
  cell (kn_compare_dff_1) {
    area : 29.0304;
    cell_leakage_power : 120.5;
    leakage_power () {
      value : 110;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 131;
      when : "CLK&D&Q";
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.03");
          values ( \
            "0.10, 0.20", \
            "0.14, 0.24" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.03");
          values ( \
            "0.08, 0.16", \
            "0.12, 0.24" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0021;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_2) {
          index_1 ("0.05, 0.15");
          values ( \
            "0.0030, 0.0040" \
          );
        }
        fall_power (passive_power_2) {
          index_1 ("0.05, 0.15");
          values ( \
            "0.0031, 0.0041" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_2) {
          index_1 ("0.05, 0.15");
          values ( \
            "0.0050, 0.0060" \
          );
        }
        fall_power (passive_power_2) {
          index_1 ("0.05, 0.15");
          values ( \
            "0.0020, 0.0030" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "-0.03, -0.01", \
            "-0.01, 0.01" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "0.02, 0.04", \
            "0.04, 0.06" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "0.05, 0.08", \
            "0.03, 0.06" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "-0.02, 0.0", \
            "-0.05, -0.03" \
          );
        }
      }
    }
  }
}
