/* Neighbouring input slews exactly a factor of 2 apart in every table: passes. */
library (ratio_case) {
  cell (nu_lc_tcm) {
    pin (OUT) {
      direction : output;
      timing () {
        related_pin : "IN";
        cell_rise (table_3x2) {
          index_1 ("0.6, 1.2, 2.4");
          index_2 ("0.001, 0.05");
          values ( "1, 2", "3, 4", "5, 6" );
        }
        rise_transition (table_3x2) {
          index_1 ("0.6, 1.2, 2.4");
          index_2 ("0.001, 0.05");
          values ( "1, 2", "3, 4", "5, 6" );
        }
        cell_fall (table_3x2) {
          index_1 ("0.6, 1.2, 2.4");
          index_2 ("0.001, 0.05");
          values ( "1, 2", "3, 4", "5, 6" );
        }
        fall_transition (table_3x2) {
          index_1 ("0.6, 1.2, 2.4");
          index_2 ("0.001, 0.05");
          values ( "1, 2", "3, 4", "5, 6" );
        }
      }
      internal_power () {
        related_pin : "IN";
        rise_power (table_3x2) {
          index_1 ("0.6, 1.2, 2.4");
          index_2 ("0.001, 0.05");
          values ( "1, 2", "3, 4", "5, 6" );
        }
        fall_power (table_3x2) {
          index_1 ("0.6, 1.2, 2.4");
          index_2 ("0.001, 0.05");
          values ( "1, 2", "3, 4", "5, 6" );
        }
      }
    }
  }
}
