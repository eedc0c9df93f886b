library ("case_threshold_at_100") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, ff);
    input_threshold_pct_rise : 40;
    input_threshold_pct_fall : 60;
    output_threshold_pct_rise : 45;
    output_threshold_pct_fall : 55;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_rise : 100;
    slew_upper_threshold_pct_fall : 70;
    slew_derate_from_library : 0.8;
    cell ("case_inv") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 1;
        }
    }
}
