* energy cross-check: average supply current over ten whole cycles
.include header.spice
.include cells.spice

* 100 MHz, 50 ps edges
.param per=10n edge=50p
Vclk clk 0 PULSE(0 {vdd} 1n {edge} {edge} {per/2-edge} {per})
Vlow dlow 0 0
Vhigh dhigh 0 {vdd}
* D for CLK to Q: Q rises at the second rising edge and falls at the third
Vkd dk 0 PULSE(0 {vdd} 6n 50p 50p 9.95n 20n)

* dfxtp_1 with D held low and high [dfxtp1]
Vk0 vk0 0 {vdd}
Xk0 clk dlow 0 0 vk0 vk0 qk0 sky130_fd_sc_hd__dfxtp_1
Ck0 qk0 0 5f
Vk1 vk1 0 {vdd}
Xk1 clk dhigh 0 0 vk1 vk1 qk1 sky130_fd_sc_hd__dfxtp_1
Ck1 qk1 0 5f

* pipit_dedff_1 with D held low and high [dedff]
Ve0 ve0 0 {vdd}
Xe0 clk dlow 0 0 ve0 ve0 qe0 pipit_dedff_1
Ce0 qe0 0 5f
Ve1 ve1 0 {vdd}
Xe1 clk dhigh 0 0 ve1 ve1 qe1 pipit_dedff_1
Ce1 qe1 0 5f

* pipit_mbdff4_1 with every D held low and high [mbdff4]
Vm0 vm0 0 {vdd}
Xm0 clk dlow dlow dlow dlow 0 vm0 qm0_0 qm0_1 qm0_2 qm0_3 pipit_mbdff4_1
Cm0_0 qm0_0 0 5f
Cm0_1 qm0_1 0 5f
Cm0_2 qm0_2 0 5f
Cm0_3 qm0_3 0 5f
Vm1 vm1 0 {vdd}
Xm1 clk dhigh dhigh dhigh dhigh 0 vm1 qm1_0 qm1_1 qm1_2 qm1_3 pipit_mbdff4_1
Cm1_0 qm1_0 0 5f
Cm1_1 qm1_1 0 5f
Cm1_2 qm1_2 0 5f
Cm1_3 qm1_3 0 5f

* CLK to Q: dfxtp_1 [dfxtp1]
Vkt vkt 0 {vdd}
Xkt clk dk 0 0 vkt vkt qkt sky130_fd_sc_hd__dfxtp_1
Ckt qkt 0 5f

* CLK to Q: every pipit_mbdff4_1 Q [mbdff4]
Vmt vmt 0 {vdd}
Xmt clk dk dk dk dk 0 vmt qmt0 qmt1 qmt2 qmt3 pipit_mbdff4_1
Cmt0 qmt0 0 5f
Cmt1 qmt1 0 5f
Cmt2 qmt2 0 5f
Cmt3 qmt3 0 5f

* CLK to Q: pipit_dedff_1 [dedff]
* Q rises at a rising edge, falls at a falling edge, rises at a falling
* edge and falls at a rising edge
Ved de 0 PWL(0 0 8.475n 0 8.525n {vdd} 13.475n {vdd} 13.525n 0 23.475n 0 23.525n {vdd} 28.475n {vdd} 28.525n 0)
Vet vet 0 {vdd}
Xet clk de 0 0 vet vet qet pipit_dedff_1
Cet qet 0 5f

.control
tran 10p 114n
let supply = v(dhigh)[1]
let half = 0.5 * supply
let low = 0.2 * supply
let high = 0.8 * supply

* dfxtp_1 supply current, mid-high phase of the second cycle to ten cycles later [dfxtp1]
meas tran ik0 avg i(Vk0) from=13.5n to=113.5n
meas tran ik1 avg i(Vk1) from=13.5n to=113.5n
let dfxtp1_d0_fJ = -ik0 * supply * 10e-9 * 1e15
let dfxtp1_d1_fJ = -ik1 * supply * 10e-9 * 1e15
echo "@ dfxtp1_d0_fJ = $&dfxtp1_d0_fJ"
echo "@ dfxtp1_d1_fJ = $&dfxtp1_d1_fJ"

* dfxtp_1 CLK to Q from the clock midpoint, internal clocks from 20% to 80% [dfxtp1]
meas tran dfxtp1_rise trig v(clk) val=$&half rise=2 targ v(qkt) val=$&half rise=1 td=9n
meas tran dfxtp1_fall trig v(clk) val=$&half rise=3 targ v(qkt) val=$&half fall=1 td=19n
meas tran slew_27_rise trig v(xk0.a_27_47) val=$&low rise=2 targ v(xk0.a_27_47) val=$&high rise=2
meas tran slew_27_fall trig v(xk0.a_27_47) val=$&high fall=2 targ v(xk0.a_27_47) val=$&low fall=2
meas tran slew_193_rise trig v(xk0.a_193_47) val=$&low rise=2 targ v(xk0.a_193_47) val=$&high rise=2
meas tran slew_193_fall trig v(xk0.a_193_47) val=$&high fall=2 targ v(xk0.a_193_47) val=$&low fall=2
echo "@ dfxtp1_rise = $&dfxtp1_rise"
echo "@ dfxtp1_fall = $&dfxtp1_fall"
echo "@ slew_27_rise = $&slew_27_rise"
echo "@ slew_27_fall = $&slew_27_fall"
echo "@ slew_193_rise = $&slew_193_rise"
echo "@ slew_193_fall = $&slew_193_fall"

* pipit_dedff_1 supply current and CLK to Q [dedff]
meas tran ie0 avg i(Ve0) from=13.5n to=113.5n
meas tran ie1 avg i(Ve1) from=13.5n to=113.5n
let dedff_d0_fJ = -ie0 * supply * 10e-9 * 1e15
let dedff_d1_fJ = -ie1 * supply * 10e-9 * 1e15
meas tran dedff_rise_at_rise trig v(clk) val=$&half rise=2 targ v(qet) val=$&half rise=1 td=9n
meas tran dedff_fall_at_fall trig v(clk) val=$&half fall=2 targ v(qet) val=$&half fall=1 td=14n
meas tran dedff_rise_at_fall trig v(clk) val=$&half fall=3 targ v(qet) val=$&half rise=1 td=24n
meas tran dedff_fall_at_rise trig v(clk) val=$&half rise=4 targ v(qet) val=$&half fall=1 td=29n
echo "@ dedff_d0_fJ = $&dedff_d0_fJ"
echo "@ dedff_d1_fJ = $&dedff_d1_fJ"
echo "@ dedff_rise_at_rise = $&dedff_rise_at_rise"
echo "@ dedff_fall_at_fall = $&dedff_fall_at_fall"
echo "@ dedff_rise_at_fall = $&dedff_rise_at_fall"
echo "@ dedff_fall_at_rise = $&dedff_fall_at_rise"

* pipit_mbdff4_1 supply current, CLK to Q of every Q, internal clocks on the second cycle [mbdff4]
meas tran im0 avg i(Vm0) from=13.5n to=113.5n
meas tran im1 avg i(Vm1) from=13.5n to=113.5n
let mbdff4_d0_fJ = -im0 * supply * 10e-9 * 1e15
let mbdff4_d1_fJ = -im1 * supply * 10e-9 * 1e15
meas tran mbdff4_q0_rise trig v(clk) val=$&half rise=2 targ v(qmt0) val=$&half rise=1 td=9n
meas tran mbdff4_q1_rise trig v(clk) val=$&half rise=2 targ v(qmt1) val=$&half rise=1 td=9n
meas tran mbdff4_q2_rise trig v(clk) val=$&half rise=2 targ v(qmt2) val=$&half rise=1 td=9n
meas tran mbdff4_q3_rise trig v(clk) val=$&half rise=2 targ v(qmt3) val=$&half rise=1 td=9n
meas tran mbdff4_q0_fall trig v(clk) val=$&half rise=3 targ v(qmt0) val=$&half fall=1 td=19n
meas tran mbdff4_q1_fall trig v(clk) val=$&half rise=3 targ v(qmt1) val=$&half fall=1 td=19n
meas tran mbdff4_q2_fall trig v(clk) val=$&half rise=3 targ v(qmt2) val=$&half fall=1 td=19n
meas tran mbdff4_q3_fall trig v(clk) val=$&half rise=3 targ v(qmt3) val=$&half fall=1 td=19n
meas tran slew_clkb_driver_rise trig v(xm0.clkb_driver) val=$&low rise=2 targ v(xm0.clkb_driver) val=$&high rise=2
meas tran slew_clkb_driver_fall trig v(xm0.clkb_driver) val=$&high fall=2 targ v(xm0.clkb_driver) val=$&low fall=2
meas tran slew_ck_rise trig v(xm0.ck) val=$&low rise=2 targ v(xm0.ck) val=$&high rise=2
meas tran slew_ck_fall trig v(xm0.ck) val=$&high fall=2 targ v(xm0.ck) val=$&low fall=2
echo "@ mbdff4_d0_fJ = $&mbdff4_d0_fJ"
echo "@ mbdff4_d1_fJ = $&mbdff4_d1_fJ"
echo "@ mbdff4_q0_rise = $&mbdff4_q0_rise"
echo "@ mbdff4_q1_rise = $&mbdff4_q1_rise"
echo "@ mbdff4_q2_rise = $&mbdff4_q2_rise"
echo "@ mbdff4_q3_rise = $&mbdff4_q3_rise"
echo "@ mbdff4_q0_fall = $&mbdff4_q0_fall"
echo "@ mbdff4_q1_fall = $&mbdff4_q1_fall"
echo "@ mbdff4_q2_fall = $&mbdff4_q2_fall"
echo "@ mbdff4_q3_fall = $&mbdff4_q3_fall"
echo "@ slew_clkb_driver_rise = $&slew_clkb_driver_rise"
echo "@ slew_clkb_driver_fall = $&slew_clkb_driver_fall"
echo "@ slew_ck_rise = $&slew_ck_rise"
echo "@ slew_ck_fall = $&slew_ck_fall"

.endc
.end
