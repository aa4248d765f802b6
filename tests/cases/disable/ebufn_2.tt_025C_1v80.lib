/* Test input of the disable bench, written for its tests; it is not a characterised library. */
/* Its disable tables hold the probe-method delays that tests/cases/disable/probe.sp prints at 1.8 V, */
/* each repeated along the load axis as UPTIC writes them. */
library ("uptic__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        voltage : 1.8000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_7_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_7_2") {
                    index_1("0.0080000000, 0.0191391891, 0.0457885697, 0.1095445115, 0.2620741394, 0.6269858125, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0197856000, 0.0197856000", \
                    "0.0242714000, 0.0242714000", \
                    "0.0313973000, 0.0313973000", \
                    "0.0400482000, 0.0400482000", \
                    "0.0479266000, 0.0479266000", \
                    "0.0498887000, 0.0498887000", \
                    "0.0234160000, 0.0234160000");
                }
                cell_fall ("del_1_7_2") {
                    index_1("0.0080000000, 0.0191391891, 0.0457885697, 0.1095445115, 0.2620741394, 0.6269858125, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0120598000, 0.0120598000", \
                    "0.0084733000, 0.0084733000", \
                    "-0.0001663000, -0.0001663000", \
                    "-0.0193830000, -0.0193830000", \
                    "-0.0648454000, -0.0648454000", \
                    "-0.1744740000, -0.1744740000", \
                    "-0.4365770000, -0.4365770000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
            }
        }
    }
}
