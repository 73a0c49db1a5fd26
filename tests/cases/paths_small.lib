/* paths_small.lib: a made-up library for tests/unit/paths.test. It holds the two cell names of
   the paths gate's chain with invented 2x2 tables; every delay and transition table is a linear
   function of input slew s (ns) and load C (pF), so that bilinear interpolation gives the
   function's value exactly and the chain's arrivals can be worked out on paper:
     dfrtp_2 CLK->Q  cell_rise 0.20 + 0.2 s + 10 C   rise_transition 0.03 + 5 C
                     cell_fall 0.24 + 0.2 s + 10 C   fall_transition 0.02 + 4 C
     dlxtn_1 D->Q    cell_rise 0.30 + 0.5 s + 8 C    rise_transition 0.04 + 6 C
                     cell_fall 0.26 + 0.5 s + 8 C    fall_transition 0.02 + 3 C
   Pin D capacitance (pF): dfrtp_2 rise 0.0016 fall 0.0014; dlxtn_1 rise 0.002 fall 0.001.
   None of these numbers comes from a kit. */
library ("paths_small") {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, "pf") ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1 ;
    nom_voltage : 1.8 ;
    nom_temperature : 25 ;
    nom_process : 1 ;
    operating_conditions ("paths_op") {
        voltage : 1.8 ;
        process : 1 ;
        temperature : 25 ;
    }
    default_operating_conditions : "paths_op" ;
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.02, 0.18") ;
        index_2 ("0.0005, 0.0205") ;
    }
    lu_table_template ("constraint_2") {
        variable_1 : related_pin_transition ;
        index_1 ("0.02, 0.18") ;
    }
    cell ("sky130_fd_sc_hd__dfrtp_2") {
        area : 25 ;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "D" ;
            clear : "!RESET_B" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.001 ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.0015 ;
            rise_capacitance : 0.0016 ;
            fall_capacitance : 0.0014 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint ("constraint_2") {
                    values ("0.1, 0.1") ;
                }
                fall_constraint ("constraint_2") {
                    values ("0.1, 0.1") ;
                }
            }
        }
        pin ("RESET_B") {
            direction : input ;
            capacitance : 0.001 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                timing_sense : non_unate ;
                cell_rise ("delay_2x2") {
                    values ("0.209, 0.409", "0.241, 0.441") ;
                }
                rise_transition ("delay_2x2") {
                    values ("0.0325, 0.1325", "0.0325, 0.1325") ;
                }
                cell_fall ("delay_2x2") {
                    values ("0.249, 0.449", "0.281, 0.481") ;
                }
                fall_transition ("delay_2x2") {
                    values ("0.022, 0.102", "0.022, 0.102") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        area : 15 ;
        latch ("IQ", "IQ_N") {
            data_in : "D" ;
            enable : "!GATE_N" ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.0015 ;
            rise_capacitance : 0.002 ;
            fall_capacitance : 0.001 ;
            timing () {
                related_pin : "GATE_N" ;
                timing_type : setup_rising ;
                rise_constraint ("constraint_2") {
                    values ("0.1, 0.1") ;
                }
                fall_constraint ("constraint_2") {
                    values ("0.1, 0.1") ;
                }
            }
        }
        pin ("GATE_N") {
            direction : input ;
            clock : true ;
            capacitance : 0.001 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "D" ;
                timing_type : combinational ;
                timing_sense : positive_unate ;
                cell_rise ("delay_2x2") {
                    values ("0.314, 0.474", "0.394, 0.554") ;
                }
                rise_transition ("delay_2x2") {
                    values ("0.043, 0.163", "0.043, 0.163") ;
                }
                cell_fall ("delay_2x2") {
                    values ("0.274, 0.434", "0.354, 0.514") ;
                }
                fall_transition ("delay_2x2") {
                    values ("0.0215, 0.0815", "0.0215, 0.0815") ;
                }
            }
            timing () {
                related_pin : "GATE_N" ;
                timing_type : falling_edge ;
                timing_sense : non_unate ;
                cell_rise ("delay_2x2") {
                    values ("0.3, 0.3", "0.3, 0.3") ;
                }
                rise_transition ("delay_2x2") {
                    values ("0.05, 0.05", "0.05, 0.05") ;
                }
                cell_fall ("delay_2x2") {
                    values ("0.3, 0.3", "0.3, 0.3") ;
                }
                fall_transition ("delay_2x2") {
                    values ("0.05, 0.05", "0.05, 0.05") ;
                }
            }
        }
    }
}
