library ("reference_kit") {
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
    power_lut_template ("kit_inputs") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    power_lut_template ("kit_outputs") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    /* an old copy, kept out of the library:
    cell ("unit__inv_1") {
        area : 9.0;
    }
    */
    cell ("unit__buf_1") {
        cell_footprint : "buf}";
        pin ("A") {
            direction : "input";
        }
    }
    cell ("unit__inv_1") {
        cell_footprint : "{inv";
        pin ("A") {
            direction : "input";
            internal_power () {
                fall_power ("kit_inputs") {
                    index_1("0.05, 0.5, 2.0");
                    values("0.0030, 0.0060, 0.0120");
                }
                rise_power ("kit_inputs") {
                    index_1("0.05, 0.5, 2.0");
                    values("0.0050, 0.0090, 0.0150");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("kit_outputs") {
                    index_1("0.02, 0.5, 1.0000000005, 1.5");
                    index_2("0.005, 0.05, 0.2");
                    values("0.0030, 0.0002, -0.0060", \
                        "0.0090, 0.0080, 0.0020", \
                        "0.0120, 0.0110, 0.0060", \
                        "0.0150, 0.0140, 0.0090");
                }
                related_pin : "A";
                rise_power ("kit_outputs") {
                    index_1("0.02, 0.5, 1.0000000005, 1.5");
                    index_2("0.005, 0.05, 0.2");
                    values("0.0110, 0.0150, 0.0450", \
                        "0.0200, 0.0240, 0.0560", \
                        "0.0250, 0.0300, 0.0650", \
                        "0.0320, 0.0380, 0.0800");
                }
            }
        }
    }
    cell ("unit__and3_1") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("kit_inputs") {
                    index_1("0.1, 0.5");
                    values("0.0040, 0.0060");
                }
                when : "!B | !C";
            }
        }
        pin ("B") {
            direction : "input";
            internal_power () {
                rise_power ("kit_inputs") {
                    index_1("0.1, 0.5");
                    values("0.0035, 0.0050");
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
                rise_power ("kit_outputs") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.0200, 0.0400", \
                        "0.0250, 0.0460");
                }
                when : "B&C";
            }
            internal_power () {
                related_pin : "B";
                rise_power ("kit_outputs") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.0210, 0.0410", \
                        "0.0260, 0.0470");
                }
                when : "A&C";
            }
        }
    }
}
