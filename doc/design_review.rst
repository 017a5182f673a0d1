Design review
=============

pipit-flops adds multi-bit and dual-edge flip-flops to sky130_fd_sc_hd, so
that a register bank draws less energy from the clock tree. The plan is
*pipit-flops architecture*, and *Design review of the architecture* looked at
it before any design work. That review worked concrete cases through the plan
for ordinary operation, for limits and errors, and for the budgets. It ran
small ngspice, Yosys and OpenSTA cases where that settled a point and found
nine distinct faults, R1 to R9. Every fix is now part of the architecture.

At this issue the tree contains:

- the Magic template procs (``layout/lib.tcl``)
- pipit_dedff_1 and pipit_dedffrb_1, with their schematics
  (``cells/CELL.spice``), layouts (``layout/CELL.tcl`` on the shared rows of
  ``layout/dual_edge.tcl``), LEF and Verilog models
- pipit_mbdff2_1 and pipit_mbdff4_1, drawn by the slice generator
  ``layout/multibit.tcl``, with their schematics, LEF and Verilog models.
  pipit_mbdff2_1 has no taps and carries VPB and VNB; pipit_mbdff4_1 keeps
  a tap column in its driver
- ``make taps``, which runs the sky130hd platform's tap script in OpenROAD
  and lists which cells fit between its taps
- ``signoff/pipit.toml``, named ``pipit-$set`` with ``set = "central"``
- a Makefile whose ``build/gds/CELL.gds`` target stops before extraction
- ``.ci/run``, which calls ``make test``
- the planted faults ``tests/faults/dedff_dropped_inversion.patch`` and
  ``tests/faults/mbdff2_swapped_bits.patch``
- the clock energy method in ``energy/`` with its anchor, cross-check and
  reference inverter (``make energy``, described in the clock energy notes),
  signoff's clock_energy bench, the same measurement at tt and ss outside
  ``make test`` (``make energy-corners``) and the three energy faults
- the reset and hold benches (``make reset``) on the extracted dual-edge
  cells, with their check deck ``dual_edge/reset_check.sp``
- the topology study (``make study``) in ``study/``, outside ``make test``:
  the wiring rule, its controls, the two candidate bits in ``study/bits/``,
  the committed report of its choice ``study/choice.txt`` and the schematics
  of pipit_mbdff2_1 and pipit_mbdff4_1 written from the chosen bit, which
  ``make check-schematics`` checks against that report in ``make test``
- the characteriser (``char/characterise.tcl``, ``char/tables.tcl``) and
  the Liberty and Verilog writers, which make ``lib/pipit__CORNER.lib`` for
  pipit_mbdff2_1 and pipit_mbdff4_1 at tt and ss and their specify blocks,
  with the timing bench of the locked row mbdff4_d_to_q and the second
  simulation of dfxtp_1 (``make kit-compare``)
- internal power and leakage in that Liberty (``char/power.tcl``,
  ``char/leakage.tcl``), with the separate DC run of every leakage state
  (``char/leak_check.tcl``), the power sum check and the two-deck comparison
  (``make power``) and the fault ``leakage_no_gmin``
- the kit's KLayout deck with its front-end rules on every cell
  (``make feol-check``, ``layout/feol_check.tcl``) and the fault
  ``mbdff_short_diffusion``.

The Liberty of the dual-edge cells, the
routed block pipe64 and the other cells are not built. Rows on
``signoff/pending`` carry what the central run cannot judge yet: the liberty
and arcs items of the dual-edge cells, the routed check (no block) and the
miss of mbdff4_d_to_q. There is no release cell yet, so the release run does
not start.

Findings R1 to R9
-----------------

Every figure in this table is the review's own measurement or estimate, not a
run of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four dfxtp_1 bits sharing one clock driver cost 0.72 to 0.76 of
       dfxtp_1 per bit in the review's measurement, and only with a driver
       that doubles CLK to Q.
     - high
     - The multi-bit bit has at most four clocked gates (an unclocked stacked
       keeper or a single-phase static flop). A schematic study chooses it
       before any layout.
     - ``make study`` (the single-phase bit was chosen at 0.35 of dfxtp_1),
       then the locked mbdff4_clock_energy rows on the extracted
       pipit_mbdff4_1, met at 0.495 to 0.501 with CLK to Q at 1.047
   * - R2
     - The review counted about 11,300 search transients for nine cells, about
       79 minutes on 2 cores against 20 planned.
     - high
     - Every bit runs in one transient. Secant searches of at most 6 steps to
       2 ps start from the neighbouring point. Leakage states are batched per
       deck, processes are few, and every family prints its count and time.
       The budget is redone from a measured 2-core run.
     - ``make characterise``, which prints every family's transients and wall
       time; its first run under ``taskset -c 0,1`` and the budget per step
       are in the README. The searches are bisections of 12 steps, not
       secant searches of 6, and start from a fixed bracket, not from the
       neighbouring point. The whole release budget waits under
       ``release:test:ci_budget``
   * - R3
     - A release cell in the shared Liberty makes the central run fail
       tt_025C_1v80/listed, so CI never reaches the release run.
     - high
     - The configuration is named ``pipit-$set``, each set reads its own
       Liberty under ``build/lib/$set/``, and a row for an item of one set
       only is keyed to that set.
     - ``signoff/pipit.toml`` carries the name and ``set = "central"``, and
       its corners read ``build/lib/$set/``. A central run with a release
       cell characterised waits for the first release cell.
   * - R4
     - With clocked_on_also signoff reads no function, so no constraint of a
       dual-edge cell is simulated and a missing recovery_falling passes.
     - high
     - A statetable model with arcs on both edges, and our own test that every
       dual-edge arc has its other-edge twin.
     - ``release:test:edge_twins``, and the Liberty part under
       ``release:char:dual_edge_liberty`` (report.json of the first dual-edge run
       must list simulated constraint items)
   * - R5
     - The review's Yosys 0.69 took an ff group with clocked_on_also and an
       area of 18.77 um2 as a direct match for $_DFF_P_ and mapped a plain
       register onto it.
     - high where dedff is smaller than dfxtp_1
     - The statetable model, which Yosys does not map.
     - ``release:test:dfflibmap`` and ``release:fault:mapped_register``
   * - R6
     - A 20 fF load driven by an ideal ramp takes 0 fJ over whole cycles, and
       only the rising-half window gives 64.8 fJ, so the anchor rewards the
       half-cycle fault.
     - medium
     - A capacitor charged from a DC supply through one ideal switch and
       emptied through another takes 64.8 fJ per whole cycle and 0 fJ after
       the load term. The cross-check tolerance is 3%, with a rising-half and
       a falling-half fault.
     - ``make anchor`` (within 1% of 64.8 fJ and of 20 fF on CLK),
       ``make crosscheck``, and the faults
       ``tests/faults/energy_half_cycle_rising.patch``,
       ``energy_half_cycle_falling.patch`` and
       ``energy_pin_falling_edge.patch`` in signoff's faults check
   * - R7
     - Swapping the D0 and D1 labels of mbdff2 either leaves the clean GDS in
       place or stops make at extraction, and signoff counts neither as a
       catch.
     - medium
     - ``build/gds/CELL.gds`` is a target that stops before extraction, and a
       layout fault builds only that.
     - Dropped inversion, with
       ``tests/faults/dedff_dropped_inversion.patch`` built by
       ``make build/gds/pipit_dedff_1.gds``, which signoff's logic check must
       catch, and swapped bits, with
       ``tests/faults/mbdff2_swapped_bits.patch`` built by
       ``make build/gds/pipit_mbdff2_1.gds``, which signoff's lvs check
       must catch
   * - R8
     - With the template's pfet_01v8_hvt the reference inverter's i_high falls
       336 times below the lesson's 423 pA, and its load-subtracted 6.56 fJ is
       printed beside 71.4 fJ.
     - low
     - The rerun uses pfet_01v8 and prints energy before the load term is
       subtracted, with the subtracted figure on a line of its own.
     - ``make energy`` prints the rerun beside the lesson, never gated
       (71.36 fJ, 246.2 fA and 422.8 pA at tt and 27 C)
   * - R9
     - ``make test`` characterised all nine cells before the central signoff,
       which puts the central verdict at about 79 minutes, past the 60-minute
       CI limit.
     - medium
     - CI builds, routes and signs off the central set, and only then builds
       the release cells.
     - ``make test`` runs ``set=central`` today and the release run does not
       start. The timestamp check comes with the first ``release:cell`` row.

The energy method follows *Dynamic, Short-Circuit and Leakage Power*, section
Switching Energy, which is the lesson R6 and R8 refer to.

Second review
-------------

A second review of the plan raised five cases by reading the plan and its
specification. When the review was taken in, nothing was simulated for any of
them. Case 1 is now built with the clock energy bench and case 2 with the
topology study. Case 4 is measured and case 5 is built for the central cells,
and both wait for the Liberty or the release cells for the rest. Case 3 waits
for the characteriser. Each rule is the description that its part must
follow, and what is not built stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 20 34 14

   * - Case
     - Failing case
     - Where it bites
     - Rule
     - Pending row
   * - 1
     - The clock energy ratio names no data value, so a bench that holds ones
       can pass while a bank that holds zeros misses 0.75.
     - Energy study (clock energy per bit) and the locked
       mbdff4_clock_energy rows
     - The clock energy bench runs with every D held at 0 and with every D
       held at 1 at each clock edge and reports both ratios. The locked figure
       takes the worse one, and the 3% cross-check runs at both data values.
     - Built: ``energy/clock_energy.tcl`` prints ``*_d0`` and ``*_d1`` beside
       the judged ratio, and the tests ``energy-worse-first`` and
       ``energy-worse-second`` hold the pick in both orders
   * - 2
     - The 0.55 schematic bar passes dfxtp_1's own plain netlist (17, 3.2 and
       6.6 fJ over 48.8 fJ), whose extracted ratio is 1.00.
     - Choice of the multi-bit bit (Circuits, Multi-bit flip-flops)
     - Wiring is estimated on every switching node by a rule calibrated so
       that dfxtp_1's plain netlist reaches its extracted clock energy. That
       rule is applied to every candidate, and a candidate needs a ratio below
       0.75 with margin.
     - Built: ``make study`` fits the rule on dfxtp_1 (error 0.36%), checks
       it on pipit_dedff_1 (21.65% high, a listed miss under
       ``study:topology:rule_check``), refits it on both (larger error
       6.72%) and runs the two controls; the clock energy notes give the
       figures
   * - 3
     - Internal power on each Q still contains the whole cell's clock energy,
       so a power tool counts it once for CLK and again for every Q that
       switches.
     - Characterisation, internal power of the multi-bit cells
     - Quiet-cycle energy goes to CLK only. Each Q's energy comes from a run in
       which that bit alone switches, less the quiet cycle. The summed Liberty
       energies are compared with one simulated cycle in which every bit
       switches.
     - Built for pipit_mbdff2_1 and pipit_mbdff4_1: ``make power`` reads
       the written Liberty back and compares CLK plus every Q with the
       simulated cycles in which every bit rises and falls, at the middle
       grid point of each corner, within 5%, and the test
       ``power-sum-check-quiet-again`` holds a Q entry that keeps the quiet
       cycle; the dual-edge cells wait under
       ``release:char:dual_edge_liberty``
   * - 4
     - The reset cells have no RESET_B to Q arc and no minimum RESET_B pulse,
       so a short reset pulse and a late reset path go untimed.
     - Measurement table and dual-edge Liberty model, for pipit_dedffrb_1,
       pipit_mbdffrb2_1 and pipit_mbdffrb4_1
     - RESET_B to Q delay and slew and the minimum RESET_B low pulse are
       measured at both clock levels and written to Liberty. The build fails if
       a reset cell lacks any of them.
     - Measured for pipit_dedffrb_1 by ``make reset`` at tt and ss, with
       recovery and removal at both clock edges and a separate check deck at
       one point of each figure; the Liberty waits under
       ``release:char:reset_arcs``
   * - 5
     - Only mbdff4_1, mbdff2_1 and dedff_1 are compared with the kit, so one
       of the other six could ship with no benefit.
     - Energy study items and the cell list
     - Every cell reports extracted area, CLK to Q and clock energy against the
       kit cells of the same function and drive, and keeps a pending row until
       at least one of the three shows a margin.
     - Built for the four central cells in the cell notes: pipit_mbdff2_1,
       pipit_mbdff4_1 and pipit_dedff_1 against dfxtp_1 and pipit_dedffrb_1
       against dfrtp_1, the dual-edge cells at twice the clock rate. All four
       beat the kit on clock energy only. The release cells and the setup
       column stay under ``release:study:kit_comparison``

None of the five cases is judged wrong. Note that the kit has no dual-edge
flip-flop, so case 5 compares a dual-edge cell with the kit's rising-edge
flip-flop of the same drive at twice the clock rate, as the energy study
already does for pipit_dedff_1. Case 2 also bears on R1. The review's figure of
0.22 for a four-gate keeper bit was taken without junction areas and with
1 fF of clock wire per bit, so it carries no weight under the calibrated rule.
Under the rule, ``make study`` puts a four-gate keeper bit at 0.58 and the
chosen single-phase bit at 0.35 of dfxtp_1 at tt with 50 ps edges.

Review of the revised study
---------------------------

A third review read the requirements, the revised plan and the next four
work items, and found five cases, T1 to T5. The figures in the failing cases
are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The control was judged against the ideal-driver figure of 0.66. A
       control on a real driver reads about 0.85, so a rule that reads the
       shared clock net 22% low still shows 0.66 and passes.
     - high
     - The control runs twice: within 5% of 0.66 with ideal phases, and at
       0.80 or more with a shared driver that keeps CLK to Q within 1.10
       times dfxtp_1's.
     - ``make study`` at tt with 50 ps edges: 0.6927 with ideal phases and
       0.9967 with a shared driver of 4 fingers (CLK to Q 1.028), and the
       tests ``control-ideal-just-above``, ``control-ideal-just-below`` and
       ``control-driver-just-below``
   * - T2
     - A weaker clock driver lowers the energy ratio by about 0.1 while CLK
       to Q doubles, so a 4-bit cell could buy the locked energy bound after
       layout.
     - high
     - A locked row holds the extracted pipit_mbdff4_1's CLK to Q within
       1.10 times the extracted dfxtp_1's. A cell stays pending only where it
       beats the kit on none of area, CLK to Q and energy.
     - The locked row mbdff4_clk_to_q in signoff's clock_energy bench (1.047
       in ``signoff run signoff/pipit.toml -D set=central``, tt), and the
       comparison with the kit in the cell notes
   * - T3
     - i(Vclk) is negative while the source delivers charge, so a sign slip
       in the pin energy puts dfxtp_1 at 35.6 fJ, and nothing but VPWR was
       anchored.
     - medium
     - The anchor's 20 fF also sits on CLK and must read 20 fF and 64.8 fJ.
       dfxtp_1's C_CLK is printed beside 2.04 fF, and a planted wrong-edge pin
       fault must be caught.
     - ``make anchor`` (19.91 fF against 20 fF), C_CLK of dfxtp_1 at 2.041 fF
       in ``make energy`` at tt, and
       ``tests/faults/energy_pin_falling_edge.patch`` in signoff's faults
       check
   * - T4
     - A dual-edge hold search that looks only for push-out or a lost
       capture cannot see the standing race, in which Q should not move.
     - medium
     - The hold search also runs the standing race at each edge and every
       slew, and fails where Q moves by more than 10% of the swing.
     - ``make reset`` (hold parts of pipit_dedff_1 and pipit_dedffrb_1 at tt
       and ss, both races at both edges), and the check deck's standing-race
       trial at the rising edge. The standing race never needed more hold
       than the switching race (0 of 144 pairs).
   * - T5
     - As 20 to 80% times, 2 ns edges are 3.33 ns ramps, 6.67 ns in a 5 ns
       period, so a PWL source stops ngspice and a PULSE source wraps.
     - medium
     - Energy study edges are 0 to 100% ramps, and the deck writer refuses a
       rise plus fall at or above the period.
     - The tests ``energy-clock-edges-just-at-period``,
       ``energy-clock-edges-past-period`` and
       ``energy-clock-edges-just-below-period``

Review of the Liberty work and the template change
--------------------------------------------------

A fourth review read the requirements, the plan with the latch-up reach, the
multi-bit Liberty form and the CI budget, and the next three work items, and
ran small ngspice decks on the extracted cells. It found five cases, U1 to
U5. The figures in the failing cases are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - pipit_mbdff4_1 at tt, CLK high, every D at 1, with ``.nodeset`` on
       Q0 to Q3 alone: every Q sits at 1.800 V and the cell draws 63.9 uA,
       against 29 pA with every storage node set. A DC run that sets states
       the same way agrees within 2%.
     - high
     - Every storage node is set. A state fails when a storage node is not
       within 10% of a rail or the cell draws over 1 nA a bit, and the
       separate DC run reaches each state by clocking it in.
     - Built for the multi-bit cells: the leakage deck (``char/leakage.tcl``)
       clamps every storage net and releases it, judges each net against
       the rail of its state, and ``make power`` compares all 544 states at
       tt with the separate DC run (``char/leak_check.tcl``) within 2%; the
       fault ``leakage_no_gmin`` plants the missing gmin. The dual-edge
       cells wait under ``release:study:leakage``
   * - U2
     - The central signoff took 8.3 minutes and ``make energy`` 7.4 before any
       Liberty, block or release cell. With the characteriser's measured
       cost the total reaches about 60 minutes on 2 cores before either
       flow run.
     - high
     - The topology study and the duplicated clock energy runs leave
       ``make test``, faults run only in their own set, and each step is
       measured under two cores and kept in the README's budget.
     - The topology study and the clock energy at ss left ``make test``
       (``make study`` and ``make energy-corners``), and the tt clock energy
       comes from signoff's bench alone. The README's CI time table is
       measured under two cores. The budget of the whole release waits under
       ``release:test:ci_budget``.
   * - U3
     - ``make energy`` prints 24.17 fJ a bit for pipit_mbdff4_1, which is
       22.42 fJ internal and 1.751 fJ pin. The Liberty's CLK internal power
       holds no pin term, so comparing the two differs by 7.2%, and adding
       the pin term to pass would count it twice in a power tool.
     - medium
     - The Liberty's quiet-cycle energy is compared with the internal
       figure, and its CLK capacitance times VDD² with the pin figure.
     - ``make power`` at tt on the tree of 5d432ac: 22.43 fJ against
       22.36 fJ internal and 1.742 fJ against 1.752 fJ pin for
       pipit_mbdff4_1, within 3%
   * - U4
     - 2^10 states for the 4-bit reset cell include 480 with RESET_B low and
       some Q high, which the cell forces low, so a leakage run that fails
       when Q does not hold fails on every reset cell (4 of 16 states of
       pipit_dedffrb_1).
     - medium
     - States are listed from the function: 544 for the 4-bit reset cell, 40
       for the 2-bit one and 12 for pipit_dedffrb_1.
     - ``pipit::cells::states`` lists them, and the test
       ``cells-states-reset`` holds 12 for pipit_dedffrb_1; no deck
       simulates a reset cell yet (``release:study:leakage``)
   * - U5
     - pipit_mbdff4_1 at tt with 10 ps edges and 5 fF: CLK to Q 293.9 ps at
       800 ps setup, 367.6 ps at 300 ps and no capture at 250 ps, so setup
       plus CLK to Q is about 1.7 to 2 times dfxtp_1's while the locked
       CLK to Q row reads 1.047.
     - medium
     - A locked row bounds setup plus CLK to Q of pipit_mbdff4_1 at 1.25
       times dfxtp_1's, measured by one bench on both extracted cells, and
       every cell's comparison with the kit carries setup and the sum.
     - signoff's timing bench reads 1.738 at tt, a miss listed as
       ``pipit:spec:mbdff4_d_to_q``. The cell notes carry setup, hold and
       the sum for the multi-bit cells. The dual-edge cells' setup waits
       under ``release:study:kit_comparison``

The fourth review also checked the 64-site latch-up reach, the kit's port
order for the tapless multi-bit cells and the set-specific includes, and
found them to hold. Since then pipit_mbdff2_1 is drawn without taps at 41
sites and carries VNB and VPB. pipit_mbdff4_1 keeps its tap column under
``template:taps:pipit_mbdff4_1``.

Review of the block, the second bit study and the characteriser's cost
----------------------------------------------------------------------

A fifth review read the requirements, the plan with the pin access, block
taps and keep, the second bit study, the characteriser's cost and the CI
budget, the measured notes and the next four work items, and ran Yosys on
small Liberty cases. It found five cases, V1 to V5. The rows below are the
two that the characteriser's work answers. V2, V3 and V5 belong to the
dual-edge Liberty, and their rows come with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The constraint searches of a049a66 bisect eleven times over -1.5 to
       2 ns, so 216 of 228 constraint entries a file sit on a 1.709 ps
       grid, and in 74 entries "1% or 1 ps" is tighter than one step. A
       correct faster search that finds -40.2 ps where the file says
       -38.82 ps would fail such a comparison, and moving the search
       transients' largest step from 60 to 59 ps moved up to 70 of 144
       constraint figures by up to 12 ps.
     - high
     - Constraints and pulse widths are compared within 5% or 15 ps,
       delays and slews within 1% or 1 ps, energies, leakage and
       capacitances within 1%. The comparison runs once, against the
       files of a049a66, and a search may take up to 8 steps to the old
       resolution when its limit lies near its prediction.
     - ``make compare-liberty OLD=tests/cases/liberty_a049a66`` fails at
       tt on ten constraint entries, where a049a66's 60 ps time steps were
       optimistic, and at both corners on 18 entries of D's internal power,
       which the layout of 5d432ac moved (Cells, Characterisation), and
       ``tests/compare.test`` holds the comparator's bounds, its ranking
       in both orders and its failures on missing tables and garbled
       files. ``make repeatability`` measures the search's own spread at
       19, 20 and 21 ps: 73 of 216 constraints move, 72 by 1.71 ps and
       one by 3.42 ps
   * - V4
     - With the characterisation at 0.4 of its cost, the block at 6 to 7
       minutes and the dual-edge families at about 7 minutes more, the
       central set comes to about 45 to 52 minutes on two idle cores and
       about 68 on a loaded machine, and the release needs about 92.
     - high
     - The characteriser loads a cut of the model library, searches from
       the neighbouring point, runs one copy a deck and one part a core;
       faults run their smallest commands; ``make test`` uses every core
       a machine has; the central set is budgeted at 48 minutes on two
       cores, and the release's shortfall on two cores is measured and
       listed. The block's step (5 minutes, with the D-swap planted in a
       copy of the routed netlist) is budgeted for the block work.
     - The README's CI time section: ``.ci/run`` on fresh clones of
       a0dadea took 931 s under ``taskset -c 0,1`` and of afce9d6 483 s
       on eight cores (7d95fce: 1420 and 709 s on a slower day), and ``make characterise`` with 20 ps constraint steps took
       0.53 of a049a66's in a paired run on two cores each, a miss of the
       0.45 bound listed as ``study:char:cost``. The central set is
       estimated at about 39 of its 48 minutes with the dual-edge Liberty
       and the block, and the release at about 93 minutes on two cores,
       listed as ``release:test:ci_budget``

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - 60 ps time steps left setup and hold up to 31 ps optimistic at slow
       clock edges.
     - high
     - Constraint transients step 20 ps at most.
     - ``make converged-check`` at 5 ps in ``make test``; ``make
       step-halved``: 432 of 432 entries within 5% or 2 ps.
   * - L2
     - A break-even activity of 31% and 21% set our Q entry, which holds
       the master's flip, against the kit's, which does not.
     - medium
     - The claim is withdrawn.
     - README, Cells; Cells, Power and leakage.
   * - L3
     - The kit's KLayout deck sky130A.lydrc with its front-end rules on
       found poly.7 (diffusion 0.25 um beyond a gate) 12 times in
       pipit_mbdff2_1, 22 times in pipit_mbdff4_1 and 1146 times in
       signoff's abutment array: 0.64 um and 1 um p devices whose diffusion
       narrowed 0.075 um past the gate. signoff's drc deck has no poly.7,
       and Magic's DRC passed them.
     - high
     - Diffusion reaches 0.25 um beyond every gate over its width; in_gate's
       p device steps 0.11 um right, head_gate and its supply contact move
       right, and the slave part takes 0.02 um of the slice's margin, so
       the bit stays 18 sites.
     - ``make feol-check`` in ``make test``, on each cell alone, with the
       fault ``mbdff_short_diffusion`` and ``tests/feol.test``; the deck ran
       once on signoff's abutment array, outside ``make test`` (Cells,
       Layout).

Smaller findings
----------------

A failed ``.meas`` inside an ngspice control block takes the else branch of
``if`` while ngspice still exits 0. Every measure therefore echoes its result,
and the Tcl reader in ``char/spice.tcl`` fails on a missing, empty, garbled or
repeated figure and on any ngspice error line. The tests
``energy-parse-failed-measure``, ``energy-parse-truncated`` and
``energy-parse-aborted`` hold it. The characteriser's searches will use the
same reader.

The kit ships no sky130_fd_sc_hd Liberty at 125 C, so the next release will
characterise the block's kit cells there with our own characteriser, in
``build/`` only. That belongs to the next release and has no row in this one.

The review also found the gmin fault easy to catch, because the default gmin
adds about 24 pA at tt to states that leak 6 to 11 pA. The fault
``leakage_no_gmin`` removes the gmin line from the leakage deck. In the
faults check of ``signoff run signoff/pipit.toml -D set=central`` the
patched copy's largest difference from the separate DC run, on
pipit_mbdff2_1 at tt, is 438%, against 0.03% without the patch
(``make power``).
