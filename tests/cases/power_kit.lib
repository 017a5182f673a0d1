/* Test sample: leakage and internal power of a 2-bit cell in two state orders, and a 1-bit cell. */
library ("power_kit") {
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, pf);
    cell ("worst_last") {
        cell_leakage_power : 0.03;
        leakage_power () {
            when : "!CLK";
            value : 0.02;
        }
        leakage_power () {
            when : "CLK";
            value : 0.04;
        }
        pin ("CLK") {
            direction : input;
            internal_power () {
                rise_power ("t") {
                    index_1("0.01, 0.5");
                    values("0.010, 0.020");
                }
                fall_power ("t") {
                    index_1("0.01, 0.5");
                    values("0.030, 0.040");
                }
            }
        }
        pin ("Q0") {
            direction : output;
            internal_power () {
                related_pin : "CLK";
                rise_power ("t") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01");
                    values("0.060, 0.070", "0.080, 0.090");
                }
                fall_power ("t") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01");
                    values("0.040, 0.050", "0.060, 0.070");
                }
            }
        }
    }
    cell ("worst_first") {
        cell_leakage_power : 0.03;
        leakage_power () {
            when : "CLK";
            value : 0.04;
        }
        leakage_power () {
            when : "!CLK";
            value : 0.02;
        }
        pin ("CLK") {
            direction : input;
            internal_power () {
                rise_power ("t") {
                    index_1("0.01, 0.5");
                    values("0.010, 0.020");
                }
                fall_power ("t") {
                    index_1("0.01, 0.5");
                    values("0.030, 0.040");
                }
            }
        }
        pin ("Q0") {
            direction : output;
            internal_power () {
                related_pin : "CLK";
                rise_power ("t") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01");
                    values("0.060, 0.070", "0.080, 0.090");
                }
                fall_power ("t") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01");
                    values("0.040, 0.050", "0.060, 0.070");
                }
            }
        }
    }
    cell ("one_bit") {
        cell_leakage_power : 0.008;
        leakage_power () {
            when : "!CLK";
            value : 0.006;
        }
        leakage_power () {
            when : "CLK";
            value : 0.010;
        }
        pin ("CLK") {
            direction : input;
            internal_power () {
                rise_power ("t") {
                    index_1("0.01, 0.5");
                    values("0.015, 0.015");
                }
                fall_power ("t") {
                    index_1("0.01, 0.5");
                    values("0.025, 0.025");
                }
            }
        }
        pin ("Q") {
            direction : output;
            internal_power () {
                related_pin : "CLK";
                rise_power ("t") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01");
                    values("0.020, 0.020", "0.020, 0.020");
                }
                fall_power ("t") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01");
                    values("0.010, 0.010", "0.010, 0.010");
                }
            }
        }
    }
}
