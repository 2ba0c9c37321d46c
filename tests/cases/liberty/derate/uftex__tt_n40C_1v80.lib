library ("uftex__tt_n40C_1v80") {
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
    nom_temperature : -40.0000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_n40C_1v80";
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0000000000;
        temperature : -40.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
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
        k_temp_cell_rise : -0.0012776943;
        k_temp_rise_transition : 0.0001158415;
        k_temp_cell_fall : 0.0004966155;
        k_temp_fall_transition : 0.0011145871;
    }
    scaling_factors ("uftex__nand2_svt_temperature") {
        k_temp_cell_rise : -0.0011773498;
        k_temp_rise_transition : -0.0000256576;
        k_temp_cell_fall : 0.0008267091;
        k_temp_fall_transition : 0.0018470553;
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
                    values ("0.0436000000, 0.0872000000", \
                            "0.0654000000, 0.1090000000");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0298500000, 0.0895500000", \
                            "0.0497500000, 0.1094500000");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0291000000, 0.0582000000", \
                            "0.0436500000, 0.0727500000");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0186000000, 0.0558000000", \
                            "0.0325500000, 0.0697500000");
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
                    values ("0.0486000000, 0.0918000000", \
                            "0.0702000000, 0.1134000000");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0360400000, 0.0996400000", \
                            "0.0551200000, 0.1187200000");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0380000000, 0.0665000000", \
                            "0.0522500000, 0.0807500000");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0267000000, 0.0623000000", \
                            "0.0400500000, 0.0756500000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0542500000, 0.0976500000", \
                            "0.0759500000, 0.1193500000");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0353500000, 0.0959500000", \
                            "0.0535300000, 0.1141300000");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0359100000, 0.0642600000", \
                            "0.0500850000, 0.0784350000");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0249760000, 0.0606560000", \
                            "0.0383560000, 0.0740360000");
                }
            }
        }
    }
}
