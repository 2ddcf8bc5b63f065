library ("melt_case_header") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 1.2;
    default_operating_conditions : "case_25C_1v70";
    operating_conditions ("case_25C_1v70") {
        voltage : 1.7;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("ignored") {
        variable_1 : "input_net_transition";
        index_1("1, 2");
    }
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.7);
    voltage_map("VPWR", 1.7);
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.7;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 60.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_upper_threshold_pct_rise : 70.0;
    cell ("not_read") {
        area : nothing;
        default_max_transition : 9.9;
    }
}
