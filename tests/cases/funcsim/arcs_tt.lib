/* Made-up Liberty fragment for tests/char/test_verilog_model.py: NOT characterised data.
   Every entry of the cell_rise / cell_fall tables is different, so that a reader that takes
   the wrong row, column, arc or edge gives a different number. The entry at slew 0.05 ns and
   load 0.005 pF (second row, second column) encodes its table: 0.1ab where a = 1 for A, 2 for B,
   and b = 1 for rise, 2 for fall. */
library (dicelo_hd__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.0005, 0.005, 0.02");
  }
  cell (dicelo_hd__c2s_1) {
    area : 5.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.051, 0.061, 0.071", \
                  "0.052, 0.111, 0.072", \
                  "0.053, 0.063, 0.073");
        }
        cell_fall (delay_3x3) {
          values ("0.041, 0.051, 0.061", \
                  "0.042, 0.112, 0.062", \
                  "0.043, 0.053, 0.063");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.054, 0.064, 0.074", \
                  "0.055, 0.121, 0.075", \
                  "0.056, 0.066, 0.076");
        }
        cell_fall (delay_3x3) {
          values ("0.044, 0.054, 0.064", \
                  "0.045, 0.122, 0.065", \
                  "0.046, 0.056, 0.066");
        }
      }
    }
  }
}
