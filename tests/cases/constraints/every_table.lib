library ("mostrain_hd_nominal__tt_025") {
    comment : "A test input of tests/test_constraints.py, written by hand in the form of the Liberty step from mostrain_hd_nominal__tt_025.lib with every constraint and pulse-width table of dfrtp_1. The recovery, removal and pulse-width tables are planes in the pins' slews, so that a bilinear reading between their points is exact. The recovery's template names the constrained pin's transition first, which the Liberty step does not.";
    /* Flip-flop arcs and constraints. Before each run, input edges 0.5 ns apart set the stored state, and a 1 kohm hold
       keeps the output at the old level until 2.6 ns. setup_rising, recovery_rising and min_pulse_width pass where the
       output reaches the new level within 10 % of the delay that it settles to at the passing end of the bracket, and
       hold_rising and removal_rising where it never moves more than 10 % of the swing. Each constraint entry takes 14
       halvings of the separation from -2 to 2 ns (pulse widths from 0 to 4 ns) and keeps the passing end. The constraint
       runs drive 0.5 fF with a largest time step of 2 ps, and one entry of each table is run again at a step 10 times
       finer. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025";
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("constraint_3x3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.1225, 1.5");
        index_2("0.01, 0.1225, 1.5");
    }
    lu_table_template ("constraint_3x3_2") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("0.02, 0.4, 1.6");
        index_2("0.01, 0.1, 0.9");
    }
    lu_table_template ("constraint_3x3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.1, 0.9");
        index_2("0.02, 0.4, 1.6");
    }
    lu_table_template ("pulse_3_1") {
        variable_1 : "related_pin_transition";
        index_1("0.01, 0.1, 0.9");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.00178;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3_1") {
                    index_1("0.01, 0.1, 0.9");
                    values("0.201, 0.21, 0.29");
                }
                fall_constraint ("pulse_3_1") {
                    index_1("0.01, 0.1, 0.9");
                    values("0.2515, 0.265, 0.385");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00178;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3_1") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("0.0761719, 0.103516, 0.26709", \
                           "0.0527344, 0.0764160, 0.238525", \
                           "-0.00415039, 0.0224609, 0.152588");
                }
                fall_constraint ("constraint_3x3_1") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("0.112793, 0.181885, 0.668457", \
                           "0.0783691, 0.146973, 0.631348", \
                           "-0.0568848, 0.0141602, 0.476562");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3_1") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("-0.0375977, -0.0749512, -0.189453", \
                           "-0.0102539, -0.0476074, -0.156982", \
                           "0.0246582, -0.00854492, -0.114746");
                }
                fall_constraint ("constraint_3x3_1") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("-0.0327148, -0.0822754, -0.488037", \
                           "0.000488281, -0.0478516, -0.467285", \
                           "0.130127, 0.079834, -0.355225");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.00175;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3_2") {
                    index_1("0.02, 0.4, 1.6");
                    index_2("0.01, 0.1, 0.9");
                    values("0.124, 0.142, 0.302", \
                           "0.162, 0.18, 0.34", \
                           "0.282, 0.3, 0.46");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3_3") {
                    index_1("0.01, 0.1, 0.9");
                    index_2("0.02, 0.4, 1.6");
                    values("-0.0506, -0.081, -0.177", \
                           "-0.0416, -0.072, -0.168", \
                           "0.0384, 0.008, -0.088");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3_1") {
                    index_1("0.01, 0.1, 0.9");
                    values("0.302, 0.32, 0.48");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
