library ("uftex__tt_025C_1v80") {
    /* Hand-made test library of the derate check, tests/cases/liberty/derate/make_cases.py */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0000000000;
        temperature : -40.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    operating_conditions ("tt_125C_1v80") {
        process : 1.0000000000;
        temperature : 125.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    scaling_factors ("uftex__inv_svt_temperature") {
        k_temp_cell_rise : -0.0013954306;
        k_temp_rise_transition : 0.0001282953;
        k_temp_cell_fall : 0.0004885764;
        k_temp_fall_transition : 0.0010228471;
    }
    scaling_factors ("uftex__nand2_svt_temperature") {
        k_temp_cell_rise : -0.0012671353;
        k_temp_rise_transition : 0.0000175747;
        k_temp_cell_fall : 0.0007908612;
        k_temp_fall_transition : 0.0016274165;
    }
    cell ("uftex__inv_svt") {
        scaling_factors : "uftex__inv_svt_temperature";
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0400000000, 0.0800000000", \
                            "0.0600000000, 0.1000000000");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0300000000, 0.0900000000", \
                            "0.0500000000, 0.1100000000");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0300000000, 0.0600000000", \
                            "0.0450000000, 0.0750000000");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0200000000, 0.0600000000", \
                            "0.0350000000, 0.0750000000");
                }
            }
        }
    }
    cell ("uftex__nand2_svt") {
        scaling_factors : "uftex__nand2_svt_temperature";
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0450000000, 0.0850000000", \
                            "0.0650000000, 0.1050000000");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0340000000, 0.0940000000", \
                            "0.0520000000, 0.1120000000");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0400000000, 0.0700000000", \
                            "0.0550000000, 0.0850000000");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0300000000, 0.0700000000", \
                            "0.0450000000, 0.0850000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0500000000, 0.0900000000", \
                            "0.0700000000, 0.1100000000");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0350000000, 0.0950000000", \
                            "0.0530000000, 0.1130000000");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0380000000, 0.0680000000", \
                            "0.0530000000, 0.0830000000");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0280000000, 0.0680000000", \
                            "0.0430000000, 0.0830000000");
                }
            }
        }
    }
}
