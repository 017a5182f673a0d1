# Clock energy

We measure clock energy the way *Dynamic, Short-Circuit and Leakage Power* does in its section Switching Energy: the supply current is integrated over whole clock cycles and multiplied by VDD. Every figure below comes from the extracted netlists that `signoff extract` writes, with the kit's models from libs.tech/combined, so our cells and the kit's dfxtp_1 carry the same kind of parasitics.

## Method

The code lives in energy/. energy.tcl writes the decks and computes the figures, char/spice.tcl runs ngspice and reads what it prints, and run.tcl is the entry point for `make energy`, `make energy-corners`, `make anchor`, `make crosscheck` and signoff's clock_energy bench.

A cell under test has its own supply source, shared by VPWR and VPB, and its own clock source. D is held at 0 in one copy and at 1 in another, and Q carries 5 fF. The clock edges are 0 to 100% ramps, and the clock is high for half the period between its 50% points. The deck writer refuses a rise plus fall time at or above the period.

For each cell, edge rate and data value we report:

| figure | definition |
|---|---|
| internal energy | charge from the supply over three whole cycles times VDD, less leakage, per cycle |
| pin energy | C_CLK·VDD², where C_CLK is the charge into CLK over its rising edge divided by VDD |
| clock energy per bit | internal plus pin energy, divided by the bits captured in one cycle (two for a dual-edge cell) |
| ratio | our clock energy per bit over dfxtp_1's, at equal data |
| CLK to Q | 50% of CLK to 50% of Q with 5 fF, Q rising and falling at every capturing edge, from a copy in which D toggles halfway between edges |
| internal clock slew | 20% to 80% on the cell's internal clock nets, the slowest of both senses |

The integration window runs from the middle of a low phase to the middle of a low phase three cycles later, after one settling cycle. Windows start and end in a quiet phase because the current into an ideal ramp steps at the ramp's corners, and ngspice's `meas integ` loses part of the first step when a window starts on a breakpoint. Leakage is the mean of two operating points of the same copy, one with CLK low and one with CLK high, each with the latches set to D by `.nodeset`. Both points must leave Q at D, and Q must stay within 10% of VDD of D over the window, or the run fails. With Q held no load term applies, and the writer subtracts C·VDD² only for cells that declare rising output edges (the switch anchor below).

The worse of the two data-value ratios is the one that is judged, as the second review asked (issue 5, case 1).

A dual-edge cell at 100 MHz captures as many bits as dfxtp_1 at 200 MHz, so pipit_dedff_1 is compared with dfxtp_1 clocked at 200 MHz. Every run folder holds one ngspice process with `num_threads=1`. Each clock edge rate runs in its own process, which keeps the time steps of one edge rate out of the other transients. The split was chosen from probe timings, not from a controlled comparison.

The time step is 10 ps. In a probe of the same deck at tt with 50 ps edges, the supply charge of dfxtp_1 and pipit_dedff_1 moved by about 0.1% from a 10 ps step to a 2 ps step, and by 0.4 to 0.6% at 20 ps, so 10 ps was kept.

## Reference inverter

The lesson's inverter (nfet_01v8 1/0.15 um, the lesson's standard-Vt pfet_01v8 2/0.15 um, 20 fF, 100 MHz, 50 ps edges, tt at ngspice's default 27 C, gmin 1e-18) is rerun by `make energy` and printed beside the lesson's figures. It is compared, never gated.

| figure | this run | lesson |
|---|---|---|
| supply energy per cycle, before the load term | 71.36 fJ | 71.4 fJ |
| i_low (input low) | 246.2 fA | 246 fA |
| i_high (input high) | 422.8 pA | 423 pA |
| less C·VDD² (64.8 fJ) | 6.564 fJ | 6.56 fJ |

Run: `make energy`, tt at 27 C.

## Anchor

Two cells made of ideal elements (tests/cases/anchor_cells.spice) go through the same deck writer and figures as the flip-flops. In the first, 20 fF is charged from VPWR through one switch while CLK is high and emptied to VGND through another while CLK is low. In the second, the 20 fF sits on CLK. A hand calculation gives C·VDD² = 64.8 fJ per cycle and 20 fF.

| figure | measured | hand value | limit |
|---|---|---|---|
| switch cell, energy per cycle | 64.57 fJ | 64.8 fJ | 1% |
| switch cell, after the load term | -0.23 fJ | 0 fJ | 1 fJ |
| CLK capacitance | 19.91 fF | 20 fF | 1% |
| pin energy | 64.51 fJ | 64.8 fJ | 1% |

Run: `make energy` (the same run as `make anchor`), 1.8 V, no device models.

Both ideal cells read about 0.4% low. Their currents step the moment a switch closes or the ramp starts, and the sum over time points loses part of each step. A cell's supply current steps only through the small coupling capacitance from CLK, and the cross-check below agrees within 0.2%. The current into CLK does step at the ramp's corners, so a cell's C_CLK and pin energy may carry the same bias of about 0.4% low. `make anchor` fails when any figure is out of its limit. Taking the pin charge on the falling edge reads -20 fF, which tests/faults/energy_pin_falling_edge.patch plants and signoff's faults check expects `make anchor` to catch.

## Cross-check

energy/crosscheck.sp is a separate static deck with its own sources and measures. It takes the average supply current over ten whole cycles, starting in the middle of a high phase, for dfxtp_1, pipit_dedff_1 and pipit_mbdff4_1 with D held at 0 and at 1. It also measures CLK to Q of the three cells (the slowest of pipit_mbdff4_1's four outputs) and the internal clock slews of dfxtp_1 and pipit_mbdff4_1 with trig and targ. The multi-bit cell's energy per cycle is compared with four times the code's figure per bit, so a wrong count of bits shows as a factor. `make crosscheck` runs it beside the clock energy code at tt with 50 ps edges and fails past 3%. Each block of the deck that belongs to one cell ends its first line with the cell's tag ([dfxtp1], [dedff], [mbdff4]), and `make crosscheck-dfxtp1` runs the deck and the code on dfxtp_1 alone, with the same pairs and limit.

| figure | difference |
|---|---|
| dfxtp_1 internal energy, D=0 / D=1 | -0.20% / -0.17% |
| pipit_dedff_1 internal energy, D=0 / D=1 | -0.15% / -0.14% |
| dfxtp_1 CLK to Q, rise / fall | +0.02% / +0.01% |
| pipit_dedff_1 CLK to Q, rise / fall | +0.00% / -0.01% |
| dfxtp_1 internal clock slew | +0.00% |
| pipit_mbdff4_1 internal energy, D=0 / D=1 | -0.03% / -0.03% |
| pipit_mbdff4_1 CLK to Q, rise / fall | -0.01% / +0.01% |
| pipit_mbdff4_1 clkb_driver slew, rise / fall | +0.01% / +0.01% |
| pipit_mbdff4_1 ck slew, rise / fall | -0.00% / 0.00% |

Run: `make energy` on the tree of 5d432ac, tt_025C_1v80, with the three-finger driver in pipit_mbdff4_1.

The planted faults tests/faults/energy_half_cycle_rising.patch and energy_half_cycle_falling.patch integrate over the rising or the falling half of one cycle. Applied to a copy of the tree, the rising half read 45% (D=0) and 42% (D=1) of dfxtp_1's energy and the falling half 55% and 58%, and `make crosscheck` failed both. signoff's faults check applies them on every run and runs `make crosscheck-dfxtp1`, which fails on the same dfxtp_1 pairs (-54.76% and -57.86% for the rising half, -45.44% and -42.31% for the falling half).

## Baseline: dfxtp_1

sky130_fd_sc_hd__dfxtp_1 is extracted from the kit's layout by `make baseline` (`signoff extract`). Clock energy per bit at 100 MHz, worse data value:

| corner | edges | internal | pin | total |
|---|---|---|---|---|
| tt_025C_1v80 | 50 ps | 42.10 fJ | 6.61 fJ | 48.71 fJ |
| tt_025C_1v80 | 1 ns | 40.48 fJ | 6.60 fJ | 47.08 fJ |
| tt_025C_1v80 | 2 ns | 41.20 fJ | 6.60 fJ | 47.80 fJ |
| ss_100C_1v60 | 50 ps | 33.42 fJ | 5.11 fJ | 38.52 fJ |
| ss_100C_1v60 | 1 ns | 31.88 fJ | 5.10 fJ | 36.98 fJ |
| ss_100C_1v60 | 2 ns | 31.69 fJ | 5.10 fJ | 36.80 fJ |

C_CLK is 2.041 fF at tt (1.994 fF at ss), beside the 2.04 fF that signoff's arcs check gave while the plan was written. The two data values differ by less than 0.1%. At 200 MHz the figures agree with 100 MHz within 0.1%. CLK to Q at tt is 317 ps with 50 ps edges, 451 ps with 1 ns and 511 ps with 2 ns, and at ss 529, 741 and 885 ps.

Run: the clock_energy bench of `signoff run signoff/pipit.toml -D set=central` at tt_025C_1v80, and `make energy-corners` at ss_100C_1v60.

## Baseline: dfrtp_1

sky130_fd_sc_hd__dfrtp_1, the kit's flip-flop with asynchronous reset, is extracted by `make baseline` in the same way and runs at 200 MHz with RESET_B held high, as the baseline of pipit_dedffrb_1. Clock energy per captured bit, worse data value:

| corner | edges | internal | pin | total |
|---|---|---|---|---|
| tt_025C_1v80 | 50 ps | 43.20 fJ | 6.72 fJ | 49.91 fJ |
| tt_025C_1v80 | 1 ns | 41.56 fJ | 6.71 fJ | 48.27 fJ |
| tt_025C_1v80 | 2 ns | 42.27 fJ | 6.71 fJ | 48.98 fJ |
| ss_100C_1v60 | 50 ps | 34.29 fJ | 5.19 fJ | 39.48 fJ |
| ss_100C_1v60 | 1 ns | 32.75 fJ | 5.19 fJ | 37.94 fJ |
| ss_100C_1v60 | 2 ns | 32.56 fJ | 5.19 fJ | 37.75 fJ |

C_CLK is 2.073 fF at tt (2.027 fF at ss). CLK to Q at tt is 388 ps with 50 ps edges, 521 ps with 1 ns and 578 ps with 2 ns, and at ss 660, 874 and 1019 ps.

Run: the clock_energy bench of `signoff run signoff/pipit.toml -D set=central` at tt_025C_1v80, and `make energy-corners` at ss_100C_1v60.

## Dual-edge cells

pipit_dedff_1 at 100 MHz against dfxtp_1 at 200 MHz, clock energy per captured bit:

| corner | edges | pipit_dedff_1, D=0 / D=1 | ratio, D=0 / D=1 | judged ratio |
|---|---|---|---|---|
| tt_025C_1v80 | 50 ps | 26.90 / 26.80 fJ | 0.5525 / 0.5503 | 0.5525 |
| tt_025C_1v80 | 1 ns | 26.31 / 26.23 fJ | 0.5591 / 0.5570 | 0.5591 |
| tt_025C_1v80 | 2 ns | 26.56 / 26.49 fJ | 0.5559 / 0.5541 | 0.5559 |
| ss_100C_1v60 | 50 ps | 21.08 / 21.03 fJ | 0.5475 / 0.5460 | 0.5475 |
| ss_100C_1v60 | 1 ns | 20.56 / 20.53 fJ | 0.5564 / 0.5549 | 0.5564 |
| ss_100C_1v60 | 2 ns | 20.40 / 20.37 fJ | 0.5548 / 0.5534 | 0.5548 |

Run: the clock_energy bench of `signoff run signoff/pipit.toml -D set=central` at tt_025C_1v80, and `make energy-corners` at ss_100C_1v60.

The cell saves about 45% of the clock energy per captured bit, and D=0 is the worse value by 0.4%. The library's stretch goal is 0.45 (dedff_clock_energy_goal), which this cell misses. C_CLK is 1.784 fF, so the clock tree's pin energy per captured bit is 2.89 fJ against dfxtp_1's 6.61 fJ.

pipit_dedff_1 is slower than dfxtp_1. CLK to Q at tt is 468 ps with 50 ps edges (dfxtp_1: 317 ps), 732 ps with 1 ns edges (451 ps) and 970 ps with 2 ns edges (511 ps). The falling output is the slow one, and at ss with 2 ns edges it reaches 1448 ps against 885 ps. The internal clock slew is 213 ps at 50 ps edges against dfxtp_1's 128 ps (299 ps against 163 ps at ss).

pipit_dedffrb_1 at 100 MHz against dfrtp_1 at 200 MHz, RESET_B held high, clock energy per captured bit:

| corner | edges | pipit_dedffrb_1, D=0 / D=1 | ratio, D=0 / D=1 | judged ratio |
|---|---|---|---|---|
| tt_025C_1v80 | 50 ps | 27.93 / 27.76 fJ | 0.5598 / 0.5562 | 0.5598 |
| tt_025C_1v80 | 1 ns | 27.32 / 27.17 fJ | 0.5665 / 0.5628 | 0.5665 |
| tt_025C_1v80 | 2 ns | 27.56 / 27.42 fJ | 0.5633 / 0.5598 | 0.5633 |
| ss_100C_1v60 | 50 ps | 21.90 / 21.80 fJ | 0.5551 / 0.5521 | 0.5551 |
| ss_100C_1v60 | 1 ns | 21.38 / 21.28 fJ | 0.5641 / 0.5609 | 0.5641 |
| ss_100C_1v60 | 2 ns | 21.21 / 21.12 fJ | 0.5625 / 0.5594 | 0.5625 |

Run: the clock_energy bench of `signoff run signoff/pipit.toml -D set=central` at tt_025C_1v80, and `make energy-corners` at ss_100C_1v60.

The reset cell takes about 1 fJ more per captured bit than pipit_dedff_1 (25.04 fJ internal against 24.01 fJ at tt with 50 ps edges), while dfrtp_1 takes 1.2 fJ more than dfxtp_1. Its extracted clkn and clkp carry 0.59 fF more wiring than pipit_dedff_1's, because the reset devices lengthen both clock tracks, and at C·VDD² a cycle that is 1.9 fJ a cycle or 1.0 fJ per captured bit. Its C_CLK is the same 1.784 fF. CLK to Q is 482 ps at tt with 50 ps edges against dfrtp_1's 388 ps (1.241), and 884 ps at ss against 660 ps (1.339).

## Multi-bit cells

pipit_mbdff2_1 and pipit_mbdff4_1 against dfxtp_1 at the same 100 MHz, clock energy per bit, every D held at 0 and then at 1:

| corner | edges | pipit_mbdff2_1, D=0 / D=1 | ratio | pipit_mbdff4_1, D=0 / D=1 | ratio |
|---|---|---|---|---|---|
| tt_025C_1v80 | 50 ps | 31.19 / 31.19 fJ | 0.6405 | 24.11 / 24.11 fJ | 0.4951 |
| tt_025C_1v80 | 1 ns | 30.40 / 30.39 fJ | 0.6460 | 23.59 / 23.59 fJ | 0.5013 |
| tt_025C_1v80 | 2 ns | 30.98 / 30.98 fJ | 0.6484 | 23.83 / 23.83 fJ | 0.4987 |
| ss_100C_1v60 | 50 ps | 24.71 / 24.70 fJ | 0.6415 | 18.94 / 18.94 fJ | 0.4917 |
| ss_100C_1v60 | 1 ns | 23.84 / 23.84 fJ | 0.6449 | 18.49 / 18.49 fJ | 0.5002 |
| ss_100C_1v60 | 2 ns | 23.86 / 23.86 fJ | 0.6488 | 18.46 / 18.46 fJ | 0.5019 |

Run: the clock_energy bench of `signoff run signoff/pipit.toml -D set=central` at tt_025C_1v80, where the locked rows judge them, and `make energy-corners` at ss_100C_1v60, both on the tree of 5d432ac. The ratio column is the worse data value, by at most 0.0004.

CLK to Q, slower of rise and fall, with 5 fF:

| corner | edges | pipit_mbdff2_1 | pipit_mbdff4_1 | dfxtp_1 |
|---|---|---|---|---|
| tt_025C_1v80 | 50 ps | 313 ps | 333 ps | 318 ps |
| tt_025C_1v80 | 1 ns | 399 ps | 430 ps | 451 ps |
| tt_025C_1v80 | 2 ns | 416 ps | 456 ps | 511 ps |
| ss_100C_1v60 | 50 ps | 489 ps | 518 ps | 529 ps |

The judged CLK to Q ratio of pipit_mbdff4_1 is 1.047 at tt with 50 ps edges (0.980 at ss). The falling Q is the slower one in every case. With slow clock edges both cells are faster than dfxtp_1, because their own driver squares the edge before it reaches the bits.

Internal clock slews at 50 ps edges, 20 to 80%, rise / fall:

| corner | net | pipit_mbdff2_1 | pipit_mbdff4_1 |
|---|---|---|---|
| tt_025C_1v80 | clkb_driver | 86 / 22 ps | 102 / 26 ps |
| tt_025C_1v80 | ck | 56 / 57 ps | 70 / 95 ps |
| ss_100C_1v60 | clkb_driver | 122 / 32 ps | 145 / 39 ps |
| ss_100C_1v60 | ck | 76 / 85 ps | 95 / 142 ps |

Both tables come from the same runs as the energy above.

The extracted cells cost more than the study's estimate of 0.345 for four bits. Most of it is the ck wire of 10.2 fF, against about 4 fF from the wiring rule, and the layout is described with this breakdown in the cell notes. Removing the met1 tracks beside ck in a scratch copy of the layout before 5d432ac (which then fails LVS) took its wire from 10.3 to 8.5 fF, so spacing alone would save about 2 fJ a bit.

## Multi-bit bit

The bit of pipit_mbdff2_1 and pipit_mbdff4_1 is chosen on schematics, before any multi-bit layout is drawn. A plain netlist misses most of what layout adds (dfxtp_1 takes about 17 fJ as a plain netlist and 42 fJ extracted), so every schematic in the study carries the same wiring rule. `make study` runs the rule's fit and check, the two controls, the candidates at tt and ss and their capture over the slew grid, and prints the choice. The code is in study/: wiring.tcl (the rule), composite.tcl (the 4-bit composite and the schematics), capture.tcl (the grid), topology.tcl, and study.tcl, the entry point of `make study`. It uses the clock energy code in energy/ and the slew grid in char/capture.tcl, which the hold and reset benches use too. The study runs outside `make test`.

### Wiring rule

The rule adds to a plain netlist what drawn diffusion and wires give:

| term | value | from |
|---|---|---|
| source or drain area, contacted | W × 0.2052 um | mean area over width in the extracted dfxtp_1 |
| source or drain area, stacked (two devices of one type sharing an uncontacted node) | W × 0.1856 um | same |
| perimeter | 2 × (W + extent) | the drawn rectangle |
| wire on a signal net, each gate terminal | 0.2784 fF × scale | least squares over the nets of the extracted dfxtp_1 |
| wire on a signal net, each diffusion terminal | 0.1222 fF × scale | same; a stacked node carries none |
| coupling between the gate nets of each transmission gate | 0.4923 fF × scale | the extracted coupling between dfxtp_1's two clock phases, over its two transmission gates |
| scale | 1.066 | fitted to dfxtp_1's extracted clock energy over the three edges and both data values |

The values are written to study/wiring_rule.tcl by `make rule-fit`, which runs dfxtp_1's plain netlist from the kit's SPICE at scales 1 and 2 and takes the scale with the least worst error. The coupling term is there because dfxtp_1's two phases are drawn side by side and switch in opposite senses. A fit without it put too little load on the phases and too much on CLK and the clock inverters, and the ideal control below fell out of its band. The largest net of the fit has 8 terminals. Every net of a composite that has more (the shared clock nets above all) is extrapolated, and the study prints how many there are.

| figure | value | limit |
|---|---|---|
| dfxtp_1, rule against extraction, worst over edges and data values | +0.36% | 5% |
| pipit_dedff_1, rule against extraction, same | +21.65% | 10%, missed |
| dfxtp_1 CLK to Q, rule over extraction | 1.028 | printed |
| refitted on both cells: scale 1.113, coupling 0.2565 fF | dfxtp_1 -6.72%, pipit_dedff_1 +6.64% | larger error 6.72% |

Run: `make study`, tt_025C_1v80.

The check on pipit_dedff_1 misses. Its extraction has 0.55 fF between clkn and clkp over four transmission gates, where dfxtp_1 has 0.98 fF over two (rule_dedff_pair_coupling_fF and rule_dfxtp1_pair_coupling_fF), so the kit's layout couples its clock phases about 3.6 times more per transmission gate than ours, and the rule reads our cell high. Refitted on both cells, the rule reads dfxtp_1 6.72% low and pipit_dedff_1 6.64% high, but then four dfxtp_1 bits on ideal phases read 0.604, outside 5% of 0.66. No single scale and coupling serve both layouts, so the candidates are judged with the rule fitted on dfxtp_1, which passes both controls and reads our own layout high. The miss stays on signoff/pending as study:topology:rule_check. The refitted rule's ratios are printed beside (rule_both_*).

### Controls

Four copies of dfxtp_1's own bit (the kit's netlist less its two clock inverters) go through the same composite as the candidates.

| control | ratio at tt, 50 ps | bound |
|---|---|---|
| ideal phases in place of four dfxtp_1 drivers, whose wiring stays | 0.6927 | within 5% of 0.66 |
| one shared driver, the smallest of 2 to 6 fingers with CLK to Q within 1.10 of dfxtp_1 (4 fingers, 1.028) | 0.9967 | 0.80 or more |

Run: `make study`, tt_025C_1v80.

The ideal phases are controlled sources whose charge on their own rising edge is counted as a driver would pay it. Two such sources on 10 fF each, and nothing else, read 64.80 fJ of phase energy a cycle at both data values (phase_anchor_d0_fJ and phase_anchor_d1_fJ), against a hand calculation of 2 C·VDD² = 64.8 fJ, and the control part fails past 1%. The ideal control passes by 0.0003. The same construction on one extracted dfxtp_1 (its clock inverters replaced by the same sources, every extracted capacitance kept but those on CLK) reads 0.6553 (extracted_ideal_ratio_50ps), beside the first review's 0.66, so the rule reads the kit's bit on ideal phases 5.7% high. With a shared driver that keeps CLK to Q, four dfxtp_1 bits read 0.9967. The first review measured 0.85 with a driver that keeps dfxtp_1's edges, so the rule reads the shared clock nets high, not low, and the candidates' estimates err on the high side as well.

### Candidates

Both candidates are in study/bits/, each a bit and the shared driver of a 4-bit composite. Every device is a special_nfet_01v8 of 0.36 um, an nfet_01v8 of 0.42 to 0.65 um or a pfet_01v8_hvt of 0.42 to 1.00 um, all at L 0.15 um, and wider devices are fingers.

- keeper: a transmission-gate master-slave bit whose only clocked gates are those of its two transmission gates. Each latch is held by an unclocked keeper of two series pfets and six series special nfets, driven from a small sense inverter whose low switching point lets go early during a write. An input inverter drives the master and an output inverter drives Q. The driver is CLK to clkn to clkp, two inverters of 0.65/1.00 um.
- single_phase: a static bit on one clock, ck, with three clocked transistors and no clock inverter. While ck is low, a pfet head lets D and its inverse pull one side of the master latch up, and the written side has both its pull-downs off, so the write fights nothing. While ck is high, the master's pull-downs close through an nfet foot, and an nfet tail lets the master write the slave latch, whose pfets lose to the write stack. Foot and tail are nfets on the same ck, so the master cannot open before the slave closes at the falling edge. The driver is a non-inverting buffer of two inverters.

Clock energy per bit over the extracted dfxtp_1, worse data value, with CLK to Q at 5 fF and 50 ps clock edges:

| | keeper | single_phase |
|---|---|---|
| devices per bit (clocked) | 34 (4) | 23 (3) |
| driver devices | 4 | 5 |
| ratio, tt, 50 ps / 1 ns / 2 ns | 0.5842 / 0.5831 / 0.5752 | 0.3453 / 0.3515 / 0.3527 |
| ratio, ss, 50 ps / 1 ns / 2 ns | 0.5830 / 0.5870 / 0.5847 | 0.3412 / 0.3465 / 0.3491 |
| energy per bit, tt, 50 ps | 28.45 fJ | 16.81 fJ |
| CLK to Q, tt, rise / fall | 520 / 461 ps | 283 / 312 ps |
| CLK to Q over dfxtp_1's, tt | 1.639 | 0.984 |
| CLK to Q over dfxtp_1's, ss | 1.453 | 0.913 |
| internal clock slew, tt, 50 ps | 250 ps | 67 ps |
| capture over the grid, tt / ss | 9 of 9 / 9 of 9 | 9 of 9 / 9 of 9 |
| ratio at 50 ps under the refitted rule | 0.4876 | 0.3612 |

Run: `make study`, tt_025C_1v80 and ss_100C_1v60. The two data values differ by at most 1.4% for keeper and by less than 0.1% for single_phase.

The capture grid takes clock and data slews of 0.01, 0.5 and 1.5 ns (20 to 80%) on a 4-bit composite at 100 MHz. Two bits take D a setup time before a rising edge, and two hold D at the edge and change it a hold time after. The setup bits change D back in the middle of the high phase, so a change that reached Q at the falling edge would fail too. Every test edge follows an edge that stores the opposite value, and Q is read just before the next rising edge. The setup and hold are the least values of the ladder 1.5, 0.8, 0.4, 0.2, 0.1 and 0 ns (D's midpoint to CLK's midpoint) above which every test passes:

| clock slew | data slew | single_phase setup, tt / ss | keeper setup, tt / ss |
|---|---|---|---|
| 0.01 ns | 0.01 / 0.5 / 1.5 ns | 400, 400, 800 / 400, 800, 1500 ps | 200, 800, 1500 / 400, 800, 1500 ps |
| 0.5 ns | 0.01 / 0.5 / 1.5 ns | 200, 400, 800 / 400, 800, 800 ps | 200, 400, 1500 / 200, 800, 800 ps |
| 1.5 ns | 0.01 / 0.5 / 1.5 ns | 200, 400, 800 / 200, 400, 800 ps | 200, 400, 1500 / 200, 400, 800 ps |

A separate static deck, study/capture_check.sp, takes the chosen bit at one point (tt, 0.5 ns clock and data slews) with its own sources and tries the reported setup and the rung below it. The reported 400 ps captured both D senses and 200 ps missed both, which agrees with the ladder; `make study` fails when they disagree.

The hold of single_phase is 0 ps, the last rung, at every point at tt and ss. keeper holds at 0 ps except at ss with fast data, where it needs 100 ps (0.5 ns clock slew) and 200 ps (1.5 ns).

### Choice

A candidate is taken at 0.60 or less at all three edges and both data values at tt, with CLK to Q within 1.10 times dfxtp_1's and capture over the whole grid at tt and ss. single_phase is taken and chosen: 0.3453, 0.3515 and 0.3527 at tt, CLK to Q 0.984 times dfxtp_1's, and capture everywhere. keeper meets the energy gate but not CLK to Q (1.639), because its driver of 0.65/1.00 um gives 250 ps internal edges into four bits. A larger driver would cost more of its 0.04 margin to 0.60.

cells/pipit_mbdff2_1.spice and cells/pipit_mbdff4_1.spice are written from single_phase by `make schematics`. pipit_mbdff2_1 has no taps, so its ports are CLK, D0, D1, VGND, VNB, VPB, VPWR, Q0 and Q1, with the bodies on VNB and VPB. pipit_mbdff4_1 ties its wells with a tap column, so its ports are CLK, D0 to D3, VGND, VPWR and Q0 to Q3 with the bodies on the rails, and it carries a third p finger on ck, which its extracted CLK to Q needed. pipit_mbdff2_1 keeps the study's driver of two fingers. `make study` writes the choice to study/choice.txt, which is committed: the chosen bit, each candidate's ratios, CLK to Q ratio and capture at the gate, and the gate's outcome. It fails if the committed schematics name another bit than the one chosen. `make test` runs the same check as `make check-schematics`, from the committed report and the title lines of the two schematics, without rerunning the study.

Weak points of the choice:
- The setup time is large: 200 to 800 ps at tt and up to 1500 ps at ss with 1.5 ns data slews. dfxtp_1 is not run on the grid, so there is no baseline for it in this study.
- The ladder is coarse (a factor of 2 between rungs), and its last rung is 0 ps, so a hold of 0 ps means at most 0 ps.
- The master is written through two series hvt pfets and the slave through a ratioed nfet stack; the ratio was checked only at tt and ss, not at ff, fs or sf.
- The internal nodes of the head, foot and tail stacks float in some states, as in the kit's own cells.
- The estimate uses the kit's clock coupling, and the rule reads our layout high, so the drawn cell should come out lower. The locked rows judge the extracted layout in any case.

## Cost

`make energy` runs 4 ngspice processes: the reference, the anchor (no models) and two for the cross-check. The clock energy itself runs in signoff's clock_energy bench, only at tt, where its rows are stated. The bench reads every cell from signoff's own netlist (pipit_dedff_1, both multi-bit cells and the kit's dfxtp_1, extracted from its layout) and runs dfxtp_1 at 100 and 200 MHz. `make energy-corners` (three processes for each corner) and `make study` (23 processes, of which the four capture grids are the largest part) run outside `make test`.

| run | ngspice processes | wall time |
|---|---|---|
| `make energy` | 4 | 226 s |
| `make energy-corners` | 6 | 1077 s |
| `make study` | 23 | 1786 s |
| `signoff run signoff/pipit.toml -D set=central --only spec` | 3, in the clock_energy bench | 311 s |

Each run had two cores of its own (`taskset -c 0,1` and the like) on an 8-core machine that was running other ngspice jobs at the same time, with a load average between 4 and 30, so the times are longer than on a quiet machine. They are not the CI budget, which the README's table records.

When `make energy` still ran the clock energy at tt and ss, it ran 10 ngspice processes. Under `taskset -c 0,1` it then took 116 s. With the multi-bit cells it took 380 s on 8 cores, and the whole central signoff run took 581 s, 370 s of it in the faults check with five faults. With both dual-edge cells and dfrtp_1 added, it took 548 s in a `.ci/run` under `taskset -c 0,1`, and signoff's clock_energy bench 321 s of the central run. In `.ci/run` under `taskset -c 0,1`, while it was part of `make test`, `make study` took 628 s.
