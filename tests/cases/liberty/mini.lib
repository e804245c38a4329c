library (demo_lib) {
  comment : "";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_max_transition : 320;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (demo_typical) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : demo_typical;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  lu_table_template (unused_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  input_voltage (demo_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (demo_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  cell (DEMO_NAND2) {
area : 0.1
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      max_capacitance : 8;
      output_voltage : demo_output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("2, 8");
          values ( \
            "11, 12", \
            "13, 14" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("2, 8");
          values ("21, 22", "23, 24");
        }
        cell_fall (delay_2x2) {
          values ( \
            "31, 32", \
            "33, 34" \
          );
        }
        fall_transition (delay_2x2) {
          values ("41, 42", "43, 44");
        }
      }
      timing () {
        related_pin : "B"; /* second arc keeps the template indices */
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("1, 2", "3, 4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("1, 1", "1, 1");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
      input_voltage : demo_input;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
      input_voltage : demo_input;
    }
  }
}
