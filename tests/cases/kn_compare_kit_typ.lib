/* Test library for knitshift.compare: a cell named like the kit's
   sg13g2_dfrbpq_1, written in the style of the kit's sg13g2_stdcell Liberty
   with its reset pin, its reset timing and its `when` states. The compared
   slew of 0.0966 ns and load of 0.0234 pF are points of the delay and power
   tables, and lie halfway between the constraint tables' points. The numbers
   are chosen for hand figures, not measured. */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (passive_POWER_3x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1746");
    index_2 ("0.0186, 0.1746");
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 510.5;
    leakage_power () {
      value : 444.6;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 569.7;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 593.7;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 443.2;
      when : "CLK&!D&!RESET_B&!Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1563, 0.2216, 0.2649", \
            "0.1938, 0.2596, 0.3031", \
            "0.2196, 0.2852, 0.3286" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1543, 0.2089, 0.2439", \
            "0.1918, 0.2468, 0.2815", \
            "0.2172, 0.2721, 0.3068" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.00277;
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.0110, 0.0107, 0.0107" \
          );
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.0211, 0.0208, 0.0208" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q)";
        rise_power (scalar) {
          values ( \
            "0" \
          );
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.0207, 0.0203, 0.0204" \
          );
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        rise_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.0108, 0.0104, 0.0105" \
          );
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.0107, 0.0104, 0.0104" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.0110, 0.0107, 0.0107" \
          );
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.0207, 0.0203, 0.0204" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00142;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.0186, 0.1746");
          values ( \
            "-0.06, -0.01", \
            "-0.19, -0.14" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.0186, 0.1746");
          values ( \
            "-0.03, 0.07", \
            "-0.19, -0.09" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.0186, 0.1746");
          values ( \
            "0.11, 0.04", \
            "0.27, 0.19" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.0186, 0.1746");
          values ( \
            "0.11, -0.01", \
            "0.29, 0.17" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00509;
    }
  }
}
