/* Test input of the disable bench, written for its tests; it is not a characterised library. */
/* Its disable tables hold the probe-method delays that tests/cases/disable/probe.sp prints at 1.2 V, */
/* each repeated along the load axis as UPTIC writes them. */
library ("uptic__tt_025C_1v20") {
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
    nom_voltage : 1.2000000000;
    nom_temperature : 25.0000000000;
    default_operating_conditions : "tt_025C_1v20";
    operating_conditions ("tt_025C_1v20") {
        process : 1.0000000000;
        voltage : 1.2000000000;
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
                    index_1("0.0140000000, 0.0371654484, 0.0986621822, 0.2619160171, 0.6953018719, 1.8458004150, 4.9000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0340334000, 0.0340334000", \
                    "0.0490161000, 0.0490161000", \
                    "0.0802498000, 0.0802498000", \
                    "0.1423739000, 0.1423739000", \
                    "0.2586471000, 0.2586471000", \
                    "0.4605260000, 0.4605260000", \
                    "0.7938760000, 0.7938760000");
                }
                cell_fall ("del_1_7_2") {
                    index_1("0.0140000000, 0.0371654484, 0.0986621822, 0.2619160171, 0.6953018719, 1.8458004150, 4.9000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0307032000, 0.0307032000", \
                    "0.0205814000, 0.0205814000", \
                    "-0.0178641000, -0.0178641000", \
                    "-0.1123810000, -0.1123810000", \
                    "-0.3553640000, -0.3553640000", \
                    "-1.0013100000, -1.0013100000", \
                    "-2.7165300000, -2.7165300000");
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
