/* mapping_dfrtp.lib: the pins and ff group or latch group of sky130_fd_sc_hd__dfrtp_2 alone,
   written for the mapping gate's tests (a library that lacks the other cell). No timing
   tables; area and capacitance are made-up small numbers, not the kit's. */
library ("mapping_dfrtp") {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, "pf") ;
    nom_voltage : 1.8 ;
    nom_temperature : 25 ;
    nom_process : 1 ;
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
            capacitance : 0.001 ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.001 ;
        }
        pin ("RESET_B") {
            direction : input ;
            capacitance : 0.001 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
        }
    }
}
