/* mapping_release.lib: a hand-written test case for the mapping gate, not a characterised library.
   It holds the six cells of the release spec with the kit's pins and ff, latch, statetable and
   clock_gating_integrated_cell groups as bicorner writes them; areas, capacitances and the 2 x 2
   tables are made-up small numbers. */
library ("mapping_release") {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, "pf") ;
    nom_voltage : 1.8 ;
    nom_temperature : 25 ;
    nom_process : 1 ;
    lu_table_template ("delay_template_2x2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.1, 1") ;
        index_2 ("0.001, 0.1") ;
    }
    cell ("sky130_fd_sc_hd__dfrtp_2") {
        area : 20 ;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B" ;
            clocked_on : "CLK" ;
            next_state : "D" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin ("D") {
            direction : input ;
            clock : false ;
            capacitance : 0.002 ;
        }
        pin ("RESET_B") {
            direction : input ;
            clock : false ;
            capacitance : 0.003 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : non_unate ;
                timing_type : rising_edge ;
                cell_rise ("delay_template_2x2") {
                    values ("0.3, 0.6", "0.4, 0.7") ;
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.3, 0.5", "0.4, 0.6") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        area : 10 ;
        latch ("IQ", "IQ_N") {
            data_in : "D" ;
            enable : "!GATE_N" ;
        }
        pin ("D") {
            direction : input ;
            clock : false ;
            capacitance : 0.002 ;
        }
        pin ("GATE_N") {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "D" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise ("delay_template_2x2") {
                    values ("0.3, 0.6", "0.4, 0.7") ;
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.3, 0.5", "0.4, 0.6") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__sdfrtp_1") {
        area : 25 ;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B" ;
            clocked_on : "CLK" ;
            next_state : "(D&!SCE) | (SCD&SCE)" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin ("D") {
            direction : input ;
            clock : false ;
            capacitance : 0.002 ;
        }
        pin ("RESET_B") {
            direction : input ;
            clock : false ;
            capacitance : 0.003 ;
        }
        pin ("SCD") {
            direction : input ;
            clock : false ;
            capacitance : 0.002 ;
        }
        pin ("SCE") {
            direction : input ;
            clock : false ;
            capacitance : 0.004 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : non_unate ;
                timing_type : rising_edge ;
                cell_rise ("delay_template_2x2") {
                    values ("0.3, 0.6", "0.4, 0.7") ;
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.3, 0.5", "0.4, 0.6") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__edfxtp_1") {
        area : 24 ;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "(D&DE) | (IQ&!DE)" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin ("D") {
            direction : input ;
            clock : false ;
            capacitance : 0.002 ;
        }
        pin ("DE") {
            direction : input ;
            clock : false ;
            capacitance : 0.003 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : non_unate ;
                timing_type : rising_edge ;
                cell_rise ("delay_template_2x2") {
                    values ("0.3, 0.6", "0.4, 0.7") ;
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.3, 0.5", "0.4, 0.6") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfsbp_1") {
        area : 22 ;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "D" ;
            preset : "!SET_B" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin ("D") {
            direction : input ;
            clock : false ;
            capacitance : 0.002 ;
        }
        pin ("SET_B") {
            direction : input ;
            clock : false ;
            capacitance : 0.003 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : non_unate ;
                timing_type : rising_edge ;
                cell_rise ("delay_template_2x2") {
                    values ("0.3, 0.6", "0.4, 0.7") ;
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.3, 0.5", "0.4, 0.6") ;
                }
            }
        }
        pin ("Q_N") {
            direction : output ;
            function : "IQ_N" ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : non_unate ;
                timing_type : rising_edge ;
                cell_rise ("delay_template_2x2") {
                    values ("0.35, 0.65", "0.45, 0.75") ;
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.35, 0.55", "0.45, 0.65") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_4") {
        clock_gating_integrated_cell : "latch_posedge" ;
        area : 18 ;
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L,L H : - : H,H - : - : N" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            clock_gate_clock_pin : true ;
            capacitance : 0.005 ;
        }
        pin ("GATE") {
            direction : input ;
            clock : false ;
            clock_gate_enable_pin : true ;
            capacitance : 0.002 ;
        }
        pin ("GCLK") {
            direction : output ;
            state_function : "(CLK*M0)" ;
            clock_gate_out_pin : true ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : positive_unate ;
                timing_type : combinational_rise ;
                cell_rise ("delay_template_2x2") {
                    values ("0.2, 0.4", "0.3, 0.5") ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_sense : positive_unate ;
                timing_type : combinational_fall ;
                cell_fall ("delay_template_2x2") {
                    values ("0.2, 0.3", "0.3, 0.4") ;
                }
            }
        }
        pin ("M0") {
            direction : internal ;
            internal_node : "M0" ;
        }
    }
}
