SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CENTRAL_CELLS := pipit_dedff_1
RELEASE_CELLS :=

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/pipit.toml

central_views := $(foreach cell,$(CENTRAL_CELLS),build/gds/$(cell).gds build/lef/$(cell).lef build/extracted/$(cell).spice)
release_views := $(foreach cell,$(RELEASE_CELLS),build/gds/$(cell).gds build/lef/$(cell).lef build/extracted/$(cell).spice)

.PHONY: all central release signoff-central signoff-release unit pending test lef clean
.DELETE_ON_ERROR:

all: central $(if $(RELEASE_CELLS),release)

central: $(central_views)

release: $(release_views)

# LAYOUT
# Magic draws the cell, runs its own DRC and writes the .mag, GDS and LEF in one batch run.
# A GDS target stops before extraction, so a planted layout fault reaches the checks.
build/gds/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/log
	PIPIT_BUILD=build $(MAGIC) $< > build/log/$*.magic.txt 2>&1 < /dev/null
	@grep -q '^drc 0$$' build/log/$*.magic.txt || { grep -A40 '^drc' build/log/$*.magic.txt; echo "magic drc failed for $*"; exit 1; }
	@test -s $@

build/lef/%.lef: build/gds/%.gds
	@test -s $@

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract $(CONFIG) $*

# Committed abstracts, refreshed from the layouts.
lef: $(central_views) $(release_views)
	cp $(foreach cell,$(CENTRAL_CELLS) $(RELEASE_CELLS),build/lef/$(cell).lef) lef/

# SIGN-OFF
signoff-central: central
	@mkdir -p build/log
	signoff run $(CONFIG) -D set=central | tee build/log/signoff-central.txt
	@tail -n 1 build/log/signoff-central.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

signoff-release: release
	@mkdir -p build/log
	signoff run $(CONFIG) -D set=release | tee build/log/signoff-release.txt
	@tail -n 1 build/log/signoff-release.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

unit:
	tclsh tests/run.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The release set is built only after the central verdict, one step at a time.
test:
	$(MAKE) signoff-central
	$(if $(RELEASE_CELLS),$(MAKE) signoff-release)
	$(MAKE) unit
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
