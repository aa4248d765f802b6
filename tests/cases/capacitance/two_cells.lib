/* Test input for the capacitance bench's unit tests, written for them and not generated. It is not a characterised
   library: its capacitances are round numbers. */
library ("capacitance_test") {
    delay_model : "table_lookup";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021000000;
            rise_capacitance : 0.0021000000;
            fall_capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017000000;
            rise_capacitance : 0.0017000000;
            fall_capacitance : 0.0016000000;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0032000000;
            rise_capacitance : 0.0032000000;
            fall_capacitance : 0.0031000000;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            capacitance : 0.0028000000;
            rise_capacitance : 0.0028000000;
            fall_capacitance : 0.0027000000;
        }
    }
}
