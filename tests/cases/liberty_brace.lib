/* liberty_brace.lib: cell bc_a is never closed; the library brace closes it. */
library (liberty_brace) {
    time_unit : "1ns" ;
    cell (bc_a) {
        area : 2.5 ;
        pin (A) {
            direction : input ;
        }
}
