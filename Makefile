# ============================================================================
# Makefile  Build, test and bench targets of the PLL
# ============================================================================

CORNER  ?= tt
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python

.PHONY: all build test loop timing blocks trim gate model-params band-table logic standin signoff pending plots clean jitter-check
.PHONY: wires crossings bias-step cp-offset results-tables

all: build test

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# The Debian interpreter is used so that nothing depends on HOME.
$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# Runs the whole top for 0.2 ns at the corner, so every block file parses and
# every port is joined.
build: $(VENV)/ready
	$(PYTHON) benches/pll_bench.py elaborate --corner $(CORNER) --dir $(BUILD)/elaborate/$(CORNER)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------
# FORM=whole runs the settling run on transistors too, outside CI, at 45 to 60
# CPU minutes a corner.
FORM ?= split
loop: $(VENV)/ready
	$(PYTHON) benches/pll_bench.py loop --corner $(CORNER) --form $(FORM) --dir $(BUILD)/loop/$(CORNER)

timing: $(VENV)/ready
	$(PYTHON) benches/pll_bench.py timing --corner $(CORNER) --dir $(BUILD)/timing/$(CORNER)

blocks: $(VENV)/ready
	$(PYTHON) benches/pll_bench.py blocks --corner $(CORNER) --dir $(BUILD)/blocks/$(CORNER)

trim: $(VENV)/ready
	$(PYTHON) benches/pll_bench.py trim --corner $(CORNER) --dir $(BUILD)/trim/$(CORNER)

gate: $(VENV)/ready
	$(PYTHON) benches/gate_bench.py --corner $(CORNER) --dir $(BUILD)/gate/$(CORNER)

# The logic bench's typical model set, fitted by the blocks bench at tt. The
# run takes --refit, because the set that it replaces is usually stale and
# would otherwise stop the run before the new set is written.
model-params: $(VENV)/ready
	$(PYTHON) benches/pll_bench.py blocks --corner tt --dir $(BUILD)/blocks/tt --refit
	$(PYTHON) model/run_model.py typical --fit $(BUILD)/blocks/tt/model_params.json > model/params_typical.part \
		&& mv model/params_typical.part model/params_typical.json || { rm -f model/params_typical.part; exit 1; }

# Ring tables at the middle force level and the logic's band count ranges.
# Needs `make blocks` at tt, ss and ff and `make crossings` first. Each table
# is written to a part file first, so a missing run leaves the old one.
CROSSING_FOLDERS := ss-cold=ss_temp_-40.0_vdd_0.665 ff-hot-low=ff_temp_125.0_vdd_0.665 \
                    ss-passives-low=ss_cscale_0.8_rscale_0.8 ff-passives-high=ff_cscale_1.2_rscale_1.2
CROSSING_VDD     := ss-cold=0.665 ff-hot-low=0.665 ss-passives-low=0.665 ff-passives-high=0.735
TABLE_CROSSINGS  := $(patsubst %=,%,$(foreach pair,$(CROSSING_VDD),$(word 1,$(subst =, ,$(pair)))))

# ring_table NAME LABEL VDD BANDS_TXT
define RING_TABLE
ring_table() { \
	$(PYTHON) benches/ring.py middle "$$2" $$3 $$4 > rtl/ring_tables/$$1.part && \
	mv rtl/ring_tables/$$1.part rtl/ring_tables/$$1.txt || { rm -f rtl/ring_tables/$$1.part; exit 1; }; \
}
endef

band-table: $(VENV)/ready
	@$(RING_TABLE); set -e; \
	ring_table tt tt 0.70 $(BUILD)/blocks/tt/bands.txt; \
	ring_table ss ss 0.665 $(BUILD)/blocks/ss/bands.txt; \
	ring_table ff ff 0.735 $(BUILD)/blocks/ff/bands.txt; \
	$(foreach crossing,$(TABLE_CROSSINGS),ring_table $(crossing) "$(crossing) ($($(crossing)))" \
		$(patsubst $(crossing)=%,%,$(filter $(crossing)=%,$(CROSSING_VDD))) \
		$(WIRES)/blocks-$(crossing)/signoff/spec/blocks/$(patsubst $(crossing)=%,%,$(filter $(crossing)=%,$(CROSSING_FOLDERS)))/bands.txt;)
	$(PYTHON) rtl/band_limits.py table
	$(PYTHON) rtl/band_limits.py header

logic: $(VENV)/ready
	$(PYTHON) benches/logic_bench.py --dir $(BUILD)/logic

# Bring-up only: the loop with the listed blocks as behavioural stand-ins.
STANDIN ?= bias,vco,d2s,prescaler,counter,pfd,cp,clock_gate
standin: $(VENV)/ready
	$(PYTHON) benches/pll_bench.py loop --corner $(CORNER) --stand-in $(STANDIN) --dir $(BUILD)/standin/$(CORNER)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
# Two benches at a time, the cores of the smallest machine that CI runs on, so
# that the run's CPU time is that of such a machine and not of eight benches
# sharing caches; each bench still runs up to two ngspice jobs of its own.
SIGNOFF_JOBS ?= 2
signoff: $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run -j $(SIGNOFF_JOBS) signoff/pll.toml

pending:
	@cat signoff/pending

# Outside CI: the bias and ring from the bias's enable through the logic's
# bias wait, the ring's release and a band step, at the corner.
bias-step: $(VENV)/ready
	$(PYTHON) benches/bias_step.py --corner $(CORNER) --dir $(BUILD)/bias_step/$(CORNER)

# The datasheet's sections 6.1 and 6.2 and the README's results table from
# one sign-off run: make results-tables RUN=path/to/build/signoff/pll LABEL="..."
results-tables: $(VENV)/ready
	$(PYTHON) benches/results_tables.py $(RUN) "$(LABEL)"

# Outside CI: the static phase error of the PFD and the pump alone, on one
# mismatch seed (0 for none) at a trim code and a held vctrl.
cp-offset: $(VENV)/ready
	$(PYTHON) benches/cp_offset.py --corner $(CORNER) --seed $(SEED) --code $(CODE) --vctrl $(VCTRL) --dir $(BUILD)/cp_offset/$(CORNER)_s$(SEED)

# Outside CI: the ring's accumulated jitter under seeded noise currents
# against the ISF prediction of model/noise.py, at tt and the searched band.
jitter-check: $(VENV)/ready
	$(PYTHON) benches/ring_noise.py jitter-check --corner tt --dir $(BUILD)/jitter/tt

# PLOTS=phase_noise draws from the blocks run alone, without a loop run.
PLOTS ?= tuning_curves lock_transient phase_noise
plots: $(VENV)/ready
	$(VENV)/bin/pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) benches/plots.py $(BUILD)/blocks/$(CORNER) $(BUILD)/loop/$(CORNER) doc/plots $(CORNER) $(PLOTS)

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Wire loads and corner crossings
# ----------------------------------------------------------------------------
# Runs outside CI through signoff sim, each kept in build/wires/RUN with the
# bench's printed figures, the header that signoff wrote, the exit code and
# the CPU time of signoff and everything below it. A failed run is a result,
# so the targets go on past it. benches/wire_table.py makes the tables.
WIRES        := $(BUILD)/wires
CWIRE        ?= 0.3e-15
WIRE_BENCHES ?= blocks loop
CROSSINGS    ?= ss-cold ff-hot-low ss-passives-low ff-passives-high tt-hot-high ff-hot-high
CROSSING_BENCHES ?= blocks

ss-cold          := ss vdd=0.665 temp=-40
ff-hot-low       := ff vdd=0.665 temp=125
ss-passives-low  := ss rscale=0.8 cscale=0.8
ff-passives-high := ff rscale=1.2 cscale=1.2
tt-hot-high      := tt vdd=0.735 temp=125
ff-hot-high      := ff temp=125

# record RUN BENCH CORNER NAME=VALUE...
define RECORD
record() { \
	run=$(WIRES)/$$1 bench=$$2 corner=$$3; shift 3; \
	at=""; for change; do at="$$at --at=$$change"; done; \
	commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches model rtl signoff ':!benches/wire_table.py' || echo ' modified'); \
	rm -rf $$run; mkdir -p $$run; \
	echo "recording $$run"; \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" /usr/bin/time -f "cpu_s = %U %S" -o $$run/time.txt \
		signoff sim signoff/pll.toml $$bench --corner $$corner $$at --out $$run/signoff > $$run/sim.txt 2>&1; \
	status=$$?; \
	{ echo "bench = $$bench"; echo "corner = $$corner"; echo "changes = $$*"; \
	  echo "commit = $$commit"; \
	  echo "command = signoff sim signoff/pll.toml $$bench --corner $$corner$$at"; \
	  echo "exit = $$status"; } > $$run/run.txt; \
	for found in $$run/signoff/spec/$$bench/*/; do \
		cp $$found/command.log $$run/figures.txt; cp $$found/header.spice $$run/header.spice; \
	done; \
}
endef

wires: $(VENV)/ready
	@$(RECORD); for bench in $(WIRE_BENCHES); do \
		record $$bench-$(CORNER)-cwire$(CWIRE) $$bench $(CORNER) cwire=$(CWIRE); \
	done

crossings: $(VENV)/ready
	@$(RECORD); $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),record $(bench)-$(crossing) $(bench) $($(crossing));))

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# Verilator lints the top and each module as its own top. Yosys then reads
# the synthesis view, whose delay chain needs the kit's buffer cells.
FLOW_HOME  ?= /opt/orfs/flow
RTL        := $(sort $(wildcard rtl/*.sv))
RTL_TOPS   := $(basename $(notdir $(RTL)))
INVBUF_LIB := $(FLOW_HOME)/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz

.PHONY: lint reset-test flow logic-layout

lint:
	@for top in $(RTL_TOPS); do \
		echo "verilator lint $$top"; \
		verilator --lint-only -Wall --timing --quiet -Irtl --top-module $$top $(RTL) || exit 1; \
	done
	mkdir -p $(BUILD)/rtl
	zcat $(INVBUF_LIB) > $(BUILD)/rtl/invbuf_tt.lib
	cd rtl && yosys -q -l ../$(BUILD)/rtl/yosys.log \
		-p "read_liberty -lib ../$(BUILD)/rtl/invbuf_tt.lib; read_slang -DSYNTHESIS $(notdir $(RTL)); synth -top pll_ctrl; tee -o ../$(BUILD)/rtl/cells.txt stat"
	@grep -E "^ +[0-9]+ +cells$$" $(BUILD)/rtl/cells.txt

reset-test: $(VENV)/ready
	$(PYTHON) tests/rtl/run_reset_test.py --dir $(BUILD)/reset_test

# The stock ORFS flow from the RTL to the routed layout, and its figures.
flow: $(VENV)/ready
	FLOW_HOME=$(FLOW_HOME) $(PYTHON) benches/flow_bench.py --dir $(BUILD)/flow

# Generates doc/plots/logic_layout.png from the layout of `make flow`. The
# interpreter in PYTHON_EXE must have the klayout module.
logic-layout:
	FLOW_HOME=$(FLOW_HOME) $${PYTHON_EXE:?PYTHON_EXE is not set} flow/layout_png.py --dir $(BUILD)/flow
