/* liberty_small.lib: a made-up library for tests/unit/liberty.test.
   Its numbers are invented; it holds groups, simple and complex attributes,
   1-D and 2-D tables, comments, line continuations and a positive-enable
   latch with setup_falling and hold_falling constraints. */
library (liberty_small) {
    // units
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1.000, \
        "pf") ;
    voltage_map ("VPWR", 1.80) ;
    define (sim_opt, timing, string) ;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0 ;
    slew_upper_threshold_pct_rise :  80.00000000;
    default_max_transition : 1.5e+00 ;
    lu_table_template (tmpl_3x3) {
        variable_1 : related_pin_transition ;
        variable_2 : constrained_pin_transition ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2, 3") ;
    }
    lu_table_template ("tmpl_3") {
        variable_1 : related_pin_transition ;
        index_1("1, 2, 3");
    }
    cell ("bc_dlxtp") {
        area : 15.0 ; /* a comment after a statement */
        latch ("IQ","IQ_N") {
            enable : "G" ;
            data_in : "D" ;
        }
        pin (D) {
            direction : input ;
            capacitance : 0.00150 ;
            timing () {
                related_pin : "G" ;
                timing_type : setup_falling ;
                rise_constraint ("tmpl_3x3") {
                    index_1 ("0.0200000000, 0.4000000000, 1.2000000000") ;
                    index_2 ("0.0200000000, 0.4000000000, 1.2000000000") ;
                    values ("0.1110000000, 0.1520000000, 0.2330000000", \
                            "0.1240000000, 0.1650000000, 0.2460000000", \
                            "0.1870000000, 0.2280000000, 0.3090000000") ;
                }
                fall_constraint ("tmpl_3x3") {
                    index_1 ("0.02, 0.4, 1.2") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ( "0.2010, 0.2420, 0.3230", "0.2140, 0.2550, 0.3360", \
                             "0.2770, 0.3180, 0.3990" ) ;
                }
            }
            timing () {
                related_pin : "G" ;
                timing_type : "hold_falling" ;
                rise_constraint ("tmpl_3x3") {
                    values ("-0.051, -0.092, -0.143", \
                            "-0.044, -0.085, -0.136", \
                            "-0.017, -0.058, -0.109") ;
                }
                fall_constraint ("tmpl_3x3") {
                    index_1 ("0.02, 0.4, 1.2") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("-0.061, -0.102, -0.153", \
                            "-0.054, -0.095, -0.146", \
                            "-0.027, -0.068, -0.119") ;
                }
            }
        }
        pin ("G") {
            direction : "input" ;
            clock : "true" ;
            timing () {
                related_pin : "G" ;
                timing_type : min_pulse_width ;
                rise_constraint (tmpl_3) {
                    index_1 ("0.02, 0.4, 1.2") ;
                    values ("0.2500, 0.3125, 0.5000") ;
                }
            }
        }
        pin ("Q") {
            direction : "output" ;
            function : "IQ" ;
            timing () {
                related_pin : "G" ;
                timing_type : rising_edge ;
                when : "D \
&!IQ" ;
                cell_rise (scalar) {
                    values ("0.3") ;
                }
                rise_transition (scalar) { values ("0.05") ; }
            }
        }
    }
}
