# ============================================================================
# Makefile  netlists, benches and checks for lagstep-lna
# ============================================================================

PDK        := ihp-sg13g2
XSCHEMRC   := xschem/xschemrc
NETLIST    := build/netlist
CELLS      := lna_core lna_bias lna_gsel lna_decap lna
SHELL      := bash
VENV       := build/venv
PYTHON     := $(VENV)/bin/python

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif

export PDK PDK_ROOT

.PHONY: netlist venv typ corners check clean model FORCE

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# Every bench's post step and the tests run in this environment, so a fresh
# machine needs nothing beyond the tools and the kit.
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	@rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
netlist: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST)) $<
	@test -s $@ || { echo "netlist: $@ not written"; exit 1; }

# The top netlist expands every child cell, so any schematic remakes it.
$(NETLIST)/lna.spice: $(wildcard xschem/*.sch)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Benches at typ
# ----------------------------------------------------------------------------
# Every bench of the configuration runs, and a failed one stops nothing, so
# a range that some rows cannot judge still runs to the end. RANGE sets the
# range of the noise and function benches. Each bench names its figures for
# the range it ran, so a row only judges figures of its own range. These
# runs keep lna_core on its schematic, and make pex runs the drawn core.
CONFIG      := signoff/lna.toml
JOBS        ?= 1
ONE_RANGE   := noise function
GSEL_high   := 1
GSEL_low    := 0
TYP_BENCHES  = $(shell $(PYTHON) -m lagstep_lna.corners benches $(CONFIG))

ifdef RANGE
ifeq ($(GSEL_$(RANGE)),)
$(error RANGE must be high or low)
endif
endif

typ: netlist venv
	@[ -n "$(TYP_BENCHES)" ] || { echo "typ: no benches read from $(CONFIG)"; exit 1; }
	@failed=""; \
	for bench in $(TYP_BENCHES); do \
	  at=""; \
	  case " $(ONE_RANGE) " in *" $$bench "*) \
	    [ -n "$(RANGE)" ] && at="--at gsel=$(GSEL_$(RANGE))";; esac; \
	  signoff sim $(CONFIG) $$bench --corner typ --schematic -j $(JOBS) $$at || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "typ: rows missed or not measured in:$$failed"; exit 1; fi

# ----------------------------------------------------------------------------
# Corner grid
# ----------------------------------------------------------------------------
# Twelve combinations of process, supply and temperature, two that cross
# the passives against the transistors, and typ, each in a folder of its
# own under build/corners, then the fixed-seed mismatch run of the sp bench.
# Run with make -j 4 corners. A combination whose rows fail still writes its
# folder, and doc/corners.rst marks the failures.
GRID_CONFIG   := corners/lna.toml
GRID          := build/corners
COMBINATIONS   = $(shell $(PYTHON) -m lagstep_lna.corners names)
GRID_BENCHES   = $(TYP_BENCHES)
GRID_RUNS      = $(COMBINATIONS) mismatch

corners: netlist venv extracted
	@[ -n "$(COMBINATIONS)" ] && [ -n "$(GRID_BENCHES)" ] || { echo "corners: no combinations or benches"; exit 1; }
	@$(MAKE) --no-print-directory $(GRID_RUNS:%=$(GRID)/%.log)
	$(PYTHON) -m lagstep_lna.corners table $(GRID_CONFIG) $(GRID) doc/corners.rst $(GRID_RUNS)

$(GRID)/mismatch.log: FORCE
	@rm -rf $(GRID)/mismatch && mkdir -p $(GRID)
	-signoff sim $(GRID_CONFIG) sp --corner typ -j 1 --out $(GRID)/mismatch > $@ 2>&1

$(GRID)/%.log: FORCE
	@rm -rf $(GRID)/$* && mkdir -p $(GRID)
	-signoff sim $(GRID_CONFIG) $(GRID_BENCHES) $$($(PYTHON) -m lagstep_lna.corners arguments $*) \
	  --samples 0 -j 1 --out $(GRID)/$* > $@ 2>&1

FORCE:

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlist venv extracted
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rules
	@echo "Pending items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF FAIL' && exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# ----------------------------------------------------------------------------
# Bias loops broken for the loop-gain bench
# ----------------------------------------------------------------------------
# Each loop is named by its net and the device on the load side of the break.
LOOP_replica     := --net cr --load XMCR
LOOP_level_shift := --net a --load XMDR
LOOPS            := $(NETLIST)/lna_bias_loop_replica.spice $(NETLIST)/lna_bias_loop_level_shift.spice

netlist: $(LOOPS)

$(NETLIST)/lna_bias_loop_%.spice: $(NETLIST)/lna.spice $(NETLIST)/lna_bias.spice benches/loop_probe.py
	python3 benches/loop_probe.py $(NETLIST)/lna.spice $(NETLIST)/lna_bias.spice $@ --loop $* $(LOOP_$*)

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
# KLayout is held to 4 GB and killed after five minutes, because a PCell
# parameter given without its unit can make it grow without bound.
GDS        := build/gds
KLAYOUT    := ulimit -v 4000000; KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
              timeout -s KILL 300 klayout -zz

.PHONY: core extracted pex m1y png rules

core: $(GDS)/lna_core.gds

$(GDS)/lna_core.gds: layout/lna_core.py
	@mkdir -p $(GDS)
	$(KLAYOUT) -r layout/lna_core.py

# Magic's rc extraction is taken through a copy of lna_core.toml without an
# extracted key, so it stays Magic's own even if one is added. The c form
# beside it feeds the capacitance tables and make m1y.
PEX        := build/pex

extracted: $(PEX)/lna_core.spice

$(PEX)/lna_core.spice: $(GDS)/lna_core.gds $(NETLIST)/lna_core.spice layout/extracted.py \
                       signoff/lna_core.toml $(VENV)/ready
	@mkdir -p $(PEX)
	grep -v '^extracted' signoff/lna_core.toml > $(PEX)/magic_rc.toml
	@grep -q '^parasitics *= *"rc"' $(PEX)/magic_rc.toml || \
	  { echo "extracted: signoff/lna_core.toml does not set parasitics = \"rc\""; exit 1; }
	signoff extract $(PEX)/magic_rc.toml lna_core
	cp build/extracted/lna_core.spice $(PEX)/lna_core.magic_rc.spice
	grep -v '^parasitics' $(PEX)/magic_rc.toml > $(PEX)/magic.toml
	signoff extract $(PEX)/magic.toml lna_core
	cp build/extracted/lna_core.spice $(PEX)/lna_core.magic.spice
	$(PYTHON) layout/extracted.py $(NETLIST)/lna_core.spice $(PEX)/lna_core.magic_rc.spice $@

pex: extracted netlist venv
	@for bench in $(TYP_BENCHES); do \
	  echo "== $$bench, typ, extracted lna_core ($(PEX)/lna_core.spice)"; \
	  signoff sim signoff/lna.toml $$bench --corner typ || exit 1; \
	done

# Y-parameters of M1 in four netlist forms, for the extraction datasheet
m1y: extracted
	$(PYTHON) layout/m1_forms.py $(NETLIST)/lna_core.spice $(PEX)/lna_core.magic.spice build/m1y
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/m1y/
	cd build/m1y && ngspice -b ../../benches/m1_y.sp | grep ' = '

# LU.b and wide-line spacing, measured by the project's own script as well
# as by the kit's deck in signoff
rules: $(GDS)/lna_core.gds $(VENV)/ready
	$(PYTHON) -m lagstep_lna.layout_rules $(GDS)/lna_core.gds lna_core

# Picture of the drawn core for the documents
png: doc/lna_core_layout.png

doc/lna_core_layout.png: $(GDS)/lna_core.gds layout/lna_core_png.py
	$(KLAYOUT) -r layout/lna_core_png.py

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------
# Block runs, fit, OpenVAF and the gain of model and transistors at typ,
# with lna_core extracted. The command writes the comparison beside its runs.
MODEL_RUN  := build/signoff/lna.sim.model/spec/model/typ

model: netlist venv extracted
	signoff sim $(CONFIG) model --corner typ
	@cat $(MODEL_RUN)/comparison.txt

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Reads the latest runs and starts none: the sign-off run of make check, the
# grid of make corners, the extraction and the two-tone record of make iip3.
.PHONY: datasheet

datasheet: venv
	$(PYTHON) -m lagstep_lna.datasheet --root . --output doc

# ----------------------------------------------------------------------------
# Two-tone intercept
# ----------------------------------------------------------------------------
# The model's iip3 bench at the four corners of the specification, then the
# transistor two-tone run at typ, one after another with IIP3_JOBS ngspice
# runs at once inside each (make iip3 IIP3_JOBS=6 on an idle machine). The
# p1db bench of both ranges at the same corners gives the compression beside
# the intercept, two runs at once. A run that fails still leaves its folder
# and log, and doc/linearity.rst marks it.
IIP3          := build/iip3
IIP3_CORNERS  := typ slow_hot slow_cold fast_cold
IIP3_RUNS     := $(IIP3_CORNERS:%=model_%) transistors_typ
IIP3_JOBS     ?= 2
P1DB_RUNS     := $(foreach corner,$(IIP3_CORNERS),p1db_$(corner)_high p1db_$(corner)_low)

.PHONY: iip3

iip3: netlist venv extracted
	@$(MAKE) --no-print-directory -j 1 $(IIP3_RUNS:%=$(IIP3)/%.log)
	@$(MAKE) --no-print-directory -j 2 $(P1DB_RUNS:%=$(IIP3)/%.log)
	$(PYTHON) -m lagstep_lna.iip3 table $(IIP3) $(IIP3)/iip3.json doc/linearity.rst

$(IIP3)/transistors_typ.log: FORCE
	@rm -rf $(IIP3)/transistors_typ && mkdir -p $(IIP3)
	-IIP3_JOBS=$(IIP3_JOBS) signoff sim linearity/lna.toml iip3_transistors --corner typ --samples 0 \
	  --out $(IIP3)/transistors_typ > $@ 2>&1

$(IIP3)/model_%.log: FORCE
	@rm -rf $(IIP3)/model_$* && mkdir -p $(IIP3)
	-IIP3_JOBS=$(IIP3_JOBS) signoff sim signoff/lna.toml iip3 --corner $* --samples 0 \
	  --out $(IIP3)/model_$* > $@ 2>&1

$(IIP3)/p1db_%.log: FORCE
	@rm -rf $(IIP3)/p1db_$* && mkdir -p $(IIP3)
	-signoff sim signoff/lna.toml p1db --corner $(subst _$(lastword $(subst _, ,$*)),,$*) \
	  --samples 0 --at gsel=$(GSEL_$(lastword $(subst _, ,$*))) --out $(IIP3)/p1db_$* > $@ 2>&1

# ----------------------------------------------------------------------------
# Wiring resistance of the drawn core
# ----------------------------------------------------------------------------
# Each RF port's resistance to its devices in Magic's rc extraction.
.PHONY: wiring

wiring: extracted
	$(PYTHON) layout/wiring.py $(NETLIST)/lna_core.spice $(PEX)/lna_core.magic_rc.spice
