library ("demo_garbled") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("demo_inv") {
        area : 1.0000000000;
        pin ("A") {
            direction : "input"
            capacitance : : 0.001;
        }
