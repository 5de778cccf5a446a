library ("mapping_test") {
    comment : "Test input for the mapping driver. Its numbers are made up and not physical.";
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.0005, 0.03, 0.1");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.1;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
            max_capacitance : 0.1;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xnor2_1") {
        area : 8.76;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B) | (A&B)";
            max_capacitance : 0.1;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.01;
        pin ("A0") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A0&!S) | (!A1&S)";
            max_capacitance : 0.1;
            max_transition : 1.5;
            timing () {
                related_pin : "A0";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        area : 12.51;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(A)";
            max_capacitance : 0.1;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.20, 0.60", "0.08, 0.26, 0.66", "0.18, 0.36, 0.76");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.25, 0.80", "0.10, 0.30, 0.85", "0.25, 0.40, 0.90");
                }
                cell_fall ("delay_3x3") {
                    values ("0.015, 0.12, 0.36", "0.06, 0.17, 0.41", "0.13, 0.24, 0.48");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.15, 0.50", "0.08, 0.20, 0.55", "0.20, 0.30, 0.60");
                }
            }
        }
    }
}
