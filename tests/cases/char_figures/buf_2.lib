/* Sample of yolt char output for the reader tests: buf_2 on loads twice the template's */
library ("yolt12t_tt_027C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05300000, 0.1220000, 0.2820000");
        index_2 ("0.009500000, 0.02540000, 0.06790000");
    }

    /* X = A */
    cell ("yolt__buf_2") {
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.05300000, 0.1220000, 0.2820000");
                    index_2 ("0.01900000, 0.05080000, 0.1358000");
                    values ( \
                        "0.1814727, 0.3205593, 0.6904627", \
                        "0.2064765, 0.3457641, 0.7158464", \
                        "0.2485737, 0.3878789, 0.7581208" );
                }
            }
        }
    }
}
