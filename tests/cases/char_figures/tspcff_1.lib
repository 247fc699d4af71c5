/* Sample of yolt char output for the reader tests, trimmed to four states and two points of each table */
library ("yolt12t_tt_027C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");

    /* ff IQ IQ_N next_state D clocked_on CLK, Q = IQ */
    cell ("yolt__tspcff_1") {
        area : 16.89120;
        cell_leakage_power : 0.007340765;
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.004759346;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.007373876;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.006000755;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.009623395;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            internal_power () {
                when : "D&Q";
                rise_power ("energy_2") {
                    index_1 ("0.05300000, 0.1220000");
                    values ("-0.004181315, -0.004208784");
                }
                fall_power ("energy_2") {
                    index_1 ("0.05300000, 0.1220000");
                    values ("0.004249617, 0.004285310");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_2") {
                    index_1 ("0.05300000, 0.1220000");
                    values ("0.008053834, 0.007304117");
                }
                fall_power ("energy_2") {
                    index_1 ("0.05300000, 0.1220000");
                    values ("0.01619026, 0.01607034");
                }
            }
        }
        pin ("D") {
            direction : input;
            internal_power () {
                rise_power ("energy_2") {
                    index_1 ("0.05300000, 0.1220000");
                    values ("0.001906335, 0.001786585");
                }
                fall_power ("energy_2") {
                    index_1 ("0.05300000, 0.1220000");
                    values ("0.009978404, 0.009930452");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_2x2") {
                    index_1 ("0.05300000, 0.1220000");
                    index_2 ("0.001300000, 0.003500000");
                    values ( \
                        "0.007331896, 0.01104876", \
                        "0.007048840, 0.01073445" );
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.05300000, 0.1220000");
                    index_2 ("0.001300000, 0.003500000");
                    values ( \
                        "0.01093518, 0.007566417", \
                        "0.01006715, 0.006690441" );
                }
            }
        }
    }
}
