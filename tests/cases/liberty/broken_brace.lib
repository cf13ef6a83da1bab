/* Made-up test input: the cell group is never closed. */
library ("broken") {
    time_unit : "1ns";
    cell ("toy_1") {
        area : 1;
        pin ("A") {
            direction : "input";
        }
}
