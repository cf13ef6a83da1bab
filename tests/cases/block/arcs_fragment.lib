/* Made-up Liberty fragment for tests/block/test_sta.py and tests/block/test_block_sdc.py: NOT
   characterised data, and not a file OpenSTA is given. It carries the timing groups of the
   output Y of the five cells by related pin, timing_type, timing_sense and the delay tables
   present (cell_rise for a rise arc, cell_fall for a fall arc), in the forms the brief of
   issue 7 gives: c2bp's B with a rise arc only (combinational_rise), c2r's RESET_B with a
   clear arc (Y falls) and a combinational_rise arc. Every value is 0.1. */
library (dicelo_hd__fragment) {
  cell ("dicelo_hd__c2r_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("RESET_B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "combinational_rise";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
      }
    }
  }
  cell ("dicelo_hd__c2s_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
  cell ("dicelo_hd__c2bp_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational_rise";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
      }
    }
  }
  cell ("dicelo_hd__c2w_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
  cell ("dicelo_hd__c2v_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
}
