library (uptic__tt_025C_1v80) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0600, 0.0750", "0.0700, 0.0900");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0500, 0.0650", "0.0600, 0.0800");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0150, 0.0250", "0.0200, 0.0300");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0180, 0.0280", "0.0230, 0.0330");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0610, 0.0760", "0.0710, 0.0910");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0510, 0.0660", "0.0610, 0.0810");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0900, 0.1900", "0.2900, 0.3900");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.1000, 0.2000", "0.3000, 0.4000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0950, 0.2450", "0.3450, 0.4450");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.1000, 0.2500", "0.3500, 0.4500");
                }
            }
        }
    }
}
