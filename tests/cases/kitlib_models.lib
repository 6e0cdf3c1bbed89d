/* Made-up library in the layout of a kit Liberty, for the logic model tests */
library ("demo_models_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_map("KAPWR", 1.5000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.5000000000);
    voltage_map("VPWR", 1.5000000000);

    cell ("demo_nand") {
        area : 1.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A","B") {
            direction : "input";
            capacitance : 0.0010000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A B";
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("demo_ebuf_kapwr") {
        area : 2.0000000000;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            clock : "false";
            direction : "input";
        }
        pin ("TE_B") {
            clock : "false";
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!TE_B";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }

    cell ("demo_dff") {
        area : 4.0000000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clear_preset_var1 : "H";
            clear_preset_var2 : "L";
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("SET_B") {
            direction : "input";
        }
    }

    cell ("demo_latch") {
        area : 3.0000000000;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            clock : "true";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    cell ("demo_icg") {
        clock_gating_integrated_cell : "latch_posedge";
        area : 3.0000000000;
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
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
    }

    cell ("demo_fill") {
        area : 1.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
    }
}
