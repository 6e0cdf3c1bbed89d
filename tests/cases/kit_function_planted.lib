/* Three kit cells in the kit's Liberty layout, with one planted disagreement: the function of
   nand2_1's Y is written as a NOR, so the coverage check must fail on it */
library ("planted_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);

    cell ("sky130_fd_sc_hd__inv_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
        }
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            clock : "false";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
