/* liberty_rows.lib: the cell_rise values on line 10 have 3 rows for 2 index_1 points. */
library (liberty_rows) {
    cell (bc_a) {
        pin (Y) {
            direction : output ;
            timing () {
                cell_rise (tmpl) {
                    index_1 ("0.1, 0.5") ;
                    index_2 ("0.01, 0.02, 0.04") ;
                    values ("0.10, 0.12, 0.15", \
                            "0.20, 0.22, 0.25", \
                            "0.30, 0.32, 0.35") ;
                }
            }
        }
    }
}
