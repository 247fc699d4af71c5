/* Sample of yolt char output for the reader tests */
library ("yolt12t_tt_027C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    power_lut_template ("energy_3x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05300000, 0.1220000, 0.2820000");
        index_2 ("0.003500000, 0.009500000, 0.02540000");
    }

    /* Y = (!A) */
    cell ("yolt__inv_1") {
        leakage_power () {
            when : "!A";
            value : 0.0002399018;
        }
        leakage_power () {
            when : "A";
            value : 0.002713639;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    index_1 ("0.05300000, 0.1220000, 0.2820000");
                    index_2 ("0.003500000, 0.009500000, 0.02540000");
                    values ( \
                        "0.01319017, 0.02307461, 0.04775681", \
                        "0.01277549, 0.02263859, 0.04759156", \
                        "0.01281644, 0.02256029, 0.04763679" );
                }
                fall_power ("energy_3x3") {
                    index_1 ("0.05300000, 0.1220000, 0.2820000");
                    index_2 ("0.003500000, 0.009500000, 0.02540000");
                    values ( \
                        "-0.006364963, -0.01595532, -0.04164919", \
                        "-0.006814953, -0.01628280, -0.04181826", \
                        "-0.006937200, -0.01648469, -0.04198627" );
                }
            }
        }
    }
}
