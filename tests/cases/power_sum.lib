/* Test sample: internal power of pipit_mbdff2_1 in pJ, and three cells with a fault each. */
library ("power_sum") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, pf);
    power_lut_template ("power_inputs_3") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3");
    }
    power_lut_template ("power_outputs_3_3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    /* At 0.5 ns and 0.005 pF: CLK 0.008, each Q rising 0.010 and falling 0.004. */
    cell ("pipit_mbdff2_1") {
        pin ("CLK") {
            direction : input;
            capacitance : 0.002;
            internal_power () {
                rise_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.004, 0.005");
                }
                fall_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.002, 0.003");
                }
            }
            internal_power () {
                when : "!D0";
                rise_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("1.0, 1.0");
                }
                fall_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("1.0, 1.0");
                }
            }
        }
        pin ("Q0") {
            direction : output;
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_3_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005");
                    values("0.001, 0.002", \
                        "0.003, 0.010");
                }
                fall_power ("power_outputs_3_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005");
                    values("0.001, 0.001", \
                        "0.002, 0.004");
                }
            }
        }
        pin ("Q1") {
            direction : output;
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_3_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005");
                    values("0.001, 0.002", \
                        "0.003, 0.010");
                }
                fall_power ("power_outputs_3_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005");
                    values("0.001, 0.001", \
                        "0.002, 0.004");
                }
            }
        }
    }

    /* Each Q entry holds the quiet cycle (0.008) again. */
    cell ("quiet_again") {
        pin ("CLK") {
            direction : input;
            internal_power () {
                rise_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.004, 0.005");
                }
                fall_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.002, 0.003");
                }
            }
        }
        pin ("Q0") {
            direction : output;
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_3_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005");
                    values("0.009, 0.010", \
                        "0.011, 0.018");
                }
                fall_power ("power_outputs_3_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005");
                    values("0.009, 0.009", \
                        "0.010, 0.012");
                }
            }
        }
        pin ("Q1") {
            direction : output;
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_3_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005");
                    values("0.009, 0.010", \
                        "0.011, 0.018");
                }
                fall_power ("power_outputs_3_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005");
                    values("0.009, 0.009", \
                        "0.010, 0.012");
                }
            }
        }
    }

    /* CLK with two internal_power groups and no when. */
    cell ("two_clock_groups") {
        pin ("CLK") {
            direction : input;
            internal_power () {
                rise_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.004, 0.005");
                }
                fall_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.002, 0.003");
                }
            }
            internal_power () {
                rise_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.004, 0.005");
                }
                fall_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.002, 0.003");
                }
            }
        }
        pin ("Q0") {
            direction : output;
        }
        pin ("Q1") {
            direction : output;
        }
    }

    /* CLK with a 'when' group only. */
    cell ("no_clock_group") {
        pin ("CLK") {
            direction : input;
            internal_power () {
                when : "D0";
                rise_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.004, 0.005");
                }
                fall_power ("power_inputs_3") {
                    index_1("0.01, 0.5");
                    values("0.002, 0.003");
                }
            }
        }
        pin ("Q0") {
            direction : output;
        }
        pin ("Q1") {
            direction : output;
        }
    }
}
