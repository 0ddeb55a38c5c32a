# ============================================================================
# Makefile  Build, test and bench targets of the PLL
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build

.PHONY: all build test loop timing blocks standin signoff pending plots clean

all: build test

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# Elaborates the whole top at the corner and solves its operating point, so
# every block file parses and every port is joined.
build:
	$(PYTHON) benches/pll_bench.py elaborate --corner $(CORNER) --dir $(BUILD)/elaborate/$(CORNER)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------
loop:
	$(PYTHON) benches/pll_bench.py loop --corner $(CORNER) --dir $(BUILD)/loop/$(CORNER)

timing:
	$(PYTHON) benches/pll_bench.py timing --corner $(CORNER) --dir $(BUILD)/timing/$(CORNER)

blocks:
	$(PYTHON) benches/pll_bench.py blocks --corner $(CORNER) --dir $(BUILD)/blocks/$(CORNER)

# Bring-up only: the loop with the listed blocks as behavioural stand-ins.
STANDIN ?= bias,vco,d2s,prescaler,counter,pfd,cp,clock_gate
standin:
	$(PYTHON) benches/pll_bench.py loop --corner $(CORNER) --stand-in $(STANDIN) --dir $(BUILD)/standin/$(CORNER)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
signoff:
	signoff run signoff/pll.toml

pending:
	@cat signoff/pending

plots:
	$(PYTHON) benches/plots.py $(BUILD)/loop/$(CORNER) doc/plots $(CORNER)

clean:
	rm -rf $(BUILD)
