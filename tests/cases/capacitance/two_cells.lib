/* Test input for the capacitance bench's unit tests, written for them and not generated. It is not a characterised
   library: its capacitances are round numbers, and its driver waveform has a different shape at each transition, so
   that a reading between them is an interpolation. */
library ("capacitance_test") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "test_edge";
        index_1("0.0100000000, 1.0000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        values("0.0000000000, 0.0120000000, 0.0300000000", \
            "0.0000000000, 1.1000000000, 2.6000000000");
    }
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
