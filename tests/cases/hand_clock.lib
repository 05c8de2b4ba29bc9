/* =============================================================================
   hand_clock.lib : clock internal power on straight lines for the hand figure
   ============================================================================= */

library (hand_clock) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.3, 0.5");
  }
  cell (handff_1) {
    area : 10;
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_3) {
          index_1 ("0.1, 0.3, 0.5");
          values ("0.010, 0.030, 0.050");
        }
        fall_power (passive_3) {
          index_1 ("0.1, 0.3, 0.5");
          values ("0.020, 0.040, 0.080");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_3) {
          index_1 ("0.1, 0.3, 0.5");
          values ("0.012, 0.032, 0.052");
        }
        fall_power (passive_3) {
          index_1 ("0.1, 0.3, 0.5");
          values ("0.022, 0.042, 0.082");
        }
      }
    }
  }
}
