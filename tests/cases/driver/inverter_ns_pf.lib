library ("driver_ns_pf") {
    technology ("cmos");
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
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.1, 0.5");
        index_2 ("0.001, 0.004, 0.012");
    }
    cell ("hand_inv") {
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.001, 0.004, 0.012");
                    values ("0.030, 0.062, 0.135", \
                        "0.041, 0.075, 0.152", \
                        "0.090, 0.131, 0.221");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.001, 0.004, 0.012");
                    values ("0.021, 0.038, 0.081", \
                        "0.029, 0.047, 0.093", \
                        "0.065, 0.088, 0.139");
                }
            }
        }
    }
}
