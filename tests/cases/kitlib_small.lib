/* Made-up library in the layout of a kit Liberty, for the kit reader tests */
library ("demo_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "demo_corner";
    operating_conditions ("demo_corner") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 30.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("demo_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.1000000000, 1.0000000000");
        index_2("0.0010000000, 0.0100000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.5000000000);
    voltage_map("VPWR", 1.5000000000);
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 30.000000000;
    nom_voltage : 1.5000000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 60.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 15.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 85.000000000;

    cell ("demo_inv") {
        area : 1.0000000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0010000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("demo_and") {
        area : 2.0000000000;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            timing () {
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                fall_transition ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0200000000, 0.2000000000");
                    index_2("0.0020000000, 0.0200000000");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
            }
        }
    }

    cell ("demo_clash") {
        area : 1.0000000000;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("demo_template") {
        area : 1.0000000000;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_fall ("demo_3_2") {
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                cell_rise ("demo_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                fall_transition ("scalar") {
                    values("0.1");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("demo_no_template") {
        area : 1.0000000000;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_fall ("nokit_template") {
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
