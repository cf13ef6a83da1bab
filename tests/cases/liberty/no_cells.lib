/* Made-up test input: a library group without cells. */
library ("no_cells") {
    time_unit : "1ns";
}
