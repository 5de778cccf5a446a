library ("chain_small") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, "ff");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1500;
    voltage_map ("VGND", 0);
    voltage_map ("VPWR", 1.8);
    cell ("mux") {
        pin ("A0") {
            direction : input;
            capacitance : 2;
        }
        pin ("A1") {
            direction : input;
            capacitance : 2.5;
            rise_capacitance : 2;
            fall_capacitance : 3;
        }
        pin ("S") {
            direction : input;
            capacitance : 4;
        }
        pin ("Y") {
            direction : output;
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A1";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("table_3x3") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("30, 40, 60", "34, 45, 66", "41, 53, 75");
                }
                rise_transition ("table_3x3") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("25, 37, 61", "27, 40, 65", "32, 46, 72");
                }
                cell_fall ("table_3x3") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("20, 26, 38", "24, 31, 44", "30, 38, 53");
                }
                fall_transition ("table_3x3") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("12, 18, 30", "14, 21, 33", "19, 25, 39");
                }
            }
            timing () {
                related_pin : "A1";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("table_3x3") {
                    index_1 ("10, 25, 40");
                    index_2 ("1, 3, 4");
                    values ("33, 52, 62", "38, 58, 69", "45, 66, 78");
                }
                rise_transition ("table_3x3") {
                    index_1 ("10, 25, 40");
                    index_2 ("1, 3, 4");
                    values ("20, 38, 48", "23, 42, 52", "27, 48, 59");
                }
                cell_fall ("table_3x3") {
                    index_1 ("10, 25, 40");
                    index_2 ("1, 3, 4");
                    values ("22, 34, 41", "27, 40, 47", "33, 48, 56");
                }
                fall_transition ("table_3x3") {
                    index_1 ("10, 25, 40");
                    index_2 ("1, 3, 4");
                    values ("10, 20, 25", "12, 23, 28", "16, 29, 34");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("table_3x3") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("36, 47, 69", "40, 52, 75", "47, 60, 84");
                }
                rise_transition ("table_3x3") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("22, 33, 55", "24, 36, 59", "29, 42, 66");
                }
                cell_fall ("table_3x3") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("24, 30, 43", "28, 35, 49", "35, 43, 59");
                }
                fall_transition ("table_3x3") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("11, 16, 27", "13, 19, 30", "17, 23, 36");
                }
            }
        }
    }
}
