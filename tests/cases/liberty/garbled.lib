library (garbled_lib) {
  delay_model : table_lookup;
  time_unit : "1ps";
  cell (DEMO_INV) {
    area : 0.05;
    pin (Y) { direction : output function : "!A"; }
    pin (A) { direction : input; }
  }
}
