/* Made-up test input: three values in a row of a 2 x 2 table. */
library ("bad_shape") {
    cell ("toy_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("x") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.1, 0.2, 0.25", "0.3");
                }
            }
        }
    }
}
