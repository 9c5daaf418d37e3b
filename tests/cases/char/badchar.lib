library (fisbox_test) {
  delay_model : table_lookup;
  cell (fisbox_and2_1) {
    area : 12.5 @;
  }
}
