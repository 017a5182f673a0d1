# Clock energy

We measure clock energy the way *Dynamic, Short-Circuit and Leakage Power* does in its section Switching Energy: the supply current is integrated over whole clock cycles and multiplied by VDD. Every figure below comes from the extracted netlists that `signoff extract` writes, with the kit's models from libs.tech/combined, so our cells and the kit's dfxtp_1 carry the same kind of parasitics.

## Method

The code lives in char/. energy.tcl writes the decks and computes the figures, spice.tcl runs ngspice and reads what it prints, and study.tcl is the entry point for `make energy`, `make anchor`, `make crosscheck` and signoff's clock_energy bench.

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

char/crosscheck.sp is a separate static deck with its own sources and measures. It takes the average supply current over ten whole cycles, starting in the middle of a high phase, for dfxtp_1 and pipit_dedff_1 with D held at 0 and at 1. It also measures CLK to Q of both cells and the internal clock slews of dfxtp_1 with trig and targ. `make crosscheck` runs it beside the clock energy code at tt with 50 ps edges and fails past 3%.

| figure | difference |
|---|---|
| dfxtp_1 internal energy, D=0 / D=1 | -0.20% / -0.17% |
| pipit_dedff_1 internal energy, D=0 / D=1 | -0.15% / -0.14% |
| dfxtp_1 CLK to Q, rise / fall | +0.01% / +0.01% |
| pipit_dedff_1 CLK to Q, rise / fall | +0.00% / -0.01% |
| dfxtp_1 internal clock slew | +0.00% |

Run: `make energy`, tt_025C_1v80.

The planted faults tests/faults/energy_half_cycle_rising.patch and energy_half_cycle_falling.patch integrate over the rising or the falling half of one cycle. Applied to a copy of the tree, the rising half read 45% (D=0) and 42% (D=1) of dfxtp_1's energy and the falling half 55% and 58%, and `make crosscheck` failed both. signoff's faults check applies them on every run.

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

Run: `make energy`, tt_025C_1v80 and ss_100C_1v60.

## Dual-edge cell

pipit_dedff_1 at 100 MHz against dfxtp_1 at 200 MHz, clock energy per captured bit:

| corner | edges | pipit_dedff_1, D=0 / D=1 | ratio, D=0 / D=1 | judged ratio |
|---|---|---|---|---|
| tt_025C_1v80 | 50 ps | 26.90 / 26.80 fJ | 0.5525 / 0.5503 | 0.5525 |
| tt_025C_1v80 | 1 ns | 26.31 / 26.23 fJ | 0.5591 / 0.5570 | 0.5591 |
| tt_025C_1v80 | 2 ns | 26.56 / 26.49 fJ | 0.5559 / 0.5541 | 0.5559 |
| ss_100C_1v60 | 50 ps | 21.08 / 21.03 fJ | 0.5475 / 0.5460 | 0.5475 |
| ss_100C_1v60 | 1 ns | 20.56 / 20.53 fJ | 0.5564 / 0.5549 | 0.5564 |
| ss_100C_1v60 | 2 ns | 20.40 / 20.37 fJ | 0.5548 / 0.5534 | 0.5548 |

Run: `make energy`. The clock_energy bench in `signoff run signoff/pipit.toml -D set=central` gave the same 0.5525 at tt with 50 ps edges.

The cell saves about 45% of the clock energy per captured bit, and D=0 is the worse value by 0.4%. The library's stretch goal is 0.45 (dedff_clock_energy_goal), which this cell misses. C_CLK is 1.784 fF, so the clock tree's pin energy per captured bit is 2.89 fJ against dfxtp_1's 6.61 fJ.

The cell is slower. CLK to Q at tt is 468 ps with 50 ps edges (dfxtp_1: 317 ps), 732 ps with 1 ns edges (451 ps) and 970 ps with 2 ns edges (511 ps). The falling output is the slow one, and at ss with 2 ns edges it reaches 1448 ps against 885 ps. The internal clock slew is 213 ps at 50 ps edges against dfxtp_1's 128 ps (299 ps against 163 ps at ss).

## Cost

`taskset -c 0,1 make energy` took 116 s on this machine and ran 10 ngspice processes: the reference, the anchor (no models), two for the cross-check and three for each corner. signoff's clock_energy bench runs only at tt, where its rows are stated, with the dual-edge cell and dfxtp_1 at 200 MHz. The whole central signoff run, with the bench and four faults, took 110 s on 8 cores.
