library (chirb_typ_1p20V_25C_nominal) {
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.25, 1.5");
  }
  cell (DFFR_X1) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.25, 1.5");
          values ("0.1, 0.2, 0.3");
        }
      }
    }
  }
}
