/* liberty_string.lib: the function string on line 7 is not closed. */
library (liberty_string) {
    time_unit : "1ns" ;
    cell (bc_a) {
        pin (Y) {
            direction : output ;
            function : "!A ;
        }
    }
}
