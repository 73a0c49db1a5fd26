/* liberty_cols.lib: row 2 of the rise_transition values on line 11
   has 2 columns for 3 index_2 points. */
library (liberty_cols) {
    cell (bc_a) {
        pin (Y) {
            direction : output ;
            timing () {
                rise_transition (tmpl) {
                    index_1 ("0.1, 0.5") ;
                    index_2 ("0.01, 0.02, 0.04") ;
                    values ("0.10, 0.12, 0.15", \
                            "0.20, 0.22") ;
                }
            }
        }
    }
}
