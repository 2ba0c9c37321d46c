library ("uftex__tt_125C_1v80") {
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
    nom_temperature : 125.0000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_125C_1v80";
    operating_conditions ("tt_125C_1v80") {
        process : 1.0000000000;
        temperature : 125.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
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
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    scaling_factors ("uftex__inv_svt_temperature") {
        k_temp_cell_rise : -0.0016227529;
        k_temp_rise_transition : 0.0001270400;
        k_temp_cell_fall : 0.0004656369;
        k_temp_fall_transition : 0.0009292387;
    }
    scaling_factors ("uftex__nand2_svt_temperature") {
        k_temp_cell_rise : -0.0014475679;
        k_temp_rise_transition : 0.0000195687;
        k_temp_cell_fall : 0.0007325324;
        k_temp_fall_transition : 0.0014022371;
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
                    values ("0.0344000000, 0.0688000000", \
                            "0.0516000000, 0.0860000000");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0304500000, 0.0913500000", \
                            "0.0507500000, 0.1116500000");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0315000000, 0.0630000000", \
                            "0.0472500000, 0.0787500000");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0220000000, 0.0660000000", \
                            "0.0385000000, 0.0825000000");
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
                    values ("0.0391500000, 0.0739500000", \
                            "0.0565500000, 0.0913500000");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0341700000, 0.0944700000", \
                            "0.0522600000, 0.1125600000");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0432000000, 0.0756000000", \
                            "0.0594000000, 0.0918000000");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0348000000, 0.0812000000", \
                            "0.0522000000, 0.0986000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0437500000, 0.0787500000", \
                            "0.0612500000, 0.0962500000");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0353150000, 0.0958550000", \
                            "0.0534770000, 0.1140170000");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0411160000, 0.0735760000", \
                            "0.0573460000, 0.0898060000");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0500000000, 0.2000000000");
                    index_2 ("0.0010000000, 0.0100000000");
                    values ("0.0324240000, 0.0787440000", \
                            "0.0497940000, 0.0961140000");
                }
            }
        }
    }
}
