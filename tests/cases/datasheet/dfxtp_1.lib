/* dfxtp_1 of sky130_fd_sc_hd__tt_025C_1v80.lib, cut down by hand: the groups of the kit's cell that a datasheet
   reads, with the Q tables on three of its seven slews and loads (rows and columns 1, 4 and 6) */
library ("dfxtp_case") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_temperature : 25.000000000;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        leakage_power () {
            value : 0.0091260000;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0080516000;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0084678000;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0081494000;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.0092298000;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0080467000;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0080410000;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.0083967000;
            when : "!CLK&!D&Q";
        }
        area : 20.019200000;
        cell_leakage_power : 0.0084386350;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0017940000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0017120000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0227158000, 0.0226016000, 0.0223385000, 0.0224266000, 0.0226296000, 0.0230975000, 0.0241762000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0178184000, 0.0176956000, 0.0174124000, 0.0174497000, 0.0175356000, 0.0177335000, 0.0181899000");
                }
            }
            max_transition : 1.5000000000;
            rise_capacitance : 0.0018770000;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2082325000, 0.8333333000, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1686861000, 0.8333333000, 2.5000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0016780000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016810000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0054714000, 0.0054188000, 0.0052975000, 0.0053518000, 0.0054769000, 0.0057650000, 0.0064295000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0004267000, -0.0004952000, -0.0006531000, -0.0006053000, -0.0004953000, -0.0002417000, 0.0003431000");
                }
            }
            max_transition : 1.5000000000;
            rise_capacitance : 0.0016740000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1033184000, 0.3187643000, 0.6206849000", \
                        "-0.0108092000, 0.1997539000, 0.4980123000", \
                        "-0.0966654000, 0.1090150000, 0.4036113000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0508281000, 0.1649557000, 0.2434876000", \
                        "-0.0181335000, 0.0837871000, 0.1476706000", \
                        "-0.0453958000, 0.0504212000, 0.1106426000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0468281000, -0.2512878000, -0.5178079000", \
                        "0.0636374000, -0.1408223000, -0.4146667000", \
                        "0.1409486000, -0.0598490000, -0.3349141000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0285176000, -0.1316588000, -0.1857767000", \
                        "0.0355612000, -0.0602559000, -0.1143737000", \
                        "0.0579408000, -0.0354349000, -0.0895527000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 0.6507428000");
                    index_2("0.0005000000, 0.0090016190, 0.0618331000");
                    values("0.0190634000, 0.0068343000, -0.0785441000", \
                        "0.0186857000, 0.0064486000, -0.0789201000", \
                        "0.0192369000, 0.0059922000, -0.0793603000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 0.6507428000");
                    index_2("0.0005000000, 0.0090016190, 0.0618331000");
                    values("0.0177646000, 0.0327475000, 0.1177991000", \
                        "0.0174417000, 0.0323867000, 0.1167644000", \
                        "0.0169381000, 0.0318620000, 0.1161432000");
                }
            }
            max_capacitance : 0.1620580000;
            max_transition : 1.4979510000;
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1224740000, 0.6507430000");
                    index_2("0.0005000000, 0.0090016200, 0.0618331000");
                    values("0.2652426000, 0.3040849000, 0.4829165000", \
                        "0.3066856000, 0.3455267000, 0.5242380000", \
                        "0.4207567000, 0.4595964000, 0.6382177000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1224740000, 0.6507430000");
                    index_2("0.0005000000, 0.0090016200, 0.0618331000");
                    values("0.2692208000, 0.3279992000, 0.6665245000", \
                        "0.3109157000, 0.3697138000, 0.7081447000", \
                        "0.4302250000, 0.4890442000, 0.8274527000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1224740000, 0.6507430000");
                    index_2("0.0005000000, 0.0090016200, 0.0618331000");
                    values("0.0170130000, 0.0532956000, 0.2828197000", \
                        "0.0170249000, 0.0532922000, 0.2810162000", \
                        "0.0170612000, 0.0533915000, 0.2818343000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1224740000, 0.6507430000");
                    index_2("0.0005000000, 0.0090016200, 0.0618331000");
                    values("0.0234424000, 0.0964473000, 0.5769554000", \
                        "0.0233737000, 0.0964358000, 0.5766957000", \
                        "0.0234295000, 0.0962365000, 0.5762835000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
