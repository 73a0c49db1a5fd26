library ("liberty_small") {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, "pf") ;
    voltage_map ("VPWR", 1.8) ;
    define (sim_opt, timing, string) ;
    nom_voltage : 1.8 ;
    nom_temperature : 25 ;
    slew_upper_threshold_pct_rise : 80 ;
    default_max_transition : 1.5 ;
    lu_table_template ("tmpl_3x3") {
        variable_1 : related_pin_transition ;
        variable_2 : constrained_pin_transition ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2, 3") ;
    }
    lu_table_template ("tmpl_3") {
        variable_1 : related_pin_transition ;
        index_1 ("1, 2, 3") ;
    }
    cell ("bc_dlxtp") {
        area : 15 ;
        latch ("IQ", "IQ_N") {
            enable : "G" ;
            data_in : "D" ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.0015 ;
            timing () {
                related_pin : "G" ;
                timing_type : setup_falling ;
                rise_constraint ("tmpl_3x3") {
                    index_1 ("0.02, 0.4, 1.2") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.111, 0.152, 0.233", \
                        "0.124, 0.165, 0.246", \
                        "0.187, 0.228, 0.309") ;
                }
                fall_constraint ("tmpl_3x3") {
                    index_1 ("0.02, 0.4, 1.2") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.201, 0.242, 0.323", \
                        "0.214, 0.255, 0.336", \
                        "0.277, 0.318, 0.399") ;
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
                rise_constraint ("tmpl_3") {
                    index_1 ("0.02, 0.4, 1.2") ;
                    values ("0.25, 0.3125, 0.5") ;
                }
            }
        }
        pin ("Q") {
            direction : "output" ;
            function : "IQ" ;
            timing () {
                related_pin : "G" ;
                timing_type : rising_edge ;
                when : "D &!IQ" ;
                cell_rise ("scalar") {
                    values ("0.3") ;
                }
                rise_transition ("scalar") {
                    values ("0.05") ;
                }
            }
        }
    }
}
