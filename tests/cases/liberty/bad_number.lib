/* Made-up test input: a table value that is not a number. */
library ("bad_number") {
    cell ("toy_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("x") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.1, 0.2", "0.3, zero");
                }
            }
        }
    }
}
