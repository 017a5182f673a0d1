/* Test sample for char/compare.tcl: round values, one table of each kind. */
library ("sample") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0, pf);
    nom_voltage : 1.80;
    lu_table_template ("del_1_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("constraint_2_0_1") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2");
    }
    power_lut_template ("power_inputs_2") {
        variable_1 : input_transition_time;
        index_1 ("1, 2");
    }
    cell ("pipit_mbdff2_1") {
        area : 51.2992;
        cell_leakage_power : 0.0250000;
        leakage_power () {
            when : "!CLK";
            value : 0.0300000;
        }
        leakage_power () {
            when : "CLK";
            value : 0.0200000;
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.0020000;
            clock : true;
            internal_power () {
                rise_power ("power_inputs_2") {
                    index_1("0.0100000, 1.5000000");
                    values("0.0270000, 0.0280000");
                }
                fall_power ("power_inputs_2") {
                    index_1("0.0100000, 1.5000000");
                    values("0.0000000, 0.0290000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000, 1.5000000");
                    values("0.1000000, 0.6000000");
                }
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.0100000, 1.5000000");
                    values("0.2000000, 0.7000000");
                }
            }
        }
        pin ("D0") {
            direction : input;
            capacitance : 0.0030000;
            rise_capacitance : 0.0031000;
            fall_capacitance : 0.0029000;
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_2") {
                    index_1("0.0100000, 1.5000000");
                    values("0.0370000, 0.0380000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("0.1000000, 0.6000000", \
                        "0.2000000, 0.7000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("-0.0050000, -0.4000000", \
                        "-0.1000000, -0.5000000");
                }
            }
        }
        pin ("Q0") {
            direction : output;
            function : "IQ0";
            max_capacitance : 0.1600000;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0005000, 0.1600000");
                    values("0.0500000, 0.5000000", \
                        "0.0600000, 0.6000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0005000, 0.1600000");
                    values("0.0700000, 0.7000000", \
                        "0.0800000, 0.8000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0005000, 0.1600000");
                    values("0.0400000, 0.8000000", \
                        "0.0410000, 0.8100000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0005000, 0.1600000");
                    values("0.0300000, 0.6000000", \
                        "0.0310000, 0.6100000");
                }
            }
        }
    }
    cell ("pipit_mbdff4_1") {
        area : 98.8448;
        pin ("CLK") {
            direction : input;
            capacitance : 0.0040000;
            clock : true;
        }
    }
}
