library ("reference_ours") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    switching_power_split_model : "true";
    power_lut_template ("ours_inputs") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    power_lut_template ("ours_outputs") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("unit__inv_1") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("ours_inputs") {
                    index_1("0.01, 0.1, 1.0");
                    values("0.004, 0.006, 0.011");
                }
                fall_power ("ours_inputs") {
                    index_1("0.01, 0.1, 1.0");
                    values("0.002, 0.0035, 0.009");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("ours_outputs") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.010, 0.013, 0.041", \
                        "0.012, 0.016, 0.046", \
                        "0.020, 0.026, 0.058");
                }
                fall_power ("ours_outputs") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.003, 0.002, -0.004", \
                        "0.005, 0.0045, -0.001", \
                        "0.011, 0.0105, 0.006");
                }
            }
        }
    }
    cell ("unit__and3_1") {
        pin ("A") {
            direction : "input";
            internal_power () {
                when : "!(B&C)";
                rise_power ("ours_inputs") {
                    index_1("0.01, 1.0");
                    values("0.003, 0.007");
                }
            }
            internal_power () {
                when : "B&C";
                rise_power ("ours_inputs") {
                    index_1("0.01, 1.0");
                    values("0.005, 0.012");
                }
            }
        }
        pin ("B") {
            direction : "input";
            internal_power () {
                when : "!A | !C";
                rise_power ("ours_inputs") {
                    index_1("0.01, 1.0");
                    values("0.002, 0.006");
                }
            }
            internal_power () {
                when : "A&C";
                rise_power ("ours_inputs") {
                    index_1("0.01, 1.0");
                    values("0.004, 0.010");
                }
            }
        }
        pin ("C") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B&C)";
            internal_power () {
                related_pin : "A";
                when : "C&B";
                rise_power ("ours_outputs") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.015, 0.060", \
                        "0.024, 0.071");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B";
                rise_power ("ours_outputs") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.014, 0.058", \
                        "0.022, 0.069");
                }
            }
        }
    }
    cell ("unit__or2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A|B)";
            internal_power () {
                related_pin : "A";
                rise_power ("ours_outputs") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.013, 0.055", \
                        "0.021, 0.066");
                }
            }
        }
    }
}
