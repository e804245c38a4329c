library (truncated_lib) {
  delay_model : table_lookup;
  time_unit : "1ps";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  cell (DEMO_INV) {
    area : 0.05;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( \
            "11, 12", \
