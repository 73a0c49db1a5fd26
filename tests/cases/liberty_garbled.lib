/* liberty_garbled.lib: line 5 is neither simple, complex nor group. */
library (liberty_garbled) {
    cell (bc_a) {
        area : 2.5 ;
        pin A direction input ;
    }
}
