# pipit-flops

pipit-flops is an open add-on to sky130_fd_sc_hd: multi-bit and dual-edge flip-flops drawn on the kit's own template. The cells abut the kit's cells in either flip, share its unithd site, rails and tap cells (pipit_mbdff4_1 still carries a tap column of its own, a listed deviation), and aim to cut the clock energy of register banks. Every view is rebuilt from source, and `signoff` judges the result.

## Using the library

| command | what it does | 2 cores | 8 cores |
|---|---|---|---|
| `make` | draws every central cell with Magic on the kit's sky130A tech file and writes its GDS, LEF and extracted netlist under build/ | 8 s | 2 s (`make -j8`) |
| `make test` | everything CI runs: runs the kit's KLayout deck with its front-end rules on every cell, builds and characterises the central set, searches six constraint points again with finer time steps, checks the reduced model file, runs `signoff run signoff/pipit.toml -D set=central`, then our own power, energy, reset, tap and kit checks and the unit tests, and prints signoff/pending | 15.5 min | 8.1 min |

The `make test` times are `.ci/run` on fresh clones with an empty HOME and nothing else running, of a0dadea under `taskset -c 0,1` (931 s) and of afce9d6 on all eight cores (483 s); afce9d6 changes only comments of layout/feol_check.tcl and tests/cases/feol_gate.tcl. The `make` times are fresh clones of afce9d6. Only a signoff run whose last line is SIGNOFF PASS is signed off, and CI passes on SIGNOFF OPEN while every open item stands on signoff/pending. The CI time of each step is at the end of this file.

## Cells

| cell | function | width | area | against the kit |
|---|---|---|---|---|
| pipit_dedff_1 | D flip-flop, both clock edges, drive 1 | 9.20 um (20 sites) | 25.024 um2 | 1.25 times dfxtp_1 |
| pipit_dedffrb_1 | D flip-flop, both clock edges, asynchronous active-low reset, drive 1 | 11.04 um (24 sites) | 30.029 um2 | 1.20 times dfrtp_1 |
| pipit_mbdff2_1 | 2 D flip-flops on one clock, drive 1 | 18.86 um (41 sites) | 51.299 um2 | 1.28 times two dfxtp_1 |
| pipit_mbdff4_1 | 4 D flip-flops on one clock, drive 1 | 36.34 um (79 sites) | 98.85 um2 | 1.23 times four dfxtp_1 |

| cell | clock energy per captured bit, tt, 50 ps edges | against the kit | CLK to Q, tt, 50 ps edges, 5 fF |
|---|---|---|---|
| pipit_dedff_1 | 26.90 fJ | 0.553 of dfxtp_1 at twice the clock rate | 468 ps (dfxtp_1: 317 ps) |
| pipit_dedffrb_1 | 27.93 fJ | 0.560 of dfrtp_1 at twice the clock rate | 482 ps (dfrtp_1: 388 ps) |
| pipit_mbdff2_1 | 31.19 fJ | 0.641 of dfxtp_1 | 313 ps |
| pipit_mbdff4_1 | 24.11 fJ | 0.495 of dfxtp_1 | 333 ps |

The areas are signoff's figures CELL.area_um2 from `signoff run signoff/pipit.toml -D set=central`. The kit's LEF gives sky130_fd_sc_hd__dfxtp_1 as 7.36 by 2.72 um (20.02 um2) and sky130_fd_sc_hd__dfrtp_1 as 9.20 by 2.72 um (25.02 um2). The cell's area bound is 1.25 times dfxtp_1 (25.025 um2), a [[goal]] in signoff/pipit.toml, and it is met with 0.001 um2 to spare, so the cell cannot grow by a site.

The energy and delay figures come from the clock_energy bench of `signoff run signoff/pipit.toml -D set=central` at tt_025C_1v80, with D held at 0 and at 1 and the worse value taken. pipit_dedff_1 at 100 MHz takes 0.553 of the clock energy of dfxtp_1 at 200 MHz per captured bit, short of the library's stretch goal of 0.45, and its CLK to Q is 1.5 times that of dfxtp_1 with 50 ps clock edges and 1.9 times with 2 ns edges. pipit_dedffrb_1 takes 0.560 of dfrtp_1's at twice the clock rate, with 1.24 times its CLK to Q. The method and the figures at other edges and at ss_100C_1v60 are in doc/power.md.

pipit_dedff_1 holds two latches of opposite phase on D and a clocked 2:1 multiplexer on their outputs. Latch A is transparent while CLK is low and latch B while CLK is high, and the multiplexer passes the latch that is holding, so Q takes D at both clock edges. Every storage node is static, so the clock may stop high or low. pipit_dedffrb_1 makes each latch's forward inverter a NAND with RESET_B, so RESET_B low forces Q low at either clock level and clears the holding latch. The dual-edge cells, their layouts and their comparison with the kit are in doc/cells.md.

pipit_mbdff2_1 and pipit_mbdff4_1 hold two and four bits of the static single-phase flip-flop that the topology study chose, with three clocked transistors a bit and no clock inverter, on one shared clock driver. Their clock energy per bit is 0.641 and 0.495 of dfxtp_1's at tt with 50 ps edges, and pipit_mbdff4_1 meets the locked bounds of 0.75 on energy and 1.10 on CLK to Q (1.047). The energy and CLK to Q figures of all four cells come from the same clock_energy bench at tt_025C_1v80, worse data value. The multi-bit cells, their layout generator and their comparison with the kit are in doc/cells.md, and the study in doc/power.md.

The multi-bit cells have Liberty at tt_025C_1v80 and ss_100C_1v60, lib/pipit__tt_025C_1v80.lib and lib/pipit__ss_100C_1v60.lib, with timing, setup, hold, pulse width, pin capacitance, internal power and leakage in every reachable state from our own ngspice runs on the extracted netlists, and Verilog models whose specify blocks come from the tt Liberty. The dual-edge cells have no Liberty yet. The clock costs 0.55 to 0.70 of dfxtp_1's a bit in the Liberty, and our Q entry is about four times the kit's, but the two Liberty files count different things in their Q entries (ours holds the master's flip, the kit's does not hold dfxtp_1's), so they give no break-even activity. The single-phase bit needs a long setup: setup plus CLK to Q of pipit_mbdff4_1 is 1.738 times dfxtp_1's at tt (signoff's timing bench), against a locked bound of 1.25, so the cells trade delay for clock energy. The figures are in doc/cells.md.

| pin | direction | |
|---|---|---|
| CLK | input | clock: both edges for the dual-edge cells, rising for the multi-bit cells |
| D, or D0 to Dn-1 | input | data, bit 0 on the left |
| RESET_B | input | asynchronous reset, active low, pipit_dedffrb_1 only |
| Q, or Q0 to Qn-1 | output | |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | body | nwell and substrate; pipit_mbdff4_1 has none and ties its wells to the rails with a tap column of its own |

## Building

`make` draws every cell with Magic in batch on the kit's sky130A tech file, then writes its GDS, LEF and extracted netlist under build/. `make test` runs the kit's KLayout deck with its front-end rules on every cell's GDS, characterises the multi-bit cells and writes build/lib/ and build/lib/central/, checks the reduced model file against the whole library, runs `signoff run signoff/pipit.toml -D set=central` in full (its clock_energy bench gives the clock energy at tt), then `make power` (the leakage comparison, the power sum check and the two-deck comparison), then the release set once a release cell exists. It then checks the committed multi-bit schematics against the topology study's report, runs the checks of the clock energy method, the reset and hold benches, the tap fit, the kit comparison and the unit tests, and prints signoff/pending. Every step runs its parts one a core (`nproc`, one ngspice thread a part) and prints its wall time with the count of cores. The topology study, the clock energy at ss, the repeatability study and the Liberty comparison run outside `make test`. `.ci/run` installs the Debian packages it uses, checks that every tool answers and calls `make test`.

| path | contents |
|---|---|
| layout/lib.tcl | Magic Tcl procs for the template: rails, wells, implant bands, devices, contacts, wires and pins |
| layout/dual_edge.tcl | the rows, clock columns and shared procs of the dual-edge cells |
| layout/multibit.tcl | the multi-bit generator: the bit and driver slices, and the cell drawn from them |
| layout/CELL.tcl | the cell's layout script |
| layout/feol_check.tcl | the kit's KLayout deck with its front-end rules on one cell's GDS, and the reading of its report (`make feol-check`) |
| layout/taps.tcl | the platform's tap script on an empty floorplan in OpenROAD, and which cells fit between its taps (`make taps`) |
| cells/CELL.spice | the schematic, written as source for the dual-edge cells and by `make schematics` for the multi-bit cells |
| lef/CELL.lef | the abstract written by Magic's `lef write`, committed and compared with the rebuilt one |
| verilog/CELL.v | the functional model; for the multi-bit cells written by `make verilog`, with a specify block from the tt Liberty |
| lib/pipit__CORNER.lib | the Liberty of the multi-bit cells, written by `make liberty` and committed |
| char/ | the characteriser in Tcl driving ngspice, with the ngspice runner and its step-by-step session (char/spice.tcl), the slew grid (char/capture.tcl) and the reader of signoff/pending that the other folders share |
| char/characterise.tcl | the characteriser's search engine: the search rule, the steps of a session, the reader and the replay |
| char/search.tcl | the batch search engine that the dual-edge hold and reset benches run inside one ngspice control block |
| char/compare.tcl | the Liberty comparison of `make compare-liberty` |
| char/cells.tcl | the description of every cell: pins, bits, edges, reset, body pins, storage nodes and their open latch, and the reachable states |
| char/char.tcl | the characteriser's entry point: families, Liberty, Verilog, the timing bench, the power checks and the kit comparison |
| char/power.tcl, char/leakage.tcl | the internal power and leakage decks, the energies of the Liberty, the power sum check and the two-deck comparison |
| char/leak_check.tcl | the separate DC run of every leakage state and its comparison with the leakage deck |
| energy/ | the clock energy method with its anchor, cross-check and reference inverter, and signoff's clock_energy bench (entry point energy/run.tcl) |
| dual_edge/ | the hold and reset benches of the dual-edge cells and their check deck (entry point dual_edge/run.tcl) |
| char/models.tcl, char/model_check.tcl | the reduced model file of a process corner, cut from the combined library, and the comparison of `make model-check` |
| block/cluster_trial.tcl | OpenROAD's flop clustering on eight dfxtp_1 with our cells added (`make cluster-trial`) |
| study/ | the topology study of the multi-bit bit, its wiring rule and the schematics check (entry point study/study.tcl) |
| study/bits/ | the candidate bits of the multi-bit cells, each with its shared clock driver |
| study/choice.txt | the bit that `make study` chose and the figures that chose it, committed |
| signoff/ | the signoff configuration, its locked limits and the pending list |
| tests/ | tcltest unit tests (`make unit`), their inputs in tests/cases/, and planted faults |
| doc/ | design notes |

`make characterise` runs the characteriser on the extracted multi-bit cells at tt and ss, ten parts a cell and corner (delay, setup and hold with D rising and with D falling, the CLK high and low pulse width, capacitance, leakage and power), and the separate DC run of every leakage state at tt in five parts. It runs one part a core, prints each part's transients or DC sweeps and wall time, and ends with its own wall time and the count of cores. The searches and their settings are described in doc/cells.md. `make liberty` writes lib/ from those runs, and `make verilog` writes the multi-bit models from lib/pipit__tt_025C_1v80.lib. `make test` runs the characterisation first and writes build/lib/ and build/lib/central/, which signoff reads, and signoff's rebuilt check compares lib/ with build/lib/. `make compare-liberty OLD=DIR` compares build/lib/ with the Liberty files in DIR entry by entry at both corners, prints the largest change of each table kind and fails past 1% or 1 ps for delays and slews, 1% for energies, leakage and capacitances, and 5% or 15 ps for constraints and pulse widths; tests/cases/liberty_a049a66/ holds the files of commit a049a66 for it. `make converged-check` searches six points of the constraint tables again with 5 ps time steps and fails where a committed entry lies more than 5% or 2 ps from its figure; `make step-halved` does the same for every constraint entry with 10 ps steps, half the characteriser's 20 ps. `make repeatability` runs the constraint parts at tt with the largest step of the search transients at 19, 20 and 21 ps and prints the spread of each part's figures. `make power` compares the leakage of all 544 states at tt with the separate DC run (within 2%), reads the written Liberty back for the power sum check at each corner (within 5%), and at tt sets the Liberty's clock energy and pin energy against the clock energy method (within 3%). `make kit-compare` runs the extracted dfxtp_1 through the same code at one point of each family beside the kit's Liberty, runs the separate DC run on it at both corners, and prints our Liberty beside the kit's at each corner, leakage and energy included. `make cluster-trial` runs OpenROAD's flop clustering with our cells added; it is a trial, not a check.

`make build/gds/CELL.gds` stops before extraction, so a planted layout fault reaches the checks instead of stopping the build.

`make feol-check` runs the kit's KLayout deck $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc on every cell's GDS, from a copy in a temporary folder outside the project with its front-end rules (FEOL) switched on, and fails on any item. That deck holds poly.7, diffusion 0.25 um beyond every gate, which the deck of signoff's drc check, sky130A_mr.drc, does not hold. It runs on each cell alone, not on rows of cells.

`make energy` runs the checks of the clock energy method: the reference inverter beside its lesson, the anchor and the cross-check. It prints one `name = value` a line, with the count of ngspice processes and the wall time last. The clock energy of dfxtp_1, dfrtp_1 and the four cells at tt is measured by signoff's clock_energy bench in every central run. `make energy-corners` measures it on the netlists under build/extracted at tt_025C_1v80 and ss_100C_1v60, prints in the same way and is not part of `make test`. `make anchor` and `make crosscheck` run those checks alone and fail outside their limits, and `make crosscheck-dfxtp1` runs the cross-check on dfxtp_1 alone. `make baseline` extracts the kit's dfxtp_1 and dfrtp_1 from their own layouts.

`make reset` runs the reset and hold benches on the extracted dual-edge cells at tt and ss: RESET_B to Q and its transition at both clock levels, the minimum RESET_B pulse, recovery and removal at both clock edges, and the hold of both cells at both edges on the switching and the standing race, over the grid of clock and data transitions. A separate static deck then checks one point of each figure kind at tt, and the target fails when it disagrees or when a search finds no boundary that signoff/pending does not list. It prints one `name = value` a line, with the count of ngspice processes and the wall time last. The figures are in doc/cells.md. `make build/reset/reset_check_to_q.txt` checks RESET_B to Q and its transition alone, from the reset search's pulse batch at 0.01 ns.

`make study` runs the topology study of the multi-bit bit: the wiring rule against the extracted dfxtp_1 and pipit_dedff_1, its two controls, both candidate bits as 4-bit composites at tt and ss, their capture over the grid of clock and data slews, and the choice. It writes the chosen bit and the figures that chose it to study/choice.txt, which is committed, and fails on a miss that has no row on signoff/pending and on committed schematics made from another bit than the chosen one. `make check-schematics` repeats that last check from study/choice.txt and the title lines of cells/pipit_mbdff2_1.spice and cells/pipit_mbdff4_1.spice, without a simulation. `make rule-fit` refits the wiring rule into study/wiring_rule.tcl, and `make schematics` writes the multi-bit schematics from the bit named by MBDFF_BIT in the Makefile, with the count of p fingers on ck that each cell's layout carries. `make taps` runs the sky130hd platform's tap script in OpenROAD on an empty floorplan and prints the tap pitch of the inner and the first and last rows, and for each cell in lef/ whether it fits between two taps. `make test` runs `make feol-check`, `make characterise`, `make converged-check` and `make model-check` before the central signoff, and `make power`, `make check-schematics`, `make energy`, `make reset`, `make taps`, `make kit-compare` and the unit tests after it. Each step runs its parts one a core and prints its wall time with the count of cores.

### Device models

Every deck that pipit::spice::header heads (the characteriser, the DC run, the kit comparison, the energy cross-check and corners, the reset benches and the topology study) includes build/models/PROCESS.spice, a cut of the PDK's combined library for its process corner. char/models.tcl writes it (`make build/models/tt.spice`) from that corner's section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice and the files the section includes. It keeps the subcircuits of sky130_fd_pr__nfet_01v8, sky130_fd_pr__special_nfet_01v8, sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__pfet_01v8 (the standard-Vt pull-up of the reference inverter), every parameter, model and subcircuit that their text names, to closure, and every option, each copied as it stands and in the library's order. A missing section, include or device and a statement it cannot class stop it. The file is generated and never committed. Setting pipit::spice::models to full gives the `.lib` line of the whole library instead. The reference inverter and signoff's benches write their own headers and still load the whole library.

`make model-check` runs, at tt_025C_1v80 and ss_100C_1v60, an operating point of the extracted pipit_mbdff2_1 that only loads the models, then one deck of each family (delay and power at the middle point of the power grid, constraint and pulse at 10 ps), once with each model source. It prints each family's largest difference, or bit-identical, and the wall time of each side, and fails when a figure is missing from either side or past its bound. A figure passes within the larger of its two bounds, the relative one taken on the full library's value.

| figure | bound |
|---|---|
| CLK to Q, output transition, and the reference CLK to Q of a constraint or pulse search | 1% or 1 ps |
| setup, hold, minimum pulse width | 5% or 15 ps |
| supply charge, leakage, the operating point's supply current, pin capacitance | 1% |
| indices, state count, schedule times | equal |

In the two-core CI run of d39e539 (`.ci/run` under `taskset -c 0,1`) every figure of `make model-check` was bit-identical at both corners, as the decks echo them (six significant digits). The seven decks took 75.2 s with the whole library and 16.2 s with the reduced file at tt_025C_1v80, and 76.5 and 15.6 s at ss_100C_1v60. An operating point that only loads the models took 5.2 and 5.0 s with the whole library and 0.3 s with the reduced file.

## Planted faults

signoff's faults check applies each patch in tests/faults/ to a copy of the tree and its build. An entry with `fails` rebuilds the layout and runs that signoff check on the copy, and the named item must fail. An entry with `command` runs our own command on a clean copy and on the patched one, and it must pass on the first and fail on the second with the text of `says`. Each entry in signoff/pipit.toml runs the smallest part of our check that catches its patch, on the cell or point that the patch touches, with the same code and limits as the whole check.

| fault | what the patch does | command | caught by | seconds |
|---|---|---|---|---|
| dedff_dropped_inversion | gives latch B of pipit_dedff_1 the clock phase of latch A, in the schematic and the layout | `make build/gds/pipit_dedff_1.gds`, then signoff's logic | logic:pipit_dedff_1, at both corners | 5 |
| mbdff2_swapped_bits | swaps the D0 and D1 labels of the pipit_mbdff2_1 layout | `make build/gds/pipit_mbdff2_1.gds`, then signoff's lvs | lvs:pipit_mbdff2_1 | 3 |
| energy_half_cycle_rising | integrates the supply charge over the rising half of one cycle | `make crosscheck-dfxtp1` | energy cross-check, internal energy of dfxtp_1 at D=0 and D=1 | 17 |
| energy_half_cycle_falling | integrates the supply charge over the falling half of one cycle | `make crosscheck-dfxtp1` | energy cross-check, as above | 18 |
| energy_pin_falling_edge | takes the charge into CLK over the falling edge | `make anchor` | pin anchor | 1 |
| leakage_no_gmin | drops `.options gmin=1e-18` from the leakage deck | `make build/dc/compare_mbdff2.txt` | leakage comparison, pipit_mbdff2_1 at tt | 2 |
| reset_transition_coarse | runs the reference transient that gives RESET_B to Q on the 60 ps grid of the search steps | `make build/reset/reset_check_to_q.txt` | reset cross-check, Q fall transition at CLK high | 9 |
| mbdff_short_diffusion | ends the 0.64 um p diffusion right of data_gate 0.075 um past the gate, in every single-phase bit | `make build/feol/pipit_mbdff2_1.txt` | front-end check, poly.7 in pipit_mbdff2_1 | 11 |

The seconds are the faults check's own time with that entry alone, as signoff prints it: `taskset -c 2,3 signoff run COPY -D set=central --only faults` at commit f42f13c, where COPY is signoff/pipit.toml holding that one [[fault]] (mbdff_short_diffusion: at commit 4b9998c, with the tree built as signoff-central leaves it), with logic or lvs added to `--only` for the two layout faults, as in the central run, where those checks have already run on the clean tree. The tree was built as `make test` leaves it before the central run, characterised and with no build/energy or build/reset. The two energy faults share one clean run in the central run. On the tree of a049a66, with the whole model library, the same entries took 76 s together in `--only logic,lvs,faults` on cores 2 and 3, against 439 s with the entries of a049a66, which ran signoff's logic on all four cells, `make crosscheck` on three cells and the reset and hold search benches over their whole grids.

## CI time

`.ci/run` must end within 60 minutes on two cores, and the central set is budgeted at 48 of them. `make test` prints each step's wall time and core count. Two runs of `.ci/run` on fresh clones with an empty HOME and nothing else on the machine, a0dadea under `taskset -c 0,1` and afce9d6 on all eight cores, took:

| step | 2 cores (`taskset -c 0,1`) | 8 cores |
|---|---|---|
| install and tool check | 4 s | 4 s |
| `make feol-check`: the kit's deck with front-end rules on four cells | 11 s | 6 s |
| `make characterise`: both multi-bit cells at tt and ss, 45 ngspice processes | 327 s | 106 s |
| `make converged-check` | 32 s | 11 s |
| `make model-check` | 65 s | 74 s |
| central signoff run: logic 187 / 66 s, arcs 220 / 53 s, spec with the clock_energy and timing benches 134 / 110 s, abutment 42 / 46 s, eight faults 31 / 16 s, the drawn checks 1 to 6 s each, all overlapping | 253 s | 128 s |
| `make power` | 10 s | 9 s |
| `make energy` | 58 s | 53 s |
| `make reset` | 141 s | 57 s |
| `make taps`, `make check-schematics`, `make kit-compare`, unit tests | 30 s | 35 s |
| the whole run | 931 s | 483 s |

The machine's own speed moves these times by 10 to 40% between runs. The same steps but the front-end check took 1420 s and 709 s on 7d95fce, with `make characterise` at 483 s on two cores for the same 45 processes and the same transient counts, so most of the difference is the machine's. The same steps on 78b0781, before the constraint transients took 20 ps steps, took 1048 s with `make characterise` at 347 s. The last such run before the characteriser's rework, on b73f1f9, took 3143 s on two idle cores.

Paired runs of `make characterise` on fresh clones on two cores each, against a049a66, gave:

| run | a049a66 | this tree | ratio |
|---|---|---|---|
| 1: a049a66, then 9c5c3c2 (constraint steps of 60 ps, KLU), on cores 0 and 1 | 845 s | 347 s | 0.41 |
| 2: a049a66, then 78b0781 (constraint steps of 60 ps), on cores 0 and 1 | 707 s | 327 s | 0.46 |
| 3: 78b0781, then a049a66, on cores 0 and 1 | 591 s | 319 s | 0.54 |
| 4: a049a66 on cores 0 and 1, 78b0781 on cores 2 and 3 started 5.6 minutes later, overlapping | 698 s | 342 s | 0.49 |
| 5: db2cafe (constraint steps of 20 ps) on cores 0 and 1, a049a66 on cores 2 and 3, started together | 948 s | 500 s | 0.53 |

The machine's own speed drifted between and within the pairs: a049a66 took 591 to 948 s. The bound of 0.45 was met in the first run only, and the miss stands on signoff/pending as study:char:cost. The constraint transients' 20 ps steps cost about 2.1 times the part time of 60 ps steps.

The savings against a049a66 come from the reduced model file (6.5 to 14 s of model loading a process at a049a66), the searches started from the neighbouring point (70 to 84 transients of one copy a part, against 126 transients of four copies for all four parts), one copy a deck, windows that close 2 ns after the last transition, a 1 ns delay margin, a 10 ps smallest step in the power decks and one copy a leakage sweep.

| part, wall time in the two-core run of 7d95fce | pipit_mbdff2_1 tt / ss | pipit_mbdff4_1 tt / ss |
|---|---|---|
| delay, 49 transients | 26.3 / 31.9 s | 56.2 / 87.1 s |
| setup, D rising, 72 to 80 transients | 11.2 / 13.0 s | 28.2 / 42.8 s |
| setup, D falling, 80 to 84 transients | 13.2 / 13.6 s | 27.5 / 35.2 s |
| hold, D rising, 70 to 80 transients | 13.0 / 13.9 s | 26.2 / 37.7 s |
| hold, D falling, 78 to 84 transients | 14.2 / 15.1 s | 31.6 / 31.9 s |
| CLK high pulse width, 32 to 38 transients | 2.8 / 3.3 s | 5.8 / 7.4 s |
| CLK low pulse width, 38 transients | 3.3 / 3.6 s | 7.1 / 7.8 s |
| capacitance, 1 transient | 1.1 / 1.1 s | 2.4 / 3.5 s |
| leakage, one DC sweep a state (32 and 512) | 0.8 / 0.7 s | 28.1 / 28.2 s |
| power, 12 transients | 16.2 / 21.0 s | 62.2 / 80.2 s |
| separate DC run at tt, one transient a state | 3.9 s | 17.6 to 21.0 s in each of four parts |

The release is estimated from these parts and from signoff's checks as they grow with cells, all from the two-core run of 7d95fce, whose tree had the same searches and checks but the front-end check. It is an estimate, not a measurement, and it stands under release:test:ci_budget. One bit captured on one clock edge costs, at both corners together, 35.8 s of delay, 65.3 s of setup and hold, 7.0 s of pulse width and 1.5 s of capacitance (pipit_mbdff4_1 divided by its four bits). A reset adds recovery and removal at the cost of setup and hold on each edge, and RESET_B to Q and its pulse at about 31 s a bit. Leakage costs 0.027 s a state and bit, the separate DC run 0.037 s, and power 3.0 s a cycle and bit, with 2n + 4 cycles for n bits. On two cores a part-second costs 0.52 s of wall time (483 s for 937 part-seconds). signoff's arcs check took 32 s a bit, edge and corner (389 s for two cells), and its logic check 78 s a cell, both while running beside signoff's other checks, so the release signoff run is scaled from the central run's 431 s.

| cell | bits x edges | part-seconds |
|---|---|---|
| pipit_mbdff2_1, pipit_mbdff4_1 | 2, 4 | 223, 714 measured |
| pipit_dedff_1 | 1 x 2 | about 240 |
| pipit_dedffrb_1 | 1 x 2, reset | about 400 |
| pipit_mbdffrb2_1 | 2, reset | about 420 |
| pipit_mbdffrb4_1 | 4, reset | about 1110 |
| pipit_mbdff4_2 | 4 | about 710 |
| pipit_dedff_2 | 1 x 2 | about 240 |
| pipit_mbdedff2_1 | 2 x 2 | about 490 |

| step, two cores | minutes |
|---|---|
| install, converged check, model check, power, energy, reset, taps, kit comparison, unit tests (measured) | 8.4 |
| central characterisation, four cells | about 14 (8.1 measured for the multi-bit cells) |
| central signoff run with the dual-edge cells in the Liberty | about 12 (7.2 measured without them) |
| central block pipe64, its own checks and signoff's routed check | 5, the budget of the block work |
| central set | about 39 |
| release characterisation, five cells | about 26 |
| release signoff run: arcs and logic of five cells, drawn checks, release faults | about 23 |
| release block | about 5 |
| whole release | about 93 |

The front-end check, 11 s for four cells in the two-core run of a0dadea, adds about 15 s for the five release cells, which leaves the estimate at about 93 minutes. The central set fits its 48 minutes. The whole release passes 60 minutes on two cores by about 33, 26 of its 93 minutes in the release characterisation and 23 in the release signoff run, whose arcs and logic checks are signoff's own. On eight cores the whole run took 0.50 of its two-core time on 7d95fce and 0.52 on a0dadea and afce9d6.

## Tools

The project needs `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending, and no release is cut while that list holds a row.

The build also uses Magic 8.3, Netgen, KLayout, ngspice 45, Icarus Verilog, Yosys, OpenROAD with the sky130hd platform of OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with tcltest, GNU make and patch, and the sky130A PDK under `$PDK_ROOT`. The Debian packages make, tcl8.6 and patch are installed by `.ci/run`. Every other tool is used where the machine has it, and every package named here was served.
