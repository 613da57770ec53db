/* Test library for the Verilog model generator: one
   rising-edge flip-flop with 2 x 2 tables, written in the style of the kit's
   sg13g2_stdcell Liberty. The numbers are chosen for hand figures, not measured. */

library (kn_example_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (kn_example_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : kn_example_typ;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1");
    index_2 ("0.02, 0.1");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.011");
  }
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.011");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1");
  }
  power_lut_template (passive_POWER_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1");
  }
  cell (kn_example_dff_1) {
    area : 9.0720;
    cell_leakage_power : 120.5;
    leakage_power () {
      value : 110;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 131;
      when : "CLK&D&Q";
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.1;
      capacitance : 0.0011;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.02, 0.1");
          values ( \
            "0.05, 0.07", \
            "0.03, 0.05" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.02, 0.1");
          values ( \
            "-0.02, 0.0", \
            "-0.04, -0.02" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.02, 0.1");
          values ( \
            "-0.03, -0.01", \
            "-0.01, 0.01" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.02, 0.1");
          values ( \
            "0.02, 0.04", \
            "0.04, 0.06" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_2) {
          index_1 ("0.02, 0.1");
          values ( \
            "0.0011, 0.0013" \
          );
        }
        fall_power (passive_POWER_2) {
          index_1 ("0.02, 0.1");
          values ( \
            "0.0012, 0.0014" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.1;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.02, 0.1");
          values ( \
            "0.06, 0.10" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.02, 0.1");
          values ( \
            "0.07, 0.09" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_2) {
          index_1 ("0.02, 0.1");
          values ( \
            "0.0031, 0.0033" \
          );
        }
        fall_power (passive_POWER_2) {
          index_1 ("0.02, 0.1");
          values ( \
            "0.0032, 0.0034" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_2) {
          index_1 ("0.02, 0.1");
          values ( \
            "0.0030, 0.0032" \
          );
        }
        fall_power (passive_POWER_2) {
          index_1 ("0.02, 0.1");
          values ( \
            "0.0031, 0.0033" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.011;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.10, 0.20", \
            "0.14, 0.30" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.03, 0.09", \
            "0.04, 0.10" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.08, 0.16", \
            "0.12, 0.24" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.02, 0.07", \
            "0.03, 0.08" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.0041, 0.0045", \
            "0.0043, 0.0047" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.0040, 0.0044", \
            "0.0042, 0.0046" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
  }
}
