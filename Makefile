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

.PHONY: netlist venv typ corners check clean FORCE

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

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Benches at typ
# ----------------------------------------------------------------------------
# Every bench of the configuration runs, and a failed one stops nothing, so
# a range that some rows cannot judge still runs to the end. RANGE sets the
# range of the noise and function benches. Each bench names its figures for
# the range it ran, so a row only judges figures of its own range.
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
	  signoff sim $(CONFIG) $$bench --corner typ -j $(JOBS) $$at || failed="$$failed $$bench"; \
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

corners: netlist venv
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

check: netlist venv
	$(PYTHON) -m pytest -q tests
	@echo "Pending items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF FAIL' && exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
