/* Kept-edge test: a small library whose flip-flop limits its clock below the grid's last slew */
library ("kept_edges_good") {
    time_unit : "1ns";
    cell ("yolt__tspcff_2") {
        pin ("CLK") {
            direction : input;
            clock : true;
            max_transition : 1.500000;
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("delay_2x1") {
                    index_1 ("0.02000000, 0.2000000");
                    index_2 ("0.0005000000");
                    values ("0.1, 0.2");
                }
            }
        }
    }
    cell ("yolt__tspcff_1") {
        pin ("CLK") {
            direction : input;
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_2") {
                    index_1 ("0.01000000, 1.500000");
                    values ("0.1, 2.5");
                }
            }
        }
        pin ("D") {
            direction : input;
            max_transition : 1.500000;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01000000, 1.500000");
                    index_2 ("0.01000000, 1.500000");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
        pin ("Q") {
            direction : output;
            max_transition : 1.500000;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_fall ("delay_4x1") {
                    index_1 ("0.03000000, 0.1000000, 0.5000000, 1.500000");
                    index_2 ("0.0005000000");
                    values ("0.1", "0.2", "0.3", "0.4");
                }
                cell_rise ("delay_4x1") {
                    index_1 ("0.01000000, 0.1000000, \
                              0.5000000, 1.500000");
                    index_2 ("0.0005000000");
                    values ("0.1", "0.2", "0.3", "0.4");
                }
            }
        }
    }
}
