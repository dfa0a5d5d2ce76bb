library ("reference_ours_ff") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "ff");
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
        index_2("1000, 2000");
    }
    cell ("unit__inv_1") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("ours_inputs") {
                    index_1("0.01, 0.1, 1.0");
                    values("4, 6, 11");
                }
                fall_power ("ours_inputs") {
                    index_1("0.01, 0.1, 1.0");
                    values("2, 3.5, 9");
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
                    index_2("1, 10, 100");
                    values("10, 13, 41", \
                        "12, 16, 46", \
                        "20, 26, 58");
                }
                fall_power ("ours_outputs") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("1, 10, 100");
                    values("3, 2, -4", \
                        "5, 4.5, -1", \
                        "11, 10.5, 6");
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
                    values("3, 7");
                }
            }
            internal_power () {
                when : "B&C";
                rise_power ("ours_inputs") {
                    index_1("0.01, 1.0");
                    values("5, 12");
                }
            }
        }
        pin ("B") {
            direction : "input";
            internal_power () {
                when : "!A | !C";
                rise_power ("ours_inputs") {
                    index_1("0.01, 1.0");
                    values("2, 6");
                }
            }
            internal_power () {
                when : "A&C";
                rise_power ("ours_inputs") {
                    index_1("0.01, 1.0");
                    values("4, 10");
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
                    index_2("1, 100");
                    values("15, 60", \
                        "24, 71");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B";
                rise_power ("ours_outputs") {
                    index_1("0.01, 1.0");
                    index_2("1, 100");
                    values("14, 58", \
                        "22, 69");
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
                    index_2("1, 100");
                    values("13, 55", \
                        "21, 66");
                }
            }
        }
    }
}
