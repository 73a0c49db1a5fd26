/* paths_gated.lib: a made-up library for tests/unit/paths.test. It holds the three cell names
   of the paths gate's gated clock case with invented 2x2 tables; every delay and transition table
   is a bilinear function of input slew s (ns) and load C (pF), so that bilinear interpolation
   gives the function's value exactly and the case's arrivals can be worked out on paper:
     dlclkp_4 CLK->GCLK  cell_rise 0.10 + 0.25 s + 8 C + 20 s C   rise_transition 0.02 + 0.1 s + 4 C
                         cell_fall 0.16 + 0.30 s + 6 C + 10 s C   fall_transition 0.015 + 0.05 s + 3 C
     sdfrtp_1 CLK->Q     cell_rise 0.28 + 0.2 s + 9 C + 5 s C     rise_transition 0.03 + 0.05 s + 6 C
                         cell_fall 0.32 + 0.2 s + 7 C + 5 s C     fall_transition 0.025 + 0.05 s + 4 C
     dfsbp_1 CLK->Q      cell_rise 0.30 + 0.25 s + 10 C + 4 s C   rise_transition 0.04 + 0.05 s + 5 C
                         cell_fall 0.34 + 0.25 s + 8 C + 4 s C    fall_transition 0.03 + 0.05 s + 3 C
     dfsbp_1 CLK->Q_N    cell_rise 0.36 + 0.2 s + 11 C + 6 s C    rise_transition 0.05 + 0.05 s + 5 C
                         cell_fall 0.42 + 0.2 s + 9 C + 6 s C     fall_transition 0.035 + 0.05 s + 4 C
   Pin capacitance (pF, rise/fall): dlclkp_4 CLK 0.005/0.0046; sdfrtp_1 CLK 0.0025/0.0023, D
   0.0017/0.0015; dfsbp_1 CLK 0.0019/0.0017, D 0.0025/0.0022. None of these numbers comes from
   a kit. */
library ("paths_gated") {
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
    cell ("sky130_fd_sc_hd__dlclkp_4") {
        clock_gating_integrated_cell : "latch_posedge" ;
        area : 21 ;
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            clock_gate_clock_pin : true ;
            capacitance : 0.0048 ;
            rise_capacitance : 0.005 ;
            fall_capacitance : 0.0046 ;
        }
        pin ("GATE") {
            direction : input ;
            clock_gate_enable_pin : true ;
            capacitance : 0.0017 ;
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
        pin ("GCLK") {
            direction : output ;
            clock_gate_out_pin : true ;
            state_function : "(CLK*M0)" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : combinational ;
                timing_sense : positive_unate ;
                cell_rise ("delay_2x2") {
                    values ("0.1092, 0.2772", "0.1508, 0.3828") ;
                }
                rise_transition ("delay_2x2") {
                    values ("0.024, 0.104", "0.04, 0.12") ;
                }
                cell_fall ("delay_2x2") {
                    values ("0.1691, 0.2931", "0.2179, 0.3739") ;
                }
                fall_transition ("delay_2x2") {
                    values ("0.0175, 0.0775", "0.0255, 0.0855") ;
                }
            }
        }
        pin ("M0") {
            direction : internal ;
            internal_node : "M0" ;
        }
    }
    cell ("sky130_fd_sc_hd__sdfrtp_1") {
        area : 31 ;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "(D&!SCE) | (SCD&SCE)" ;
            clear : "!RESET_B" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.0024 ;
            rise_capacitance : 0.0025 ;
            fall_capacitance : 0.0023 ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.0016 ;
            rise_capacitance : 0.0017 ;
            fall_capacitance : 0.0015 ;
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
        pin ("SCD") {
            direction : input ;
            capacitance : 0.0019 ;
        }
        pin ("SCE") {
            direction : input ;
            capacitance : 0.0037 ;
        }
        pin ("RESET_B") {
            direction : input ;
            capacitance : 0.0035 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                timing_sense : non_unate ;
                cell_rise ("delay_2x2") {
                    values ("0.28855, 0.47055", "0.32095, 0.51895") ;
                }
                rise_transition ("delay_2x2") {
                    values ("0.034, 0.154", "0.042, 0.162") ;
                }
                cell_fall ("delay_2x2") {
                    values ("0.32755, 0.46955", "0.35995, 0.51795") ;
                }
                fall_transition ("delay_2x2") {
                    values ("0.028, 0.108", "0.036, 0.116") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfsbp_1") {
        area : 26 ;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "D" ;
            preset : "!SET_B" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.0018 ;
            rise_capacitance : 0.0019 ;
            fall_capacitance : 0.0017 ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.0024 ;
            rise_capacitance : 0.0025 ;
            fall_capacitance : 0.0022 ;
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
        pin ("SET_B") {
            direction : input ;
            capacitance : 0.0034 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                timing_sense : non_unate ;
                cell_rise ("delay_2x2") {
                    values ("0.31004, 0.51164", "0.35036, 0.56476") ;
                }
                rise_transition ("delay_2x2") {
                    values ("0.0435, 0.1435", "0.0515, 0.1515") ;
                }
                cell_fall ("delay_2x2") {
                    values ("0.34904, 0.51064", "0.38936, 0.56376") ;
                }
                fall_transition ("delay_2x2") {
                    values ("0.0325, 0.0925", "0.0405, 0.1005") ;
                }
            }
        }
        pin ("Q_N") {
            direction : output ;
            function : "IQ_N" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                timing_sense : non_unate ;
                cell_rise ("delay_2x2") {
                    values ("0.36956, 0.59196", "0.40204, 0.64364") ;
                }
                rise_transition ("delay_2x2") {
                    values ("0.0535, 0.1535", "0.0615, 0.1615") ;
                }
                cell_fall ("delay_2x2") {
                    values ("0.42856, 0.61096", "0.46104, 0.66264") ;
                }
                fall_transition ("delay_2x2") {
                    values ("0.038, 0.118", "0.046, 0.126") ;
                }
            }
        }
    }
}
