/* kit_header_missing.lib: kit_header.lib without slew_upper_threshold_pct_rise. */
library ("kit_header_missing_case") {
    technology("cmos");
    delay_model : "polynomial";
    time_unit : "1ps";
    voltage_unit : "1mV";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1, ff);
    default_max_transition : 750.0;
    default_operating_conditions : "case_85C_1v20";
    operating_conditions ("case_n40C_1v32") {
        voltage : 1.32;
        process : 0.8;
        temperature : -40;
        tree_type : "best_case_tree";
    }
    operating_conditions ("case_85C_1v20") {
        voltage : 1.2;
        process : 1.5;
        temperature : 85;
        tree_type : "worst_case_tree";
    }
    voltage_map("VPWR", 1.2);
    voltage_map("VGND", 0.0);
    voltage_map("VPB", 1.25);
    voltage_map("VNB", -0.05);
    in_place_swap_mode : "no_swapping";
    input_threshold_pct_fall : 55.0;
    input_threshold_pct_rise : 45.0;
    nom_process : 1.5;
    nom_temperature : 85.0;
    nom_voltage : 1.2;
    output_threshold_pct_fall : 60.0;
    output_threshold_pct_rise : 40.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_upper_threshold_pct_fall : 90.0;
}
