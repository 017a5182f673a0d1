library ("converged_case") {
    time_unit : "1ns";
    cell ("pipit_mbdff2_1") {
        pin ("D0") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("0.3764648, 0.4892578", \
                        "0.2414551, 0.3593750");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("0.1936035, 0.7438965", \
                        "0.0979004, 0.6293945");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("-0.2387695, -0.3601074", \
                        "-0.1618652, -0.2763672");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("-0.1105957, -0.5891113", \
                        "-0.0132000, -0.5344000");
                }
            }
        }
        pin ("D1") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("0.3764648, 0.4892578", \
                        "0.2414551, 0.3576660");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("0.1918945, 0.7438965", \
                        "0.0979004, 0.6293945");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("-0.2370605, -0.3601074", \
                        "-0.1533203, -0.2763672");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 1.5000000");
                    values("-0.1105957, -0.5891113", \
                        "-0.0132000, -0.5344000");
                }
            }
        }
    }
}
