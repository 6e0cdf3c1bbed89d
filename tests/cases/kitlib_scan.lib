/* Made-up library in the layout of a kit Liberty, for the scan enable marks */
library ("demo_scan_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);

    cell ("demo_sdff") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("Q") {
                direction : "output";
                signal_type : "test_scan_out";
            }
        }
    }

    cell ("demo_sdff_low") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&SCE_B) | (SCD&!SCE_B)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE_B") {
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE_B") {
                direction : "input";
                signal_type : "test_scan_enable_inverted";
            }
            pin ("Q") {
                direction : "output";
                signal_type : "test_scan_out";
            }
        }
    }

    cell ("demo_sedff") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("SCD") {
            direction : "input";
        }
        pin ("SCE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("Q") {
                direction : "output";
                signal_type : "test_scan_out";
            }
        }
    }

    cell ("demo_sdff_swapped") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("SCE") {
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("Q") {
                direction : "output";
                signal_type : "test_scan_out";
            }
        }
    }

    cell ("demo_sdff_scan_in") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("Q") {
                direction : "output";
                signal_type : "test_scan_out";
            }
        }
    }

    cell ("demo_sdff_unmarked") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                signal_type : "test_scan_out";
            }
        }
    }

    cell ("demo_sdff_two") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("Q") {
                direction : "output";
                signal_type : "test_scan_out";
            }
        }
    }

    cell ("demo_sdff_untested") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
