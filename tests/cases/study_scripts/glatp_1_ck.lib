/* =============================================================================
   glatp_1_ck.lib : CK power of glatp_1 and of a cell after it
   ============================================================================= */

library (study_scripts) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (passive_3_1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.174, 2.5074");
  }
  cell (glatp_1) {
    area : 9.9792;
    pin (D) {
      direction : "input";
      capacitance : 0.0011;
    }
    pin (CK) {
      direction : "input";
      clock : true;
      capacitance : 0.00163327;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_3_1) {
          index_1 ("0.0186, 0.174, 2.5074");
          values ( \
            "-0.00128756, -0.00129269, -0.00129417" \
          );
        }
        fall_power (passive_3_1) {
          index_1 ("0.0186, 0.174, 2.5074");
          values ( \
            "0.00135163, 0.00134909, 0.00134893" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_3_1) {
          index_1 ("0.0186, 0.174, 2.5074");
          values ( \
            "-0.00122333, -0.00123962, -0.00125536" \
          );
        }
        fall_power (passive_3_1) {
          index_1 ("0.0186, 0.174, 2.5074");
          values ( \
            "0.0012848, 0.00127733, 0.00127917" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
  }
  cell (tgdff_1) {
    area : 12.7008;
    pin (CK) {
      direction : "input";
      clock : true;
      capacitance : 0.0025;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_3_1) {
          index_1 ("0.0186, 0.174, 2.5074");
          values ( \
            "0.0110, 0.0112, 0.0118" \
          );
        }
        fall_power (passive_3_1) {
          index_1 ("0.0186, 0.174, 2.5074");
          values ( \
            "0.0122, 0.0124, 0.0131" \
          );
        }
      }
    }
  }
}
