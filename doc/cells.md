# Cells

## Multi-bit flip-flops

pipit_mbdff2_1 and pipit_mbdff4_1 hold two and four rising-edge D flip-flops on one CLK pin. Each bit is the single-phase static flip-flop that the topology study chose (doc/power.md, Multi-bit bit): a clocked head pfet, foot nfet and tail nfet are its only clocked devices, and it has no clock inverter of its own. One driver makes ck from CLK for every bit through two inverters.

| pin | direction | |
|---|---|---|
| CLK | input | clock, rising edge |
| D0 to Dn-1 | input | data of bit 0 up, bit 0 on the left |
| Q0 to Qn-1 | output | |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | body | nwell and substrate, pipit_mbdff2_1 only |

pipit_mbdff2_1 has no taps and relies on the row's sky130_fd_sc_hd__tapvpwrvgnd_1, as the kit's cells do. Its subcircuit ports are in the kit's order (CLK D0 D1 VGND VNB VPB VPWR Q0 Q1), with every pfet body on VPB and every nfet body on VNB. pipit_mbdff4_1 keeps a column of well taps in its driver and has no VPB or VNB pin, which the template does not allow. It stays on signoff/pending as template:taps:pipit_mbdff4_1.

### Taps and latch-up

Under LU.2 and LU.3 every n diffusion must lie within 15 um of a p tap and every p diffusion within 15 um of an n tap. A cell without taps placed between two tap cells of a row is reached from both sides, so the widest tapless cell is 64 sites (29.44 um), the reach that the fourth review in *Design review of the architecture* (Review of the Liberty work and the template change) checked. pipit_mbdff4_1 is 79 sites. A copy of it drawn without its tap column at 78 sites failed LU.2 and LU.3 from x = 14.77 um to 21.08 um in signoff's drc, so a 4-bit cell without taps needs a narrower bit before it can drop them.

A block adds its own limit. The sky130hd platform's tap script (tapcell with a distance of 14) places sky130_fd_sc_hd__tapvpwrvgnd_1 every 27.6 um in the inner rows and every 13.8 um in the first and last rows, so a cell fits between two taps only when its width plus one tap cell (0.46 um) is at most that pitch.

| cell | width | needs a tap pitch of | inner rows (27.6 um) | first and last rows (13.8 um) |
|---|---|---|---|---|
| pipit_dedff_1 | 9.20 um | 9.66 um | fits | fits |
| pipit_dedffrb_1 | 11.04 um | 11.50 um | fits | fits |
| pipit_mbdff2_1 | 18.86 um | 19.32 um | fits | does not fit |
| pipit_mbdff4_1 | 36.34 um | 36.80 um | does not fit | does not fit |

Run: `make taps`, which runs the platform's tap script in OpenROAD on an empty 100 by 38 um core and reads the cell widths from lef/. No row of a block built with the platform's own tap script has room for pipit_mbdff4_1, with its taps or without them, and pipit_mbdff2_1 fits the inner rows only.

### Layout

layout/multibit.tcl draws a cell from slices that abut inside it, on the template of layout/lib.tcl. The bit slices lie in order from the left with the driver after the first half, so pipit_mbdff4_1 reads bit 0, bit 1, driver, bit 2, bit 3. A slice description gives its draw proc and the x extent of its n and p diffusion, and its width is the wider row with 0.135 um on each side, rounded up to whole sites. The cell script names the bit count and the two slices, and the generator refuses fewer than 2 or more than 4 bits. The driver slice comes with or without a tap column at its right edge, and the cell takes its body pins from that choice. The layers are diffusion and tap, poly, li1 and met1. Every diffusion reaches 0.25 um beyond each gate over the gate's whole width (poly.7 of the kit's rules) and stays 0.075 um from poly that is not a gate (poly.4), so where a 0.64 um p device and a 0.42 um one share a contact, their gates stand 0.325 um apart. That is why in_gate's p device and data_n's p contact sit 0.11 um right of their n parts, on a poly and an li step. `make feol-check` runs the kit's KLayout deck sky130A.lydrc with its front-end rules switched on (layout/feol_check.tcl) on every cell alone and fails on any item; signoff's drc runs the kit's sky130A_mr.drc, which has no poly.7, and Magic's DRC does not flag these cases. On the tree of 4b9998c the deck finds nothing in any of the four cells. Run once on signoff's abutment array of the same tree (`klayout -b -rd input=build/signoff/pipit-central/abutment/placed.gds` with the switched copy, outside `make test`), it also found nothing, where on 9b0dbb0 it had found 1146 poly.7 items; `make test` runs the deck on the cells alone, not on rows.

| slice | width | devices |
|---|---|---|
| single-phase bit | 18 sites (8.28 um) | 14 n, 9 p |
| driver, 2 p fingers on ck, no taps (pipit_mbdff2_1) | 5 sites (2.30 um) | 2 n, 3 p |
| driver, 3 p fingers on ck, tap column (pipit_mbdff4_1) | 7 sites (3.22 um) | 2 n, 4 p, 2 taps |

The bit puts its master latch, data inverter, head and foot on the left and its slave latch, tail and output on the right. Most columns line up an n gate and a p gate of the same net. The nets that cross the bit run on met1 tracks at 0.495, 0.85, 1.19, 1.87 and 2.225 um, and ck runs on one met1 track at 1.53 um across the whole cell. D sits on li1 at the track crossing x = 2.99 um, y = 0.85 um of its bit, and Q on li1 at x = 8.05 um, y = 0.85 um. The schematics are written by `make schematics` from study/bits/single_phase.spice. They differ from the study's composite in two ways, both from the layout: pipit_mbdff4_1's bodies sit on the rails because of its tap column, and it has a third 1 um p finger on ck. With the study's two fingers, the extracted pipit_mbdff4_1 reached 1.132 times the CLK to Q of dfxtp_1 (ck rising in 100 ps, `signoff run signoff/pipit.toml -D set=central`, tt_025C_1v80), over the 1.10 bound. With three it reaches 1.047.

### Against the kit

Four or two sky130_fd_sc_hd__dfxtp_1 beside one multi-bit cell. The areas are the cells' LEF sizes, which signoff prints as CELL.area_um2 from `signoff run signoff/pipit.toml -D set=central`; the kit's LEF gives dfxtp_1 as 7.36 by 2.72 um. CLK to Q and clock energy come from the clock_energy bench of `signoff run signoff/pipit.toml -D set=central` at tt_025C_1v80 with 50 ps clock edges, 5 fF on every Q, 100 MHz, every D held at 0 and at 1 and the worse value taken.

| pipit_mbdff4_1 | cell | 4 × dfxtp_1 | ratio |
|---|---|---|---|
| area | 98.85 um2 (24.71 um2 a bit) | 80.08 um2 (20.02 um2 a bit) | 1.234 |
| CLK to Q, slower of rise and fall | 332.5 ps | 317.5 ps | 1.047 |
| clock energy per bit | 24.11 fJ | 48.71 fJ | 0.495 |

| pipit_mbdff2_1 | cell | 2 × dfxtp_1 | ratio |
|---|---|---|---|
| area | 51.30 um2 (25.65 um2 a bit) | 40.04 um2 (20.02 um2 a bit) | 1.281 |
| CLK to Q, slower of rise and fall | 313.1 ps | 317.5 ps | 0.986 |
| clock energy per bit | 31.19 fJ | 48.71 fJ | 0.641 |

Both cells beat the kit on clock energy and lose on area. At ss_100C_1v60 (`make energy-corners`) the energy ratios are 0.4917 and 0.6415 and the CLK to Q ratios 0.9798 and 0.9255. pipit_mbdff4_1 meets the locked rows mbdff4_clock_energy_50ps, _1ns and _2ns (0.4951, 0.5013 and 0.4987 against 0.75) and mbdff4_clk_to_q (1.047 against 1.10).

### Where the energy goes

The study estimated pipit_mbdff4_1 at 0.345 on its schematic with the wiring rule, and the extracted cell reads 0.495. Most of the difference is the ck wire. The extraction gives ck 10.2 fF of wiring over the 36 um track, its stubs and its gates' poly, where the rule gives about 4 fF. About 5 fF of the 10.2 fF couples to the master, master_n and slave_n tracks that run beside ck at 0.2 um spacing. When the third ck finger was added (commit 3360fac), it raised the energy from 22.46 to 24.17 fJ a bit (clock_energy bench, tt_025C_1v80, 50 ps edges); the cell now reads 24.11 fJ. The rule was fitted on dfxtp_1, whose largest net has 8 terminals, and ck has 16, so the study listed this extrapolation as a weak point.

The stretch rows are missed: mbdff4_clock_energy_goal (0.30) at 0.4951, mbdff4_area_goal (64.06 um2) and mbdff2_area_goal (36.03 um2). signoff judges the area rows on the GDS bounding box, which takes in the nwell and rail overhangs (117.5 and 61.57 um2 in `signoff run signoff/pipit.toml -D set=central`), so they read higher than the LEF sizes in the tables.

### Liberty

lib/pipit__tt_025C_1v80.lib and lib/pipit__ss_100C_1v60.lib model pipit_mbdff2_1 and pipit_mbdff4_1. They are written by `make liberty` from our own ngspice runs on the netlists of `signoff extract`, with the kit's combined models, and are committed. `make test` writes the same files under build/lib/ and the central set's copies under build/lib/central/, which signoff reads, and signoff's rebuilt check holds the committed files to the rebuilt ones. The units, thresholds (50% for delay, 20 to 80% for slew, no slew derating), operating conditions, table templates and indices are the kit's. The delay index is that of the kit's dfxtp_1 at the same corner (CLK slew 0.01 to 1.5 ns, load 0.0005 to 0.162 pF), and the constraint index is 0.01, 0.5 and 1.5 ns. The figures of this section and of the timing against the kit below come from `make power` and `make kit-compare` on the tree of 5d432ac, at the corners each table names.

Each cell is written flat: pins D0 to Dn-1 and Q0 to Qn-1 as in the LEF, the Verilog and the schematic, and one ff group a bit, named IQ0 and up, in the order of the Q pins. We read four forms with placeholder tables (flat, a bundle with an ff_bank, a bundle of pin groups, and a bus):

| form | OpenSTA read_liberty | Yosys read_liberty -lib | signoff liberty and arcs | OpenROAD cluster_flops |
|---|---|---|---|---|
| flat, one ff a bit | no warning | ports CLK, D0, D1, Q0, Q1 | every pin and arc itemised | trays accepted |
| bundle, ff_bank | no warning | only CLK; the members are dropped without a message | as flat | trays accepted |
| bus D[1:0], ff_bank | no warning | input [1:0] D | D[0] is not a port of the netlist, and arcs cannot run | crashes (signal 11) |

Only the flat form is read the same way by every tool. Note that cluster_flops pairs each slot's D and Q by the order of the ff groups against the order of the Q pins, not by name, so the writer emits both in bit order. A trial with the ff groups reversed read cleanly everywhere and paired d[2] with q[0].

### Power and leakage

The Liberty carries internal power on CLK, every D and every Q, leakage_power in every reachable state and cell_leakage_power, the mean over the states. Energies are in pJ and leakage in nW, as in the kit. char/power.tcl and char/leakage.tcl write the decks, char/leak_check.tcl the separate DC run, and `make power` runs the power sum check, the two-deck comparison and the leakage comparison.

**Internal power.** Energy is supply charge over whole clock cycles times VDD, as the clock energy method counts it (doc/power.md), with leakage removed: the mean leakage power times the window. One transient a point of CLK slew by Q load, every Q loaded alike, on a 3 x 3 grid: the first, middle and last of the kit's dfxtp_1 index at that corner (tt: 0.01, 0.122 and 1.5 ns by 0.5, 9.0 and 162 fF; ss: 0.01, 0.224 and 5 ns by 0.5, 13.2 and 346 fF). The grid spans the timing tables' range but is coarser than their 7 x 7, to keep CI within its budget.

- CLK: the quiet cycle (every D held, every Q steady at 0), its rising half as rise_power and its falling half as fall_power, the mean over the three loads. The quiet cycle goes to CLK alone.
- Q: the cycle in which that bit alone switches, less the quiet cycle, less the load's C·VDD² where Q rises. D moves while CLK is low in that cycle, so the entry holds the master's flip.
- D: one D toggle with CLK held, in a window of its ramp and 1.5 ns. The two clock levels differ 3 to 20 times, so the writer gives two groups rather than the worse of them, `when : "!CLK"` (the master is open and flips, 37 to 40 fJ a move at tt on pipit_mbdff2_1) and `when : "CLK"` (1.8 to 13.8 fJ). A single group at the worse level would read that much too high for the states with CLK high, and signoff's arcs check compares a group without a `when` with every state it samples.

**Counted once.** The power sum check reads the written Liberty back and compares CLK plus every Q's entry with the simulated cycles in which every bit rises and every bit falls, at the middle grid point of each corner, within 5% (`make power`):

| cell | tt, every Q rising / falling | ss, every Q rising / falling |
|---|---|---|
| pipit_mbdff2_1 | -0.02% / +0.05% | -0.10% / +0.03% |
| pipit_mbdff4_1 | -0.26% / -0.08% | -0.16% / -0.01% |

A Q entry that still held the quiet cycle would read about n times the clock too high; the unit test power-sum-check-quiet-again holds that case. The clock is counted once for the outputs, but not for D: a power tool that adds D's `!CLK` entry for a D that moved while CLK was low, and Q's entry for the capture, counts the master's flip twice. `make power` prints that sum for one bit against its simulated cycle and holds it as a listed miss under study:power:data_counted_twice: 22 to 32% high at tt and ss. signoff's arcs check measures Q's energy with the master's flip in it, as our entry does.

**Two decks.** At tt, 50 ps clock edges (30 ps, 20 to 80%) and 5 fF, `make power` sets the Liberty against the clock energy method run on the same extracted cells:

| cell | Liberty quiet cycle a bit | method's internal energy a bit | Liberty CLK capacitance x VDD² a bit | method's pin energy a bit |
|---|---|---|---|---|
| pipit_mbdff2_1 | 27.92 fJ | 27.70 fJ (+0.81%) | 3.485 fJ | 3.492 fJ (-0.23%) |
| pipit_mbdff4_1 | 22.43 fJ | 22.36 fJ (+0.33%) | 1.742 fJ | 1.752 fJ (-0.60%) |

Each pair must agree within 3%. The clock energy a bit that `make energy` and the clock_energy bench print is internal plus pin; the Liberty's internal power holds no pin term, because a power tool adds C·VDD² from the pin capacitance itself.

**Leakage.** Every reachable state is listed from the function in char/cells.tcl: CLK, each D and each stored bit, 32 states for pipit_mbdff2_1 and 512 for pipit_mbdff4_1 (a reset cell drops the states that its asserted reset forbids, so pipit_dedffrb_1 has 12). Each state is an operating point with `.options gmin=1e-18` and reltol 1e-5, abstol 1e-15 and vntol 1e-8, one copy of the cell a DC sweep, every state in one ngspice process a cell and corner. Every storage node of every bit is set: master and master_n follow D where CLK is low and Q where it is high, slave and slave_n follow Q. A clamp holds each storage node at its level and a DC sweep releases it in four steps, each point starting from the one before, so the last point is the cell's own operating point with no clamp current. A state fails when a storage node or a Q ends more than 10% of VDD from the rail its state gives it, or the supply draws more than 1 nA a bit. The power is what the supply and every input source at VDD deliver.

The separate DC run (char/leak_check.tcl) reaches each state another way: no clamp, no `.nodeset`, no `.ic`. The cell is clocked once with every D at the stored bit, takes the state's CLK and D, and after a quiet 1 ms (gear integration) the supply current at the end is the state's leakage. Over all 544 states at tt the largest difference is 0.032% (pipit_mbdff4_1, !CLK&D0&!D1&D2&D3&!Q0&Q1&!Q2&!Q3, 67.52 against 67.50 pW), against a limit of 2% (`make power` on the tree of 5d432ac). The fault leakage_no_gmin removes the gmin line from the leakage deck, and signoff's faults check expects the comparison to fail: on a copy of 5d432ac with the patch applied, `make build/dc/compare_mbdff2.txt` gives a largest difference on pipit_mbdff2_1 at tt of 438% (96.73 against 17.96 pW). signoff's own arcs check, in `signoff run signoff/pipit.toml -D set=central` on the same tree, put three leakage states of each cell and corner within 0.5% of the Liberty at its gmin of 1e-15 (for example 33.14 pW against 33.29 pW for pipit_mbdff4_1 at tt).

**Against the kit.** From the Liberty files, leakage a bit, the mean and the worst state, and internal energy at 30 ps and 5 fF, a bit for the clock and a transition for Q (`make kit-compare`):

| corner, figure | pipit_mbdff2_1 | pipit_mbdff4_1 | dfxtp_1, kit's Liberty | dfxtp_1, our DC run |
|---|---|---|---|---|
| tt, leakage mean a bit | 14.64 pW | 13.93 pW | 8.439 pW | 15.23 pW |
| tt, leakage worst state a bit | 19.23 pW | 18.50 pW | 9.23 pW | 20.45 pW |
| tt, clock energy a bit | 27.92 fJ | 22.43 fJ | 40.17 fJ | - |
| tt, Q energy a transition | 76.69 fJ | 76.98 fJ | 19.45 fJ | - |
| ss, leakage mean a bit | 34.66 pW | 32.43 pW | 14650 pW | 28.06 pW |
| ss, leakage worst state a bit | 39.10 pW | 37.24 pW | 17670 pW | 30.29 pW |
| ss, clock energy a bit | 22.09 fJ | 17.62 fJ | 31.95 fJ | - |
| ss, Q energy a transition | 65.54 fJ | 65.71 fJ | 15.75 fJ | - |

The last column is the separate DC run on the extracted dfxtp_1 (`make kit-compare`), which needs no storage nodes. Against it our mean leakage a bit is about equal at tt (0.91 to 0.96 of it) and 1.16 to 1.24 times at ss. Against the kit's Liberty it is 1.65 to 1.73 times at tt and 1/450 to 1/420 at ss, where the kit's figure is about 520 times our DC run on its extracted layout.

The clock costs 0.55 to 0.70 of dfxtp_1's a bit, but our Q entry is about four times the kit's, because the single-phase bit's master flips with D and its Q entry holds that flip. These figures give no break-even activity, because the kit's Q entry does not hold dfxtp_1's master flip and comes from another extraction and simulator.

cluster_flops prices our cells by the leakage a bit against dfxtp_1's Liberty, 1.65 to 1.73 times at tt, above the 0.8 where the placeholder runs began to map, and with these Liberty files it maps nothing (Flop clustering, below).

### Characterisation

The characteriser is char/characterise.tcl (the search engine and deck writer), char/tables.tcl (the families) and char/liberty.tcl (the writer), driven by char/char.tcl. char/cells.tcl describes every cell once (pins, bits, capturing edges, reset, set, body pins and storage nodes), and the deck writers, the Liberty writer, the Verilog writer and the clock energy method read it. Each part of each cell at each corner is one ngspice process on one thread in its own folder under build/char/, and `make characterise` runs one part a core. Every deck includes build/models/PROCESS.spice, the cut of the combined library that char/models.tcl writes, which loads in about 0.2 s where the whole library took 5 to 7 s. Inputs are straight ramps whose 20 to 80% time is the table's slew.

| part | method | transients, pipit_mbdff4_1 at tt |
|---|---|---|
| delay | one transient a point of the 7 x 7 grid: every D is 1 at the first rising edge and 0 at the second, 1 ns or the load's settling time apart, every Q carries the point's load, and every bit's rise and fall come from the same run; the largest time step grows with the load from 5 to 20 ps | 49 |
| constraint, one part for each of setup and hold with D rising and falling | a search on each bit's D offset within -1.5 to 2 ns, every bit of the copy in the same transient with its own offset, the nine points of the 3 x 3 grid in order in one session, time steps of 20 ps at most | 72 to 80 |
| pulse, one part for each of the CLK high and low phase | the same search on the pulse width, 50% to 50%, within a 3 ns bracket from half the clock ramp, at the three constraint slews, every bit judged together, time steps of 60 ps at most | 32 to 38 |
| capacitance | charge over swing on CLK and on every D at 0.0231 ns, rise and fall; each D moves at both clock levels and the larger charge is taken | 1 |
| leakage | one DC sweep a state, one copy a sweep, at reltol 1e-5, abstol 1e-15 and vntol 1e-8 | 512 sweeps |
| power | whole clock cycles on the 3 x 3 grid, smallest time step 10 ps | 12 |

A search passes where every judged Q takes its new value, stays within 10% of the swing of it to the end of the window, and crosses 50% no later than 1.1 times its CLK to Q with D settled long before. The constraint is the least passing offset, to 1/2048 of the bracket (1.709 ps for constraints, 1.465 ps for pulse widths). The window closes 2 ns after the last transition of each step. KLU gave byte-identical figures on these one-copy decks and took 2 to 3% longer (three runs each of the setup part with D falling of pipit_mbdff4_1 at tt and the CLK low pulse part at ss, on one core), so the searches keep ngspice's default solver. Q carries 5 fF in the searches. The stored nodes (master, master_n, slave and slave_n of every bit) are held by `.ic` through the operating point, because a `.nodeset` that disagreed with D left the slave latch of pipit_mbdff2_1 at its metastable point (Q at 1.07 V).

With a slow clock edge, CLK to Q climbs steeply with the offset near a setup or hold limit, and a transient that takes long time steps there reads a late capture as in time. The constraint transients therefore step 20 ps at most, and the pulse transients 60 ps. Runs with finer steps on the tree of 5d432ac, set against its committed entries of both cells at both corners, each held within 5% or 2 ps:

| run | largest step | entries | unchanged | one resolution step | two or more | largest move |
|---|---|---|---|---|---|---|
| `make step-halved`, every constraint part | 10 ps | 432 | 271 | 159 | 2 | 3.42 ps |
| `make converged-check`, six points at the 1.5 ns CLK slew, each searched from the bracket's ends | 5 ps | 18 | 9 | 8 | 1 | 3.42 ps |
| every constraint part, `tclsh char/char.tcl family CELL CORNER constraint_KIND_SENSE FOLDER 5` | 5 ps | 432 | 255 | 167 | 10 | 3.42 ps |
| every pulse part, `tclsh char/char.tcl family CELL CORNER pulse_PHASE FOLDER 10` | 10 ps | 24 | 6 | 4 | 14 | 8.79 ps (0.83%) |

Every entry holds its bound. A resolution step is 1.709 ps for constraints and 1.465 ps for pulse widths.

The searches run in one ngspice session a part, which Tcl drives a step at a time through a pipe, so each step can follow the verdicts before it:

- The reference step, with D settled long before the edge, runs once for each clock slew and gives each bit's CLK to Q.
- The first point of a table tries both ends of the bracket and halves it eleven times.
- Every later point starts from the limit predicted by its neighbours (the point before it in the first row or column, else the neighbour in its row plus the change between the two neighbours of the row before). It tries the prediction, then steps away from it against the verdict by 27.3 ps, doubling each step and clamped to the bracket, until the verdict changes, and halves the last step down to 1.709 ps. A limit within 27.3 ps of its prediction takes 6 steps and one within 82 ps takes 8. A search that has not found a change of verdict after 7 steps, or that reaches the end of the bracket without one, fails the part. In `make characterise` of 5d432ac, as in that of db2cafe, of the 144 searches that started from a prediction, 71 took 6 steps, 18 took 8 and 55 took 10 to 14: 45 at the first row or column of a constraint table, where neighbouring entries differ by up to 390 ps, and 10 at a later slew of a pulse width. Every inner point of a constraint table took 6 or 8; the 24 first points took 13 each. The searches past 8 steps stand on signoff/pending as study:char:search_steps.

Every step echoes its offset, its window and the raw measures and verdict of each judged bit. The reader checks each step's margins and verdicts as it goes and, at the end of each point, replays the whole search from the echoes: each offset must be the one the search rule gives after the verdicts before it, and the search must end exactly when the rule says it is done. A missing, garbled or inconsistent echo, an error on ngspice's stderr, an ngspice that ends early and a transient count that differs from the steps run all fail the part.

`make compare-liberty OLD=tests/cases/liberty_a049a66` compares the committed Liberty with that of commit a049a66, the last one written by eleven bisections on four copies a deck with the whole model library and 60 ps steps in every search transient, entry by entry. It fails past 1% or 1 ps for delays and slews, 1% for energies, leakage and capacitances, and 5% or 15 ps for constraints and pulse widths. The largest changes of the Liberty now committed:

| table kind | entries a corner | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| delay | 588 | 0.47 ps (0.16%) | 11.4 ps (0.53%) |
| slew | 588 | 0.10 ps (0.13%) | 0.16 ps (0.16%) |
| constraint | 216 | 27.34 ps (5.1%), up to 7.7%, past the bound at 10 entries | 18.8 ps (3.1%) |
| pulse width | 12 | 10.25 ps (1.6%) | 9.15 ps (0.87%) |
| energy | 192 | 0.135 fJ (7.9%), past the bound at 18 entries | 0.117 fJ (9.3%), past the bound at 18 entries |
| leakage | 546 | 0.011% | 0.61% |
| capacitance | 24 | 0.011 fF (0.33%) | 0.011 fF (0.34%) |

The comparison fails at both corners (`make compare-liberty OLD=tests/cases/liberty_a049a66` on the tree of 5d432ac; the constraint row at tt reads the whole list of entries past the bound, of which the command prints the first 20 problems). The energies past the bound are the rising internal power of every D while CLK is high, 0.11 to 0.14 fJ (3.9 to 9.3%) higher: 5d432ac drew the master's 0.64 um p devices with 0.25 um of diffusion beyond each gate (Layout, above), which adds junction capacitance on the master's nodes. The ten constraint entries past the bound are at tt: both bits of pipit_mbdff2_1 in setup with D rising at the 0.5 ns clock slew and data slews of 0.5 and 1.5 ns (333.7 to 354.2 and 371.3 to 391.8 ps) and in hold with D falling at 1.5 ns slews (-534.4 to -507.1 ps), and the four bits of pipit_mbdff4_1 in setup with D rising at the 1.5 ns clock slew and the 0.01 ns data slew (200.4 to 215.8 ps). In each the committed entry is the larger setup or the less negative hold, and the 10 ps run above holds it within its bound, so a049a66's 60 ps steps account for the constraints, and the layout for the rest.

`make repeatability` runs the four constraint parts of both cells at tt with the largest time step of the search transients at 19, 20 and 21 ps and prints the spread of each figure over the three runs:

| part | pipit_mbdff2_1, moved of 18, largest | pipit_mbdff4_1, moved of 36, largest |
|---|---|---|
| setup, D rising | 5, 3.42 ps | 12, 1.71 ps |
| setup, D falling | 6, 1.71 ps | 12, 1.71 ps |
| hold, D rising | 6, 1.71 ps | 10, 1.71 ps |
| hold, D falling | 5, 1.71 ps | 17, 1.71 ps |

So on the tree of 5d432ac, 73 of the 216 constraints move when the step limit moves by 1 ps, each by one resolution step but one of pipit_mbdff2_1 (setup with D rising at 0.01 ns CLK and 1.5 ns D slews), which moves by two.

In `signoff run signoff/pipit.toml -D set=central` on the tree of 5d432ac every liberty and arcs item of pipit_mbdff2_1 and pipit_mbdff4_1 passes at both corners. Its delays and slews agree with the tables within 0.5%, for example CLK to Q0 fall of pipit_mbdff4_1 at tt, 10 ps and 162 fF, 843.6 ps in the table against 844.1 to 844.3 ps in signoff's ngspice.

### Timing against the kit

Per bit, slowest bit, against sky130_fd_sc_hd__dfxtp_1 in the kit's own Liberty: CLK to Q at 0.0231 ns CLK slew and 0.0034 pF, setup, hold and pulse width at 0.01 ns slews, and setup plus CLK to Q with the Q edge of the same sense as D.

| tt_025C_1v80 | pipit_mbdff2_1 | pipit_mbdff4_1 | dfxtp_1 |
|---|---|---|---|
| CLK to Q, rise / fall | 264.2 / 301.3 ps | 285.6 / 320.7 ps | 296.0 / 286.1 ps |
| setup, D rise / fall | 376.5 / 195.3 ps | 357.7 / 185.1 ps | 50.8 / 103.3 ps |
| hold, D rise / fall | -238.8 / -114.0 ps | -228.5 / -103.8 ps | -28.5 / -46.8 ps |
| min pulse width, CLK high / low | 103.1 / 579.2 ps | 106.0 / 640.7 ps | 168.7 / 208.2 ps |
| setup plus CLK to Q, D rise / fall | 640.6 / 496.7 ps | 643.3 / 505.8 ps | 346.8 / 389.4 ps |

| ss_100C_1v60 | pipit_mbdff2_1 | pipit_mbdff4_1 | dfxtp_1 |
|---|---|---|---|
| CLK to Q, rise / fall | 461.2 / 481.6 ps | 492.9 / 510.4 ps | 623.6 / 568.4 ps |
| setup, D rise / fall | 684.1 / 337.2 ps | 658.4 / 321.8 ps | 122.8 / 260.2 ps |
| hold, D rise / fall | -455.8 / -252.4 ps | -440.4 / -233.6 ps | -67.6 / -96.9 ps |
| min pulse width, CLK high / low | 196.8 / 1015.7 ps | 189.5 / 1109.4 ps | 375.2 / 454.3 ps |
| setup plus CLK to Q, D rise / fall | 1145.3 / 818.8 ps | 1151.3 / 832.2 ps | 746.4 / 828.6 ps |

Run: `make kit-compare`, which reads lib/ and the kit's Liberty of each corner.

The single-phase bit writes its master only while CLK is low, through a pfet head in series with the data pfets, so writing a 1 needs about 360 ps at tt where dfxtp_1 needs 51 ps, and the low phase of the clock must last 579 to 641 ps. Its holds are negative by a wide margin. Setup plus CLK to Q is 1.85 times dfxtp_1's with D rising at tt, so the cells lose on delay what they gain on clock energy. The locked row mbdff4_d_to_q measures the same sum on both extracted cells in one bench (signoff's timing bench: setup where CLK to Q grows by 10%, 0.01 ns slews, 5 fF, slowest bit, worse D sense) and reads 1.738 against its bound of 1.25 (`signoff run signoff/pipit.toml -D set=central` on the tree of 5d432ac, tt): 654.6 ps with D rising against 376.6 ps for dfxtp_1. The Liberty gives the same sum for pipit_mbdff4_1 as 643.3 ps at 0.0231 ns and 3.4 fF, within 2% of the bench at 0.01 ns and 5 fF. The miss stands on signoff/pending as pipit:spec:mbdff4_d_to_q.

### Second simulation

The extracted dfxtp_1 goes through the same code at one point of each family (`make kit-compare`, tt_025C_1v80), beside the kit's own Liberty at that point. The kit's tables come from another extraction and another simulator, so they are compared and never gated.

| figure | our code | kit's Liberty | ratio |
|---|---|---|---|
| CLK to Q rise / fall, 0.0231 ns, 0.0034 pF | 301.3 / 308.0 ps | 296.0 / 286.1 ps | 1.018 / 1.077 |
| Q transition rise / fall | 53.92 / 30.97 ps | 47.48 / 30.44 ps | 1.136 / 1.018 |
| setup D rise / fall, 0.01 ns | 67.14 / 108.2 ps | 50.83 / 103.3 ps | 1.321 / 1.047 |
| hold D rise / fall, 0.01 ns | -30.27 / -35.4 ps | -28.52 / -46.83 ps | 1.062 / 0.756 |
| min pulse width high / low, 0.01 ns | 166.1 / 192.4 ps | 168.7 / 208.2 ps | 0.985 / 0.924 |
| CLK capacitance rise / fall | 2.033 / 2.036 fF | 1.877 / 1.712 fF | 1.083 / 1.189 |
| D capacitance rise / fall | 1.822 / 1.829 fF | 1.674 / 1.681 fF | 1.088 / 1.088 |

Every figure has the kit's sign and lies within 0.75 to 1.33 of it, so a factor of 2 or a swapped edge would show. The largest differences are the setup with D rising, 16.3 ps more than the kit's, and the hold with D falling, 11.4 ps less negative.

### Verilog models

verilog/pipit_mbdff2_1.v and verilog/pipit_mbdff4_1.v are written by `make verilog` (char/verilog.tcl) from lib/pipit__tt_025C_1v80.lib. Their specify blocks give each bit's CLK to Q rise and fall at 0.0231 ns and 0.0034 pF, `$setuphold` for each D edge at 0.01 ns slews (negative holds as they stand), and `$width` for both clock phases at 0.01 ns. Every value is a table entry and the writer checks that it lies inside its table's range. Yosys refuses `$width` under `read_verilog -specify`, so those two lines sit under `ifndef YOSYS`.

### Flop clustering

block/cluster_trial.tcl places eight sky130_fd_sc_hd__dfxtp_1 on one clock in OpenROAD with the sky130hd platform, adds our LEF and Liberty, and runs `cluster_flops`. With the Liberty before leakage was written (commit 596ec41) it warned GPL-0327 (no leakage found) for both cells, priced them at zero leakage, and mapped the eight flip-flops onto four pipit_mbdff2_1 and two pipit_mbdff4_1, four of the six trays holding a single bit. Every slot paired its D and Q correctly. cluster_flops prices a tray by its leakage per bit against the single flip-flop's, not by area, so that choice said nothing. With placeholder Liberty files (dfxtp_1's tables, leakage per bit scaled) it mapped nothing at 0.9 of dfxtp_1's leakage per bit, half the flip-flops at 0.8, and all eight onto four pipit_mbdff2_1 at 0.7. Run: `make cluster-trial`, not part of `make test`. With the Liberty that now carries leakage (lib/pipit__tt_025C_1v80.lib, 29.28 pW for pipit_mbdff2_1 and 55.71 pW for pipit_mbdff4_1) the same trial found both trays, priced them at those figures, and kept all eight dfxtp_1 ("Sizes used: 1-bit: 8"). The kit's Liberty gives dfxtp_1 8.439 pW, where our DC run on its extracted layout gives 15.24 pW at tt (Power and leakage, above), so the tool weighs our trays against a figure about half its layout's.

## Dual-edge flip-flops

pipit_dedff_1 and pipit_dedffrb_1 capture D at both edges of CLK. Each holds two latches of opposite phase on D and a clocked 2:1 multiplexer onto node m, which drives Q through an inverter. Latch A is transparent while CLK is low and latch B while CLK is high, and the multiplexer always passes the latch that is holding. A clock inverter pair makes clkn and clkp for both latches and the multiplexer.

pipit_dedffrb_1 adds an active-low asynchronous RESET_B. The forward inverter of each latch is a NAND2 of the latch node and RESET_B, so RESET_B low drives an and bn high, m high and Q low at either clock level. The holding latch is cleared through its own clocked feedback, which then drives its node low. The transparent latch still follows D behind its NAND, and the multiplexer does not select it. When RESET_B rises, Q stays low until the next clock edge, which captures D as usual.

| pin | direction | |
|---|---|---|
| CLK | input | clock, both edges |
| D | input | data |
| RESET_B | input | asynchronous reset, active low (pipit_dedffrb_1) |
| Q | output | |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | body | nwell and substrate |

The subcircuit ports are in the kit's order: CLK D VGND VNB VPB VPWR Q, and CLK D RESET_B VGND VNB VPB VPWR Q as in sky130_fd_sc_hd__dfrtp_1.

### Layout

Both cells carry no taps and rely on the row's sky130_fd_sc_hd__tapvpwrvgnd_1, as the kit's cells do. layout/dual_edge.tcl holds their common rows and the parts both draw the same way: the clock inverter pair at the left edge, the output inverter at the right edge, a node contacted in both rows and joined on li1, and a split gate pair. In a split pair the nfet of one column and the pfet of the next share a clock, so one poly line steps across between them.

pipit_dedff_1 is 20 sites (9.20 um). Its n and p rows run one unbroken chain from D through latch A, the multiplexer and latch B back to D, with every gate column shared by an nfet and a pfet. The clock inverters sit on the left and the output stage on the right.

pipit_dedffrb_1 is 24 sites (11.04 um). The NAND's pull-ups are in parallel and its pull-downs in series, so the p row cannot follow the n row one to one:

| row | left to right (a bar is a diffusion break) |
|---|---|
| n | D, tgA, a, fbcA, fba_n, fbdA, VGND, nandA, sa, rstA, an, muxA, m, muxB, bn, rstB, sb, nandB, VGND, fbdB, fbb_n, fbcB, b, tgB, D |
| p | D, tgA, a, fbcA, fba_p, fbdA, VPWR \| an, nandA, VPWR, rstA, an, muxA, m, muxB, bn, rstB, VPWR, nandB, bn \| VPWR, fbdB, fbb_p, fbcB, b, tgB, D |

The twelve gate columns line up between the rows, and the split pairs are those of pipit_dedff_1. The two breaks cost about 0.5 um each. RESET_B reaches both reset gates on a met1 wire of about 2 um at y = 0.45 um, under the multiplexer, and its pin is on li1 at x = 4.83 um, y = 0.51 um. D runs on one met1 track at y = 2.225 um, where pipit_dedff_1 uses two. Q sits on li1 at x = 10.81 um.

The reset devices and the breaks lie inside the clocked span, so both clock tracks are about 1.9 um longer than in pipit_dedff_1. The extraction (`signoff extract signoff/pipit.toml CELL`) gives clkn 3.85 fF against 3.66 fF and clkp 3.73 fF against 3.33 fF, summed over every capacitor on the net, and RESET_B couples 0.31 fF to clkn, mostly through its poly and contact pads under the clkn track. The chain and the output stage stand at minimum spacing, so a further device in that stretch would take a 25th site.

### Against the kit

The kit has no dual-edge flip-flop. A dual-edge cell at 100 MHz captures as many bits as a rising-edge flip-flop at 200 MHz, so pipit_dedff_1 is compared with sky130_fd_sc_hd__dfxtp_1 and pipit_dedffrb_1 with sky130_fd_sc_hd__dfrtp_1, each at twice the clock rate. Both kit cells are extracted from their own layouts by `signoff extract`, as ours are. The areas are the cells' LEF sizes, which signoff prints as CELL.area_um2 (`signoff run signoff/pipit.toml -D set=central`); the kit's LEF gives dfxtp_1 as 7.36 by 2.72 um and dfrtp_1 as 9.20 by 2.72 um. CLK to Q and clock energy per captured bit come from the clock_energy bench of `signoff run signoff/pipit.toml -D set=central` at tt_025C_1v80 with 50 ps clock edges and 5 fF on Q, every D held at 0 and at 1 and the worse value taken.

| pipit_dedff_1 | cell | dfxtp_1 | ratio |
|---|---|---|---|
| area | 25.02 um2 | 20.02 um2 | 1.250 |
| CLK to Q, slower of rise and fall | 467.9 ps | 317.5 ps | 1.474 |
| clock energy per captured bit | 26.90 fJ | 48.71 fJ | 0.553 |

| pipit_dedffrb_1 | cell | dfrtp_1 | ratio |
|---|---|---|---|
| area | 30.03 um2 | 25.02 um2 | 1.200 |
| CLK to Q, slower of rise and fall | 481.5 ps | 387.9 ps | 1.241 |
| clock energy per captured bit | 27.93 fJ | 49.91 fJ | 0.560 |

Both cells beat the kit on clock energy and lose on area and CLK to Q. At ss_100C_1v60 (`make energy-corners`) the energy ratios are 0.548 and 0.555 and the CLK to Q ratios 1.620 and 1.339. The falling Q is the slower edge of both cells. The comparison counts no setup time yet, which comes with the characteriser. Hold is below, and it is where the dual-edge cells lose most to the kit.

### Reset timing

`make reset` measures pipit_dedffrb_1 on its extracted netlist at tt_025C_1v80 and ss_100C_1v60 (dual_edge/reset.tcl), with 5 fF on Q and straight input ramps whose transition is given from 20 to 80%. The searches move one edge of RESET_B by bisection to 2 ps and report the upper end of the final bracket.

| figure | definition |
|---|---|
| RESET_B to Q | 50% of RESET_B falling to 50% of Q falling, with a stored 1 |
| Q fall transition | 80% to 20% of VDD on Q |
| minimum pulse | the least width of RESET_B low, between its 50% points, after which Q lies within 10% of VDD of 0 and stays there for the next half period |
| recovery | the least time from RESET_B rising to the clock edge (50% to 50%) at which that edge still stores D = 1, with CLK to Q at most 1.1 times its value with RESET_B released 3 ns before; negative where RESET_B may rise after the edge |
| removal | the least time from the clock edge to RESET_B rising at which Q stays within 10% of VDD of 0 through the edge |

Recovery and removal are searched at both clock edges over the 3 x 3 grid of clock and RESET_B transitions (0.01, 0.5 and 1.5 ns). The kit's figures in the last column are read from its own Liberty for dfrtp_1 at tt, which comes from another extraction and simulator, so they stand beside ours and are not compared.

| figure | tt | ss | dfrtp_1 Liberty, tt |
|---|---|---|---|
| RESET_B to Q, 0.01 ns, CLK low / high | 295.2 / 290.8 ps | 533.8 / 524.8 ps | |
| Q fall transition, 0.01 ns, CLK low / high | 76.9 / 77.1 ps | 108.6 / 108.9 ps | |
| RESET_B to Q, 1.5 ns, CLK low / high | 887.4 / 883.4 ps | 1265 / 1257 ps | |
| minimum pulse, RESET_B at 0.01 / 0.5 / 1.5 ns | 196 / 631 / 1548 ps | 327 / 771 / 1755 ps | 181 / 833 / 2500 ps |
| recovery, worst over the grid, rising / falling edge | 107.4 / 107.4 ps | 253.9 / 302.7 ps | 169 ps, rising |
| removal, worst over the grid, rising / falling edge | 433.6 / 742.2 ps | 988.3 / 1041 ps | 937 ps, rising |

Run: `make reset`. The two clock levels differ by less than 2% in every figure. Recovery is negative at fast RESET_B transitions: with 0.01 ns clock and RESET_B edges at tt, RESET_B may rise up to 171.9 ps after the rising edge and the edge still stores D. Removal at the falling edge with 1.5 ns clock edges is the longest window, 742 ps at tt.

dual_edge/reset_check.sp is a separate static deck, with its own sources and measures on a 2 ps grid, that takes one point of each figure at tt. RESET_B to Q and the Q transition at CLK high must agree with the bench within 5% or 2 ps. The minimum pulse at CLK low, recovery at the rising edge, removal at the falling edge (all at 0.01 ns), and two holds of pipit_dedff_1 with 1.5 ns clock and 0.01 ns D edges (the standing race at the rising edge and the switching race at the falling edge, D falling) must work 5% or 5 ps past the reported value and fail 30% or 10 ps short of it, so a value off by a factor of 2 either way fails. `make reset` fails when they disagree. In its last run the deck read the same 290.8 ps and 77.14 ps as the bench, and every trial went the way the bench predicts. The bench takes RESET_B to Q and the transition from a reference transient on a 2 ps grid, because the 60 ps grid of its search steps read the Q fall transition 10% slow (85.03 against 77.14 ps). tests/faults/reset_transition_coarse.patch puts that reference back on the coarse grid, and signoff's faults check expects the check deck to catch it. The fault runs `make build/reset/reset_check_to_q.txt`, which runs the reset search's pulse batch at 0.01 ns alone (14 transients) and then the deck's RESET_B to Q block alone, each block of the deck carrying its point's tag. It reads the transition as 85.03 against 77.14 ps and fails, and on the clean tree it reads 290.8 and 77.14 ps like the whole check.

### Hold on both edges

A dual-edge cell has a hold at each clock edge, and two races matter at each. In the switching race D takes a new value well before the edge, so Q changes, and D returns to the old value a hold time after the edge. It fails where the capture fails, CLK to Q grows by more than 10%, or Q moves back by more than 10% of VDD. In the standing race D at the edge equals the stored Q and changes a hold time after it, so Q must not move. At each edge the opening latch and the multiplexer switch on the same clock phases, so a late D change can reach Q through the opening latch while the multiplexer still selects it. The standing race fails where Q moves by more than 10% of VDD before the next edge.

`make reset` searches both races with D rising and falling, at both edges and over the 3 x 3 grid of clock and D transitions (0.01, 0.5 and 1.5 ns), for both cells at tt and ss (dual_edge/hold.tcl). Hold is the least offset from 50% of CLK to 50% of D at which the race passes, negative before the edge, to 2 ps. Q carries 5 fF and is watched for 5.5 ns from the start of the clock ramp.

| cell | corner | rising edge, switching / standing | falling edge, switching / standing | worst |
|---|---|---|---|---|
| pipit_dedff_1 | tt_025C_1v80 | 576.2 / 210.9 ps | 773.4 / 752.0 ps | 773.4 ps |
| pipit_dedff_1 | ss_100C_1v60 | 822.3 / 562.5 ps | 1082 / 1025 ps | 1082 ps |
| pipit_dedffrb_1 | tt_025C_1v80 | 562.5 / 187.5 ps | 763.7 / 738.3 ps | 763.7 ps |
| pipit_dedffrb_1 | ss_100C_1v60 | 765.6 / 521.5 ps | 1064 / 1002 ps | 1064 ps |

Run: `make reset`, worst over the grid and both D senses. Every one of the 288 searches found a hold, so no grid point is a miss.

The standing race never needs more hold than the switching race at the same edge, grid point and D sense (0 of 144 pairs), so the multiplexer's overlap is not what limits these cells. The holds themselves are large. The worst points are slow data at fast clock edges on the rising edge (576.2 ps for pipit_dedff_1 at tt with 0.01 ns CLK and 1.5 ns D, D rising after the edge) and slow clock edges on the falling edge (773.4 ps with 1.5 ns CLK and 0.01 ns D). The kit's Liberty gives dfxtp_1 a worst hold of 141 ps over the same grid at tt, so a block that clocks these cells with slow edges, or feeds them slow data, must pad its hold paths more than it would for the kit's flip-flop.
