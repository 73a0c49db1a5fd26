/* kit_cell.lib: three small cells for tests/unit/kit.test: a flip-flop with clear
   (case_dff, with a test_cell whose ff must not be taken for the cell's), a latch enabled
   low (case_latch) and a clock gate with a statetable and an internal pin (case_gate).
   Units 100ps and ff, so that the delay indices test both scales. All numbers made up. */
library ("kit_cell_case") {
    delay_model : "table_lookup";
    time_unit : "100ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, ff);
    default_operating_conditions : "case_typ";
    operating_conditions ("case_typ") {
        voltage : 1.5;
        process : 1;
        temperature : 30;
        tree_type : "balanced_tree";
    }
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    nom_process : 1;
    nom_temperature : 30;
    nom_voltage : 1.5;
    lu_table_template ("case_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("case_delay_swapped") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("3, 6");
        index_2("0.5, 5");
    }
    lu_table_template ("case_constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("case_dff") {
        area : 12.512;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 2.5;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 1.25;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("case_constraint") {
                    index_1("0.2, 3");
                    index_2("0.2, 3");
                    values("1, 2", "3, 4");
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 3.75;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 40;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("case_delay") {
                    index_1("0.3, 9");
                    index_2("2, 8");
                    values("5, 6", "7, 8");
                }
                cell_rise ("case_delay") {
                    index_1("0.1, 2");
                    index_2("1, 4");
                    values("1, 2", "3, 4");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("case_delay_swapped") {
                    values("1, 2", "3, 4");
                }
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D_TEST";
            }
            pin ("CLK") {
                direction : "input";
            }
        }
    }
    cell ("case_latch") {
        area : 8.76;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE_N") {
            clock : "true";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D GATE_N";
                timing_type : "combinational";
                cell_rise ("case_delay") {
                    index_1("0.5, 1");
                    index_2("0.5, 1");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("case_gate") {
        area : 7.515;
        statetable ("CLK GATE","M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
            state_function : "(CLK*M0)";
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
        }
    }
}
