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
# The bench post steps and the tests run here, so a fresh machine needs
# only the tools and the kit.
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
# Every bench at typ on the extracted core, which is what is signed off.
# RANGE sets the range of the noise and function benches, and
# VIEW=schematic runs the schematic core instead.
CONFIG      := signoff/lna.toml
JOBS        ?= 1
VIEW        ?= extracted
ONE_RANGE   := noise function
GSEL_high   := 1
GSEL_low    := 0
OTHER_high  := low
OTHER_low   := high
OTHER_RANGE := $(OTHER_$(RANGE))
TYP_BENCHES  = $(shell $(PYTHON) -m lagstep_lna.corners benches $(CONFIG))
TYP_RUNS    := build/typ/$(VIEW)

# The schematic core has no wire loads, so its match sits high and these
# rows miss at 40 fF of pad metal. A schematic run accepts those misses and
# no others.
SCHEMATIC_MISSES := sdd11_high_pad sdd11_low_pad sdd11_high_pad_lg sdd11_low_pad_lg

ifdef RANGE
ifeq ($(GSEL_$(RANGE)),)
$(error RANGE must be high or low)
endif
endif

ifeq ($(VIEW),extracted)
TYP_NEEDS   := netlist venv extracted
TYP_VIEW    :=
else ifeq ($(VIEW),schematic)
TYP_NEEDS   := netlist venv
TYP_VIEW    := --schematic
else
$(error VIEW must be extracted or schematic)
endif

typ: $(TYP_NEEDS)
	@[ -n "$(TYP_BENCHES)" ] || { echo "typ: no benches read from $(CONFIG)"; exit 1; }
	@mkdir -p $(TYP_RUNS)
	@failed=""; expected=""; \
	for bench in $(TYP_BENCHES); do \
	  at=""; \
	  case " $(ONE_RANGE) " in *" $$bench "*) \
	    [ -n "$(RANGE)" ] && at="--at gsel=$(GSEL_$(RANGE))";; esac; \
	  log=$(TYP_RUNS)/$$bench.log; \
	  signoff sim $(CONFIG) $$bench --corner typ $(TYP_VIEW) -j $(JOBS) $$at \
	    --out $(TYP_RUNS)/$$bench 2>&1 | tee $$log; \
	  status=$${PIPESTATUS[0]}; \
	  [ $$status -eq 0 ] && continue; \
	  unmet=$$(sed -n 's/^row \([^,]*\), \(missed\|not measured\).*/\1/p' $$log); \
	  known=$$([ $$status -eq 1 ] && [ -n "$$unmet" ] && echo yes); \
	  for row in $$unmet; do \
	    schematic_miss=$$([ "$(VIEW)" = schematic ] && \
	      case " $(SCHEMATIC_MISSES) " in *" $$row "*) echo yes;; esac); \
	    [ -n "$$schematic_miss" ] && grep -q "^row $$row, missed on the schematic:" $$log && continue; \
	    [ -n "$$at" ] && [ -n "$(OTHER_RANGE)" ] && \
	      grep -q "^row $$row, not measured:.*no line '[a-z0-9_]*_$(OTHER_RANGE)[a-z0-9_]* = " $$log && continue; \
	    known=""; \
	  done; \
	  if [ -n "$$known" ]; then expected="$$expected $$(echo $$unmet)"; \
	  else failed="$$failed $$bench"; fi; \
	done; \
	[ -z "$$expected" ] || echo "typ: rows not judged in this run, as expected (schematic pad rows, other range):$$expected"; \
	if [ -n "$$failed" ]; then echo "typ: benches that failed or missed rows:$$failed (logs in $(TYP_RUNS))"; exit 1; fi

# ----------------------------------------------------------------------------
# Corner grid
# ----------------------------------------------------------------------------
# Every combination of the grid and the sp mismatch run, each in its own
# folder (make -j 4 corners). A failed combination is marked in
# doc/corners.rst.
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
# parameter given without its unit can make it grow without bound. Each run
# gets a temporary folder of its own: the kit's PCell library writes each
# module it preprocesses to one fixed name there and deletes it after
# loading, so runs that share /tmp load one another's half-written modules.
GDS        := build/gds
KLAYOUT    := ulimit -v 4000000; mkdir -p $(CURDIR)/build/tmp && \
              tmp=$$(mktemp -d $(CURDIR)/build/tmp/klayout.XXXXXX) && TMPDIR=$$tmp \
              KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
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

# LU.b and wide-line spacing by the project's own script
rules: $(GDS)/lna_core.gds $(VENV)/ready
	$(PYTHON) -m lagstep_lna.layout_rules $(GDS)/lna_core.gds lna_core

# Picture of the drawn core for the documents
png: doc/lna_core_layout.png

doc/lna_core_layout.png: $(GDS)/lna_core.gds layout/lna_core_png.py
	$(KLAYOUT) -r layout/lna_core_png.py

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------
# Fit, compile and gain comparison of the model at typ, core extracted
MODEL_RUN  := build/signoff/lna.sim.model/spec/model/typ

model: netlist venv extracted
	signoff sim $(CONFIG) model --corner typ
	@cat $(MODEL_RUN)/comparison.txt

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Reads the latest runs of make check, corners and iip3, and starts none
.PHONY: datasheet

datasheet: venv
	$(PYTHON) -m lagstep_lna.datasheet --root . --output doc

# ----------------------------------------------------------------------------
# Two-tone intercept
# ----------------------------------------------------------------------------
# The model at four corners and the transistors at typ, each with IIP3_JOBS
# ngspice runs, then p1db of both ranges two at a time. A failed run keeps
# its folder and log, and doc/linearity.rst marks it.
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
# Each RF port's resistance to its devices, from Magic's rc extraction
.PHONY: wiring

wiring: extracted
	$(PYTHON) layout/wiring.py $(NETLIST)/lna_core.spice $(PEX)/lna_core.magic_rc.spice
