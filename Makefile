SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CENTRAL_CELLS := pipit_dedff_1 pipit_dedffrb_1 pipit_mbdff2_1 pipit_mbdff4_1
RELEASE_CELLS :=

# One job a core, and every ngspice run is one thread.
JOBS := $(shell nproc)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/pipit.toml

central_views := $(foreach cell,$(CENTRAL_CELLS),build/gds/$(cell).gds build/lef/$(cell).lef build/extracted/$(cell).spice)
release_views := $(foreach cell,$(RELEASE_CELLS),build/gds/$(cell).gds build/lef/$(cell).lef build/extracted/$(cell).spice)

KIT_DFXTP := build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
KIT_DFRTP := build/extracted/sky130_fd_sc_hd__dfrtp_1.spice
KIT_CELLS := $(KIT_DFXTP) $(KIT_DFRTP)
RUN := tclsh energy/run.tcl
DUAL_EDGE_RUN := tclsh dual_edge/run.tcl
PARTS_CODE := char/spice.tcl char/cells.tcl char/pending.tcl energy/energy.tcl energy/clock_energy.tcl energy/parts.tcl
ENERGY_CODE := $(PARTS_CODE) energy/run.tcl
ENERGY_PARTS := reference anchor crosscheck
CORNER_PARTS := clock_tt clock_ss

.PHONY: all central release signoff-central signoff-release unit pending test lef clean
.PHONY: cluster-trial kit-compare verilog characterise characterise-parts converged-check step-halved liberty liberty-central leakage-compare power-check power taps baseline energy energy-parts energy-corners energy-corners-parts anchor crosscheck crosscheck-dfxtp1
.PHONY: study study-parts rule-fit schematics check-schematics
.PHONY: reset reset-parts
.DELETE_ON_ERROR:

all: central $(if $(RELEASE_CELLS),release)

central: $(central_views)

release: $(release_views)

# LAYOUT
# Magic draws the cell, runs its own DRC and writes the .mag, GDS and LEF in one batch run.
# A GDS target stops before extraction, so a planted layout fault reaches the checks.
build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/multibit.tcl layout/dual_edge.tcl
	@mkdir -p build/log
	PIPIT_BUILD=build $(MAGIC) $< > build/log/$*.magic.txt 2>&1 < /dev/null
	@grep -q '^drc 0$$' build/log/$*.magic.txt || { grep -A40 '^drc' build/log/$*.magic.txt; echo "magic drc failed for $*"; exit 1; }
	@test -s $@

build/lef/%.lef: build/gds/%.gds
	@test -s $@

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract $(CONFIG) $*

# The kit's dfxtp_1 and dfrtp_1, extracted from their own layouts as ours are.
baseline: $(KIT_CELLS)

$(KIT_CELLS): build/extracted/%.spice:
	signoff extract $(CONFIG) $*

# The kit's KLayout deck sky130A.lydrc with its front-end rules switched on,
# on each cell alone. It holds poly.7 (diffusion 0.25 um beyond a gate),
# which the deck of signoff's drc check does not.
FEOL_DECK := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A.lydrc
FEOL_REPORTS := $(foreach cell,$(CENTRAL_CELLS) $(RELEASE_CELLS),build/feol/$(cell).txt)

.PHONY: feol-check

$(FEOL_REPORTS): build/feol/%.txt: build/gds/%.gds layout/feol_check.tcl $(FEOL_DECK)
	@mkdir -p $(@D)
	@tclsh layout/feol_check.tcl $(FEOL_DECK) $(@D) $< > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

feol-check: $(FEOL_REPORTS)
	@cat $^

# Committed abstracts, refreshed from the layouts.
lef: $(central_views) $(release_views)
	cp $(foreach cell,$(CENTRAL_CELLS) $(RELEASE_CELLS),build/lef/$(cell).lef) lef/

# Which cells fit between the taps that the platform's own tap script places.
taps: build/taps/taps.txt

build/taps/taps.txt: layout/taps.tcl layout/tap_rows.tcl $(foreach cell,$(CENTRAL_CELLS) $(RELEASE_CELLS),lef/$(cell).lef)
	@mkdir -p $(@D)
	PIPIT_TAPS_DIR=$(@D) openroad -exit -no_init layout/taps.tcl > $@.log 2>&1 || { cat $@.log; exit 1; }
	grep '^taps\.' $@.log > $@
	cat $@

# DEVICE MODELS
# Every deck that pipit::spice::header heads includes the cut of the
# combined library for its process corner. `make model-check` runs one
# deck of each family on pipit_mbdff2_1 with both model sources.
MODELS := build/models/tt.spice build/models/ss.spice

.PHONY: model-check

build/models/%.spice: char/models.tcl $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
	@mkdir -p $(@D)
	tclsh char/models.tcl $* $@

# CHARACTERISATION
# One ngspice process per cell, corner and family, each in its own folder.
# The Liberty files of lib/ are written by `make liberty` and committed;
# build/lib/central/ holds the central set's own copies for signoff.
CHAR_CELLS := pipit_mbdff2_1 pipit_mbdff4_1
CHAR_CORNERS := tt_025C_1v80 ss_100C_1v60
# The constraint and pulse families run one part for each kind and phase.
CHAR_FAMILIES := delay constraint_setup_rise constraint_setup_fall constraint_hold_rise constraint_hold_fall \
	pulse_high pulse_low capacitance leakage power
CHAR_CODE := char/spice.tcl char/cells.tcl energy/energy.tcl energy/clock_energy.tcl char/capture.tcl char/search.tcl char/characterise.tcl char/libread.tcl char/tables.tcl char/leakage.tcl char/power.tcl char/leak_check.tcl char/pending.tcl char/liberty.tcl char/verilog.tcl char/converged.tcl char/char.tcl
CHAR_PARTS := $(foreach cell,$(CHAR_CELLS),$(foreach corner,$(CHAR_CORNERS),$(foreach family,$(CHAR_FAMILIES),build/char/$(cell)/$(corner)/$(family).txt)))

# Both model sources on one deck of each family at each corner.
MODEL_CHECKS := build/model-check/tt_025C_1v80.txt build/model-check/ss_100C_1v60.txt

$(MODEL_CHECKS): build/model-check/%.txt: build/extracted/pipit_mbdff2_1.spice $(MODELS) char/model_check.tcl $(CHAR_CODE)
	@mkdir -p $(@D)
	@tclsh char/char.tcl model_check $* build/model-check/$* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

model-check: $(MODEL_CHECKS)
	@cat $^

$(foreach cell,$(CHAR_CELLS),$(eval $(filter build/char/$(cell)/%,$(CHAR_PARTS)): build/extracted/$(cell).spice))

$(CHAR_PARTS): build/char/%.txt: $(CHAR_CODE) $(MODELS)
	@mkdir -p $(@D)
	@tclsh char/char.tcl family $(subst /, ,$*) build/char/$* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@
	@echo "$*: $$(grep -h '^transients\|^sweeps\|^wall_s' $@ | tr '\n' ' ')"

# The separate DC run reaches every leakage state at tt by clocking it in,
# written apart from the leakage deck (char/leak_check.tcl); a part is one
# ngspice process over every PARTS-th state.
DC_CODE := char/spice.tcl char/cells.tcl char/leak_check.tcl char/char.tcl
DC_PARTS := build/dc/pipit_mbdff2_1/0_1.txt $(foreach part,0 1 2 3,build/dc/pipit_mbdff4_1/$(part)_4.txt)

$(foreach cell,$(CHAR_CELLS),$(eval $(filter build/dc/$(cell)/%,$(DC_PARTS)): build/extracted/$(cell).spice))

$(DC_PARTS): build/dc/%.txt: $(DC_CODE) $(MODELS)
	@mkdir -p $(@D)
	@tclsh char/char.tcl dc_run $(word 1,$(subst /, ,$*)) tt_025C_1v80 $(subst _, ,$(notdir $*)) build/dc/$* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@
	@echo "dc $*: $$(grep -h '^transients\|^wall_s' $@ | tr '\n' ' ')"

TT_LEAKAGE := $(foreach cell,$(CHAR_CELLS),build/char/$(cell)/tt_025C_1v80/leakage.txt)

build/dc/compare.txt: $(DC_PARTS) $(TT_LEAKAGE) $(DC_CODE)
	@tclsh char/char.tcl leakage_compare build/char tt_025C_1v80 $(DC_PARTS) > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

# pipit_mbdff2_1 alone, for the no_gmin fault: a patched leakage deck is
# run again, the DC run is not.
build/dc/compare_mbdff2.txt: build/dc/pipit_mbdff2_1/0_1.txt build/char/pipit_mbdff2_1/tt_025C_1v80/leakage.txt $(DC_CODE)
	@tclsh char/char.tcl leakage_compare build/char tt_025C_1v80 build/dc/pipit_mbdff2_1/0_1.txt > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

leakage-compare: build/dc/compare.txt
	@cat $<

# The power sum check at each corner and, at tt, the two-deck comparison
# with the clock energy method, from the Liberty of build/lib/central/.
build/char/power_check_%.txt: build/lib/central/pipit__%.lib $(CHAR_CODE) signoff/pending $(MODELS)
	@tclsh char/char.tcl power_check $< build/char $* build/char/power_check_$* $(CHAR_CELLS) > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

power-check: $(foreach corner,$(CHAR_CORNERS),build/char/power_check_$(corner).txt)
	@cat $^

power: leakage-compare power-check

characterise-parts: $(CHAR_PARTS) $(DC_PARTS)

characterise:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(JOBS) characterise-parts; \
	echo "characterise_wall_s = $$(( $$(date +%s) - start ))"; \
	echo "characterise_cores = $(JOBS)"

build/lib/central/pipit__%.lib build/lib/pipit__%.lib: $(CHAR_PARTS) $(foreach cell,$(CHAR_CELLS),lef/$(cell).lef)
	tclsh char/char.tcl liberty pipit__$* $* build/lib/pipit__$*.lib build/char $(CHAR_CELLS)
	mkdir -p build/lib/central
	cp build/lib/pipit__$*.lib build/lib/central/pipit__$*.lib

liberty-central: $(foreach corner,$(CHAR_CORNERS),build/lib/central/pipit__$(corner).lib)

liberty: liberty-central
	cp $(foreach corner,$(CHAR_CORNERS),build/lib/pipit__$(corner).lib) lib/

# LIBERTY COMPARISON
# The rebuilt Liberty against an earlier one, entry by entry at each corner:
# make compare-liberty OLD=tests/cases/liberty_a049a66. OLD is checked
# before anything is built, so a missing OLD never starts a characterisation.
.PHONY: compare-liberty

ifneq ($(filter compare-liberty,$(MAKECMDGOALS)),)
ifeq ($(OLD),)
$(error compare-liberty needs OLD=DIR, a folder holding pipit__CORNER.lib for every corner)
endif
endif

compare-liberty: $(foreach corner,$(CHAR_CORNERS),build/lib/pipit__$(corner).lib)
	@test -n "$(OLD)" || { echo "compare-liberty needs OLD=DIR"; exit 1; }
	@status=0; \
	for corner in $(CHAR_CORNERS); do \
		echo "$$corner"; \
		tclsh char/compare.tcl $(OLD)/pipit__$$corner.lib build/lib/pipit__$$corner.lib || status=1; \
	done; \
	exit $$status

# CONVERGED CONSTRAINTS
# Points of the constraint tables searched again, each from its bracket's
# ends, with a largest step of CONVERGED_STEP ps in the search transients,
# and held to the committed Liberty within 5% or 2 ps. A row is CELL/CORNER/KIND/SENSE/
# CLOCK_SLEW/DATA_SLEW, slews in ns; the rows are points at the slow clock
# edge, whose figures move most with the largest step.
CONVERGED_STEP := 5
CONVERGED_POINTS := \
	pipit_mbdff2_1/tt_025C_1v80/hold/rise/1.5/0.01 \
	pipit_mbdff2_1/tt_025C_1v80/hold/fall/1.5/1.5 \
	pipit_mbdff2_1/tt_025C_1v80/setup/rise/1.5/0.01 \
	pipit_mbdff4_1/tt_025C_1v80/hold/fall/1.5/0.01 \
	pipit_mbdff4_1/tt_025C_1v80/hold/rise/1.5/0.01 \
	pipit_mbdff4_1/ss_100C_1v60/hold/fall/1.5/0.01
CONVERGED_PARTS := $(foreach point,$(CONVERGED_POINTS),build/converged/$(point).txt)

$(foreach cell,$(CHAR_CELLS),$(eval $(filter build/converged/$(cell)/%,$(CONVERGED_PARTS)): build/extracted/$(cell).spice))

$(CONVERGED_PARTS): build/converged/%.txt: $(CHAR_CODE) $(MODELS)
	@mkdir -p $(@D)
	@tclsh char/char.tcl point $(subst /, ,$*) $(CONVERGED_STEP) build/converged/$* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

# The parts $(2) under build/$(1)/CELL/CORNER/ against lib/, one cell and
# corner at a time; fails where any entry is past its bound.
define compare_converged
@status=0; \
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CHAR_CELLS),$(if $(filter build/$(1)/$(cell)/$(corner)/%,$(2)), \
	tclsh char/char.tcl converged lib/pipit__$(corner).lib $(cell) $(filter build/$(1)/$(cell)/$(corner)/%,$(2)) || status=1;))) \
exit $$status
endef

converged-check: $(CONVERGED_PARTS) $(foreach corner,$(CHAR_CORNERS),lib/pipit__$(corner).lib)
	$(call compare_converged,converged,$(CONVERGED_PARTS))

# REPEATABILITY
# The constraint parts of both multi-bit cells at tt with the search
# transients' largest step at 19, 20 and 21 ps, and the spread of each
# kind's figures over the three; a study outside make test.
REPEAT_STEPS := 19 20 21
REPEAT_KINDS := setup_rise setup_fall hold_rise hold_fall
REPEAT_PARTS := $(foreach ps,$(REPEAT_STEPS),$(foreach cell,$(CHAR_CELLS),$(foreach kind,$(REPEAT_KINDS),build/repeat/$(ps)/$(cell)/$(kind).txt)))

$(foreach cell,$(CHAR_CELLS),$(eval $(filter build/repeat/%/$(cell)/%,$(REPEAT_PARTS)): build/extracted/$(cell).spice))

$(REPEAT_PARTS): build/repeat/%.txt: $(CHAR_CODE) $(MODELS)
	@mkdir -p $(@D)
	@set -- $(subst /, ,$*); tclsh char/char.tcl family $$2 tt_025C_1v80 constraint_$$3 build/repeat/$* $$1 > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

.PHONY: repeatability
repeatability:
	$(MAKE) --no-print-directory -j$(JOBS) $(REPEAT_PARTS)
	@for cell in $(CHAR_CELLS); do for kind in $(REPEAT_KINDS); do \
		echo "$$cell $$kind, largest step $(REPEAT_STEPS) ps:"; \
		tclsh char/char.tcl spread $(foreach ps,$(REPEAT_STEPS),build/repeat/$(ps)/$$cell/$$kind.txt); \
	done; done

# HALVED STEP
# Every constraint part of both cells at both corners with half the
# constraint searches' largest step of 20 ps, against the committed
# Liberty within 5% or 2 ps; a study outside make test.
HALVED_STEP := 10
HALVED_PARTS := $(foreach cell,$(CHAR_CELLS),$(foreach corner,$(CHAR_CORNERS),$(foreach kind,$(REPEAT_KINDS),build/halved/$(cell)/$(corner)/$(kind).txt)))

$(foreach cell,$(CHAR_CELLS),$(eval $(filter build/halved/$(cell)/%,$(HALVED_PARTS)): build/extracted/$(cell).spice))

$(HALVED_PARTS): build/halved/%.txt: $(CHAR_CODE) $(MODELS)
	@mkdir -p $(@D)
	@set -- $(subst /, ,$*); tclsh char/char.tcl family $$1 $$2 constraint_$$3 build/halved/$* $(HALVED_STEP) > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

step-halved:
	$(MAKE) --no-print-directory -j$(JOBS) $(HALVED_PARTS)
	$(call compare_converged,halved,$(HALVED_PARTS))

# AGAINST THE KIT
# The extracted dfxtp_1 through the same code at one point of each family,
# beside the kit's Liberty, and our Liberty beside the kit's at each corner.
# Compared, never gated.
build/char/kit/second_simulation.txt: $(CHAR_CODE) $(KIT_DFXTP) $(MODELS)
	@mkdir -p $(@D)
	tclsh char/char.tcl kit tt_025C_1v80 build/char/kit/run > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

build/char/kit/compare_%.txt: build/lib/pipit__%.lib $(CHAR_CODE)
	@mkdir -p $(@D)
	tclsh char/char.tcl compare $< $* $(CHAR_CELLS) > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

build/char/kit/leakage_%.txt: $(DC_CODE) char/leakage.tcl char/libread.tcl $(KIT_DFXTP) $(MODELS)
	@mkdir -p $(@D)
	tclsh char/char.tcl kit_leakage $* build/char/kit/leakage_$* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

kit-compare: build/char/kit/second_simulation.txt $(foreach corner,$(CHAR_CORNERS),build/char/kit/compare_$(corner).txt build/char/kit/leakage_$(corner).txt)
	@cat $^

# OpenROAD's flop clustering on eight dfxtp_1 with our cells added; a trial.
cluster-trial: lib/pipit__tt_025C_1v80.lib
	@mkdir -p build/cluster
	PIPIT_CLUSTER_DIR=build/cluster PIPIT_CLUSTER_LIB=lib/pipit__tt_025C_1v80.lib openroad -no_init -no_splash -exit block/cluster_trial.tcl > build/cluster/run.txt 2>&1 || { tail -20 build/cluster/run.txt; exit 1; }
	grep -A20 '^before cluster_flops' build/cluster/run.txt

# MODELS
# The multi-bit models take their specify values from the committed tt Liberty.
VERILOG_CODE := char/cells.tcl char/libread.tcl char/verilog.tcl char/char.tcl
VERILOG_MODELS := $(foreach cell,$(CHAR_CELLS),verilog/$(cell).v)

verilog: $(VERILOG_MODELS)

$(VERILOG_MODELS): verilog/%.v: lib/pipit__tt_025C_1v80.lib $(VERILOG_CODE)
	tclsh char/char.tcl verilog $< $* $@

# SIGN-OFF
signoff-central: central $(KIT_CELLS) liberty-central
	@mkdir -p build/log
	signoff run $(CONFIG) -D set=central | tee build/log/signoff-central.txt
	@tail -n 1 build/log/signoff-central.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

signoff-release: release
	@mkdir -p build/log
	signoff run $(CONFIG) -D set=release | tee build/log/signoff-release.txt
	@tail -n 1 build/log/signoff-release.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# CLOCK ENERGY
# Each part is one tclsh run with its own ngspice folders; two run at once.
# `make energy` checks the method. The clock energy at tt comes from
# signoff's clock_energy bench, and `make energy-corners` measures it at tt
# and ss outside make test.
ANCHOR_INPUTS := $(ENERGY_CODE) energy/anchor.tcl tests/cases/anchor_cells.spice
CROSSCHECK_INPUTS := $(ENERGY_CODE) energy/crosscheck.tcl energy/crosscheck.sp $(KIT_DFXTP) $(central_views)

run_args_reference := reference
run_args_anchor := anchor
run_args_crosscheck := crosscheck
run_args_clock_tt := clock tt_025C_1v80
run_args_clock_ss := clock ss_100C_1v60

anchor: $(ANCHOR_INPUTS)
	$(RUN) $(run_args_anchor) build/energy/anchor

crosscheck: $(CROSSCHECK_INPUTS) $(MODELS)
	$(RUN) $(run_args_crosscheck) build/energy/crosscheck

# dfxtp_1 alone, for the faults planted in the energy windows
crosscheck-dfxtp1: $(ENERGY_CODE) energy/crosscheck.tcl energy/crosscheck.sp $(KIT_DFXTP) $(MODELS)
	$(RUN) crosscheck build/energy/crosscheck_dfxtp1 dfxtp1

build/energy/reference.txt: $(ENERGY_CODE) energy/reference.tcl
build/energy/anchor.txt: $(ANCHOR_INPUTS)
build/energy/crosscheck.txt: $(CROSSCHECK_INPUTS) $(MODELS)
build/energy-corners/clock_tt.txt build/energy-corners/clock_ss.txt: $(ENERGY_CODE) $(KIT_CELLS) $(central_views) $(MODELS)

energy-parts: $(foreach part,$(ENERGY_PARTS),build/energy/$(part).txt)

energy: $(KIT_DFXTP) $(central_views)
	$(call run_parts,energy,$(ENERGY_PARTS),)

energy-corners-parts: $(foreach part,$(CORNER_PARTS),build/energy-corners/$(part).txt)

energy-corners: $(KIT_CELLS) $(central_views)
	$(call run_parts,energy-corners,$(CORNER_PARTS),)

# PARTS
# Every part runs again, one a core, so the printed wall time and process
# count are this run's. The third argument runs after the figures. A figure
# name takes the target's name with underscores for hyphens.
define run_parts
@rm -rf build/$(1)
@start=$$(date +%s); \
$(MAKE) --no-print-directory -j$(JOBS) $(1)-parts; \
cat $(foreach part,$(2),build/$(1)/$(part).txt); \
$(3) \
awk '/_ngspice_processes = / { sum += $$3 } END { print "$(subst -,_,$(1))_ngspice_processes = " sum }' build/$(1)/*.txt; \
echo "$(subst -,_,$(1))_wall_s = $$(( $$(date +%s) - start ))"
endef

# RESET STUDY
# Hold on both clock edges of the dual-edge cells, and RESET_B to Q, the
# minimum RESET_B pulse, recovery and removal of pipit_dedffrb_1, then a
# static check deck at one point of each. Each part is one tclsh run with
# one ngspice process.
SEARCH_CODE := char/spice.tcl char/capture.tcl char/search.tcl
DUAL_EDGE_CODE := $(PARTS_CODE) dual_edge/run.tcl
HOLD_CODE := $(DUAL_EDGE_CODE) $(SEARCH_CODE) dual_edge/hold.tcl
RESET_CODE := $(DUAL_EDGE_CODE) $(SEARCH_CODE) dual_edge/reset.tcl
RESET_PARTS := hold_dedff_tt hold_dedff_ss hold_dedffrb_tt hold_dedffrb_ss reset_tt reset_ss reset_check

run_args_hold_dedff_tt := hold pipit_dedff_1 tt_025C_1v80
run_args_hold_dedff_ss := hold pipit_dedff_1 ss_100C_1v60
run_args_hold_dedffrb_tt := hold pipit_dedffrb_1 tt_025C_1v80
run_args_hold_dedffrb_ss := hold pipit_dedffrb_1 ss_100C_1v60
run_args_reset_tt := reset tt_025C_1v80
run_args_reset_ss := reset ss_100C_1v60
run_args_reset_check := reset_check build/reset/reset_tt.txt build/reset/hold_dedff_tt.txt

build/reset/hold_dedff_tt.txt build/reset/hold_dedff_ss.txt: $(HOLD_CODE) signoff/pending build/extracted/pipit_dedff_1.spice $(MODELS)
build/reset/hold_dedffrb_tt.txt build/reset/hold_dedffrb_ss.txt: $(HOLD_CODE) signoff/pending build/extracted/pipit_dedffrb_1.spice $(MODELS)
build/reset/reset_tt.txt build/reset/reset_ss.txt: $(RESET_CODE) signoff/pending build/extracted/pipit_dedffrb_1.spice $(MODELS)
build/reset/reset_check.txt: $(DUAL_EDGE_CODE) dual_edge/reset_check.tcl dual_edge/reset_check.sp \
	build/reset/reset_tt.txt build/reset/hold_dedff_tt.txt build/extracted/pipit_dedff_1.spice build/extracted/pipit_dedffrb_1.spice $(MODELS)

# RESET_B to Q alone, for the fault reset_transition_coarse: the reset
# search's pulse batch at 0.01 ns, then the check deck's block of that point.
RESET_TO_Q_PARTS := reset_to_q_tt reset_check_to_q

run_args_reset_to_q_tt := reset_to_q tt_025C_1v80
run_args_reset_check_to_q := reset_check_at reset_to_q build/reset/reset_to_q_tt.txt

build/reset/reset_to_q_tt.txt: $(RESET_CODE) signoff/pending build/extracted/pipit_dedffrb_1.spice $(MODELS)
build/reset/reset_check_to_q.txt: $(DUAL_EDGE_CODE) dual_edge/reset_check.tcl dual_edge/reset_check.sp \
	build/reset/reset_to_q_tt.txt build/extracted/pipit_dedff_1.spice build/extracted/pipit_dedffrb_1.spice $(MODELS)

reset-parts: $(foreach part,$(RESET_PARTS),build/reset/$(part).txt)

reset: build/extracted/pipit_dedff_1.spice build/extracted/pipit_dedffrb_1.spice
	$(call run_parts,reset,$(RESET_PARTS),)

# TOPOLOGY STUDY
# The multi-bit bit is chosen on schematics with the wiring rule, outside
# make test. Each part is one tclsh run; the choice reads every part's
# figures and writes study/choice.txt, which is committed.
STUDY := tclsh study/study.tcl
TOPOLOGY_CODE := $(PARTS_CODE) char/capture.tcl study/choice.tcl study/wiring.tcl study/wiring_rule.tcl \
	study/composite.tcl study/capture.tcl study/topology.tcl study/study.tcl
CANDIDATE_BITS := study/bits/keeper.spice study/bits/single_phase.spice
MBDFF_BIT := single_phase
CHOICE := study/choice.txt
MBDFF_SCHEMATICS := cells/pipit_mbdff2_1.spice cells/pipit_mbdff4_1.spice
STUDY_PARTS := rule rule_both control candidates_tt candidates_ss \
	capture_keeper_tt capture_keeper_ss capture_single_phase_tt capture_single_phase_ss capture_check

study_args_rule := rule
study_args_rule_both := rule_both
study_args_control := control
study_args_candidates_tt := candidates tt_025C_1v80
study_args_candidates_ss := candidates ss_100C_1v60
study_args_capture_keeper_tt := capture keeper tt_025C_1v80
study_args_capture_keeper_ss := capture keeper ss_100C_1v60
study_args_capture_single_phase_tt := capture single_phase tt_025C_1v80
study_args_capture_single_phase_ss := capture single_phase ss_100C_1v60
study_args_capture_check := capture_check $(MBDFF_BIT) tt_025C_1v80 build/study/capture_$(MBDFF_BIT)_tt.txt

build/study/rule.txt: $(TOPOLOGY_CODE) cells/pipit_dedff_1.spice $(KIT_DFXTP) $(central_views) $(MODELS)
build/study/control.txt: $(TOPOLOGY_CODE) $(KIT_DFXTP) $(MODELS)
build/study/rule_both.txt: $(TOPOLOGY_CODE) cells/pipit_dedff_1.spice $(CANDIDATE_BITS) $(KIT_DFXTP) $(central_views) $(MODELS)
$(foreach part,$(filter candidates_% capture_%,$(STUDY_PARTS)),build/study/$(part).txt): $(TOPOLOGY_CODE) $(CANDIDATE_BITS) $(KIT_DFXTP) $(MODELS)
build/study/capture_check.txt: $(TOPOLOGY_CODE) $(CANDIDATE_BITS) study/capture_check.sp build/study/capture_$(MBDFF_BIT)_tt.txt $(MODELS)

# Each part is one tclsh run with its own ngspice folders, and part names
# are unique across the targets.
$(foreach part,$(ENERGY_PARTS),build/energy/$(part).txt) $(foreach part,$(CORNER_PARTS),build/energy-corners/$(part).txt): build/%.txt:
	@mkdir -p $(@D)
	@$(RUN) $(run_args_$(notdir $*)) build/$* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

$(foreach part,$(RESET_PARTS) $(RESET_TO_Q_PARTS),build/reset/$(part).txt): build/%.txt:
	@mkdir -p $(@D)
	@$(DUAL_EDGE_RUN) $(run_args_$(notdir $*)) build/$* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

$(foreach part,$(STUDY_PARTS),build/study/$(part).txt): build/%.txt:
	@mkdir -p $(@D)
	@$(STUDY) $(study_args_$(notdir $*)) build/$* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

study-parts: $(foreach part,$(STUDY_PARTS),build/study/$(part).txt)

STUDY_CHOICE := $(STUDY) choose $(CHOICE) $(foreach part,$(STUDY_PARTS),build/study/$(part).txt); \
	$(STUDY) choice $(CHOICE) $(MBDFF_SCHEMATICS);

study: $(KIT_DFXTP) $(central_views)
	$(call run_parts,study,$(STUDY_PARTS),$(STUDY_CHOICE))

# The committed schematics against the bit in study/choice.txt, read from
# their title lines; no simulation.
check-schematics:
	$(STUDY) choice $(CHOICE) $(MBDFF_SCHEMATICS)

# The multi-bit schematics from the bit the study chose; committed. The
# arguments after the bit count are the p fingers on ck (the extracted 4-bit
# cell needs a third to keep CLK to Q within 1.10 of dfxtp_1) and whether the
# cell has a tap column (pipit_mbdff4_1 is wider than the row's taps reach).
schematics: $(TOPOLOGY_CODE) $(CANDIDATE_BITS)
	$(STUDY) schematic $(MBDFF_BIT) pipit_mbdff2_1 2 2 0 > build/pipit_mbdff2_1.spice
	$(STUDY) schematic $(MBDFF_BIT) pipit_mbdff4_1 4 3 1 > build/pipit_mbdff4_1.spice
	mv build/pipit_mbdff2_1.spice build/pipit_mbdff4_1.spice cells/

# Refits the wiring rule on the extracted dfxtp_1; the result is committed.
rule-fit: $(TOPOLOGY_CODE) $(KIT_DFXTP) $(MODELS)
	@mkdir -p build/rule-fit
	$(STUDY) rule-fit build/rule-fit > build/rule-fit/wiring_rule.tcl
	mv build/rule-fit/wiring_rule.tcl study/wiring_rule.tcl

unit:
	tclsh tests/run.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The release set is built only after the central verdict, one step at a time.
# Each step of the test prints its wall time.
define timed
@start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS) $(1) && echo "step $(1): $$(( $$(date +%s) - start )) s on $(JOBS) cores"
endef

test:
	$(call timed,feol-check)
	$(call timed,characterise)
	$(call timed,converged-check)
	$(call timed,model-check)
	$(call timed,signoff-central)
	$(call timed,power)
	$(if $(RELEASE_CELLS),$(call timed,signoff-release))
	$(call timed,check-schematics)
	$(call timed,energy)
	$(call timed,reset)
	$(call timed,taps)
	$(call timed,kit-compare)
	$(call timed,unit)
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
