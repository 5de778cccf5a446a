library ("driver_ps_ff") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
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
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("20, 100, 500");
        index_2 ("1, 4, 12");
    }
    cell ("hand_inv") {
        pin ("A") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    index_1 ("20, 100, 500");
                    index_2 ("1, 4, 12");
                    values ("30, 62, 135", \
                        "41, 75, 152", \
                        "90, 131, 221");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("20, 100, 500");
                    index_2 ("1, 4, 12");
                    values ("21, 38, 81", \
                        "29, 47, 93", \
                        "65, 88, 139");
                }
            }
        }
    }
}
