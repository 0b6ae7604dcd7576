VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := closed_loop dm_loop cm_loop gain_error offset output_cm supply transient noise settling
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
DEPS := build/.deps
comma := ,
space := $(subst ,, )
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: test unit signoff tt pair-caps headroom devices first-pass rule-ota crossings gds layout-png plots yield figures logic flow

test: unit gds pair-caps signoff

unit: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) build/cosim/cusp_gain_ctrl.vvp
	@echo "signoff/pending, not met or not built yet:"; if [ -s signoff/pending ]; then sed 's/^/  /' signoff/pending; else echo "  (empty)"; fi
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# signoff sim exits 0 when a run prints no value, so its log is searched for that too
tt: $(DEPS) gds
	@signoff sim signoff/cusp_transit.toml $(BENCHES) --corner tt --samples 0 > build/tt.log 2>&1; status=$$?; \
	grep -v '^Not a sign-off' build/tt.log; \
	if [ $$status -ne 0 ] || grep -q ', not measured' build/tt.log; then \
	  echo "make tt: a bench failed or gave no value, see build/tt.log" >&2; exit 1; \
	fi

headroom: $(DEPS)
	@for corner in $(CORNERS); do signoff sim signoff/cusp_transit.toml headroom --corner $$corner 2>&1 | grep '^headroom' || exit 1; done

devices: $(DEPS)
	@for corner in $(CORNERS); do $(PYTHON) migration/device_table.py --corner $$corner || exit 1; done

first-pass: $(DEPS)
	$(PYTHON) migration/first_pass.py

crossings: $(DEPS)
	$(PYTHON) crossings/record.py

rule-ota: $(DEPS)
	signoff sim signoff/cusp_transit.toml rule_ota --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0

# the mixed-signal bench runs this in ngspice through d_cosim
build/cosim/cusp_gain_ctrl.vvp: logic/cusp_gain_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -s cusp_gain_ctrl -o $@ $<

gds:
	$(KLAYOUT) -r layout/core.py

# extracted capacitance of each pair of the drawn core, side by side
pair-caps: $(DEPS) gds
	signoff extract signoff/cusp_core.toml cusp_core
	$(PYTHON) -m cusp_transit.pair_caps build/extracted/cusp_core.spice

layout-png: gds
	$(KLAYOUT) -r layout/png.py

# a virtual environment, since the system python3 may refuse pip installs
$(DEPS):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q numpy pytest
	touch $@

# PLOT_OPTIONS passes --config, --corner or --out on to doc/plots.py
plots: $(DEPS)
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py $(PLOT_OPTIONS)

yield: $(DEPS)
	$(PYTHON) -m cusp_transit.yields

figures:
	$(PYTHON) doc/figures.py

logic: $(DEPS)
	$(PYTHON) logic/tb/run.py

flow: $(DEPS)
	$(PYTHON) logic/flow/run.py
