* reset and hold cross-check: one point of each figure, tried just past it and short of it
.include header.spice
.include params.spice
.include cells.spice

* 0.01 ns transitions (16.67 ps ramps); 1.5 ns clock transition (2.5 ns ramp) for the hold
.param fast=16.67p slow=2.5n te=5n
Vsup vsup 0 {vdd}
Vhigh high 0 {vdd}

* RESET_B TO Q AT CLK HIGH [reset_to_q]
* CLK rises at 1 ns and stores D = 1; RESET_B falls at te and stays low.
Vclk_a clk_a 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {vdd})
Vrb_a rb_a 0 PWL(0 {vdd} {te-fast/2} {vdd} {te+fast/2} 0)
Xa clk_a high rb_a 0 0 vsup vsup q_a pipit_dedffrb_1
Ca q_a 0 5f

* MINIMUM PULSE AT CLK LOW [pulse]
* Two edges store D = 1 and leave CLK low; RESET_B is low for a width between 50% points.
Vclk_b clk_b 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {vdd} {3n-fast/2} {vdd} {3n+fast/2} 0)
Vrb_b1 rb_b1 0 PWL(0 {vdd} {te-fast/2} {vdd} {te+fast/2} 0 {te+pulse_pass-fast/2} 0 {te+pulse_pass+fast/2} {vdd})
Vrb_b2 rb_b2 0 PWL(0 {vdd} {te-fast/2} {vdd} {te+fast/2} 0 {te+pulse_fail-fast/2} 0 {te+pulse_fail+fast/2} {vdd})
Xb1 clk_b high rb_b1 0 0 vsup vsup q_b1 pipit_dedffrb_1
Xb2 clk_b high rb_b2 0 0 vsup vsup q_b2 pipit_dedffrb_1
Cb1 q_b1 0 5f
Cb2 q_b2 0 5f

* RECOVERY AT THE RISING EDGE [recovery]
* In reset from the start; CLK rises at te with D = 1, RESET_B rises a recovery time before it.
Vclk_c clk_c 0 PWL(0 0 {te-fast/2} 0 {te+fast/2} {vdd})
Vrb_c0 rb_c0 0 PWL(0 0 {te-4.5n-fast/2} 0 {te-4.5n+fast/2} {vdd})
Vrb_c1 rb_c1 0 PWL(0 0 {te-recovery_pass-fast/2} 0 {te-recovery_pass+fast/2} {vdd})
Vrb_c2 rb_c2 0 PWL(0 0 {te-recovery_fail-fast/2} 0 {te-recovery_fail+fast/2} {vdd})
Xc0 clk_c high rb_c0 0 0 vsup vsup q_c0 pipit_dedffrb_1
Xc1 clk_c high rb_c1 0 0 vsup vsup q_c1 pipit_dedffrb_1
Xc2 clk_c high rb_c2 0 0 vsup vsup q_c2 pipit_dedffrb_1
Cc0 q_c0 0 5f
Cc1 q_c1 0 5f
Cc2 q_c2 0 5f

* REMOVAL AT THE FALLING EDGE [removal]
* In reset from the start with CLK high; CLK falls at te with D = 1, RESET_B rises a removal time after it.
Vclk_d clk_d 0 PWL(0 {vdd} {te-fast/2} {vdd} {te+fast/2} 0)
Vrb_d1 rb_d1 0 PWL(0 0 {te+removal_pass-fast/2} 0 {te+removal_pass+fast/2} {vdd})
Vrb_d2 rb_d2 0 PWL(0 0 {te+removal_fail-fast/2} 0 {te+removal_fail+fast/2} {vdd})
Xd1 clk_d high rb_d1 0 0 vsup vsup q_d1 pipit_dedffrb_1
Xd2 clk_d high rb_d2 0 0 vsup vsup q_d2 pipit_dedffrb_1
Cd1 q_d1 0 5f
Cd2 q_d2 0 5f

* HOLD, STANDING RACE AT THE RISING EDGE, pipit_dedff_1 [hold]
* CLK falls at 1 ns so latch B holds 1; CLK rises at te with a 1.5 ns transition and D = 1,
* and D falls a hold time after the edge. Q must stay at 1.
Vclk_e clk_e 0 PWL(0 {vdd} {1n-fast/2} {vdd} {1n+fast/2} 0 {te-slow/2} 0 {te+slow/2} {vdd})
Vd_e1 d_e1 0 PWL(0 {vdd} {te+hold_pass-fast/2} {vdd} {te+hold_pass+fast/2} 0)
Vd_e2 d_e2 0 PWL(0 {vdd} {te+hold_fail-fast/2} {vdd} {te+hold_fail+fast/2} 0)
Xe1 clk_e d_e1 0 0 vsup vsup q_e1 pipit_dedff_1
Xe2 clk_e d_e2 0 0 vsup vsup q_e2 pipit_dedff_1
Ce1 q_e1 0 5f
Ce2 q_e2 0 5f

* HOLD, SWITCHING RACE AT THE FALLING EDGE, pipit_dedff_1 [switching]
* CLK rises at 1 ns and stores 0, D rises at 2 ns; CLK falls at te with a 1.5 ns transition,
* so Q rises, and D falls back a hold time after the edge. The reference keeps D at 1.
Vclk_f clk_f 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {vdd} {te-slow/2} {vdd} {te+slow/2} 0)
Vd_f0 d_f0 0 PWL(0 0 {2n-fast/2} 0 {2n+fast/2} {vdd})
Vd_f1 d_f1 0 PWL(0 0 {2n-fast/2} 0 {2n+fast/2} {vdd} {te+switching_pass-fast/2} {vdd} {te+switching_pass+fast/2} 0)
Vd_f2 d_f2 0 PWL(0 0 {2n-fast/2} 0 {2n+fast/2} {vdd} {te+switching_fail-fast/2} {vdd} {te+switching_fail+fast/2} 0)
Xf0 clk_f d_f0 0 0 vsup vsup q_f0 pipit_dedff_1
Xf1 clk_f d_f1 0 0 vsup vsup q_f1 pipit_dedff_1
Xf2 clk_f d_f2 0 0 vsup vsup q_f2 pipit_dedff_1
Cf0 q_f0 0 5f
Cf1 q_f1 0 5f
Cf2 q_f2 0 5f

.control
tran 1p 12n 0 2p

* thresholds from the supply; te is 5 ns
let half = v(vsup)[0] / 2
let high_share = v(vsup)[0] * 0.8
let low_share = v(vsup)[0] * 0.2

* RESET_B to Q and the Q fall transition [reset_to_q]
meas tran delay trig v(rb_a) val=$&half fall=1 targ v(q_a) val=$&half fall=1
meas tran transition trig v(q_a) val=$&high_share fall=1 targ v(q_a) val=$&low_share fall=1
echo "@ delay = $&delay"
echo "@ transition = $&transition"

* minimum pulse [pulse]
meas tran q_b1_end find v(q_b1) at=11.5n
meas tran q_b2_end find v(q_b2) at=11.5n
meas tran q_b1_peak max v(q_b1) from=8n to=11.5n
echo "@ q_b1_end = $&q_b1_end"
echo "@ q_b2_end = $&q_b2_end"
echo "@ q_b1_peak = $&q_b1_peak"

* recovery [recovery]
meas tran reference trig v(clk_c) val=$&half rise=1 targ v(q_c0) val=$&half rise=1
let late = 5n + 1.1 * reference
meas tran q_c1_late find v(q_c1) at=$&late
meas tran q_c2_late find v(q_c2) at=$&late
meas tran q_c1_end find v(q_c1) at=11.5n
echo "@ reference = $&reference"
echo "@ q_c1_late = $&q_c1_late"
echo "@ q_c2_late = $&q_c2_late"
echo "@ q_c1_end = $&q_c1_end"

* removal [removal]
meas tran q_d1_peak max v(q_d1) from=4n to=11.5n
meas tran q_d2_peak max v(q_d2) from=4n to=11.5n
echo "@ q_d1_peak = $&q_d1_peak"
echo "@ q_d2_peak = $&q_d2_peak"

* standing hold [hold]
meas tran q_e1_low min v(q_e1) from=2n to=11.5n
meas tran q_e2_low min v(q_e2) from=2n to=11.5n
echo "@ q_e1_low = $&q_e1_low"
echo "@ q_e2_low = $&q_e2_low"

* switching hold [switching]
meas tran reference_f trig v(clk_f) val=$&half fall=1 targ v(q_f0) val=$&half rise=1 td=3n
let late_f = 5n + 1.1 * reference_f
let settled_f = late_f + 200p
meas tran q_f1_late find v(q_f1) at=$&late_f
meas tran q_f2_late find v(q_f2) at=$&late_f
meas tran q_f1_low min v(q_f1) from=$&settled_f to=9.2n
meas tran q_f2_low min v(q_f2) from=$&settled_f to=9.2n
echo "@ reference_f = $&reference_f"
echo "@ q_f1_late = $&q_f1_late"
echo "@ q_f2_late = $&q_f2_late"
echo "@ q_f1_low = $&q_f1_low"
echo "@ q_f2_low = $&q_f2_low"

.endc
.end
