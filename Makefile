# ----------------------------------------------------------------------------
# Makefile  set-up, cell builds, tests and sign-off
# ----------------------------------------------------------------------------

VENV   = .venv
PY     = $(VENV)/bin/python
NIPIPE = $(VENV)/bin/nipipe
CELLS  = npp_tap_1 npp_fill_1 npp_fill_2 npp_clkinv_2 npp_dor4_1 npp_dp_1 npp_dg_1 \
         npp_tspcdff_1

# cells with Liberty, and their corners
LIB_CELLS = npp_clkinv_2 npp_dor4_1 npp_dp_1 npp_dg_1 npp_tspcdff_1
CORNERS   = tt_25,ss_75,ff_0

STAMP        = $(VENV)/.nipipe-installed
TAP_CELL     = npp_tap_1
OTHER_CELLS  = $(filter-out $(TAP_CELL),$(CELLS))
PYTEST_FLAGS =

# .WAIT keeps the stages in order under -j and needs GNU make 4.4 or later.
.PHONY: all setup cells $(CELLS) lib views bench-char block cla8-flow cla8-sim pytest signoff signoff-cla8 \
        test pictures margin-plots clean
.DELETE_ON_ERROR:

all: setup .WAIT cells .WAIT lib .WAIT cla8-flow .WAIT signoff .WAIT signoff-cla8

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

setup: $(STAMP)

$(PY):
	python3.11 -m venv $(VENV)

$(STAMP): pyproject.toml | $(PY)
	$(PY) -m pip install --disable-pip-version-check -q -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# The tap cell is built first because every other cell is judged beside it.
# The library LEF is merged in the recipe of cells, which make starts only
# after every cell is built, also under -j.
cells: $(CELLS)
	$(PY) -m nipipe.views.library --lef build/lef --out build/lef/npp.lef $(CELLS)

$(TAP_CELL): $(STAMP)
	$(NIPIPE) build $@

$(OTHER_CELLS): $(TAP_CELL)
	$(NIPIPE) build $@

# ----------------------------------------------------------------------------
# Liberty and Verilog timing
# ----------------------------------------------------------------------------

# Every view is rebuilt under build/, and signoff's rebuilt check compares it
# with the committed one. `make views` copies the rebuilt views over the
# committed ones after a change that moves them.
lib: $(STAMP)
	@echo "== stage lib"
	$(NIPIPE) char $(LIB_CELLS) --corners $(CORNERS) --out build/lib
	mkdir -p build/verilog
	cp cells/*.v build/verilog/
	$(PY) -m nipipe.views.verilog --lib build/lib --models build/verilog $(LIB_CELLS)

# A benchmark, not a test: four cells at three corners on core 0, one session
# after the other, and the projection for the planned library. It needs the
# extracted netlists of `make cells`.
bench-char: $(STAMP)
	taskset -c 0 $(PY) -m nipipe.char.bench

views:
	cp build/lef/*.lef lef/
	cp -r build/lib/. lib/
	cp build/verilog/*.v cells/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The committed netlist is the generator's output, which pytest checks, so
# `make block` is run only after a change of the generator or the Liberty.
block: $(STAMP)
	$(NIPIPE) block cla8

# The routed cla8 on the committed netlist, LEF and Liberty and the cells'
# GDS: the flow runs in build/cla8/util_70/, and signoff-cla8 judges it.
cla8-flow: $(STAMP)
	@echo "== stage cla8-flow"
	$(PY) -m nipipe.block.flow cla8 --util 0.70

# The gate netlist runs on the committed cell models at ff, tt and ss delays.
cla8-sim: $(STAMP)
	@echo "== stage cla8-sim"
	$(PY) -m nipipe.block.sim -T min,typ,max --out build/cla8-sim

pytest: $(STAMP)
	@echo "== stage pytest"
	$(PY) -m pytest -q $(PYTEST_FLAGS) tests

signoff:
	@echo "== stage signoff"
	signoff run signoff/npp.toml

signoff-cla8:
	@echo "== stage signoff-cla8"
	signoff run signoff/cla8.toml

test: cells .WAIT lib .WAIT cla8-flow .WAIT cla8-sim .WAIT pytest .WAIT signoff .WAIT signoff-cla8

# ----------------------------------------------------------------------------
# Pictures and cleaning
# ----------------------------------------------------------------------------

pictures: $(STAMP)
	$(PY) -m nipipe.views.picture

# matplotlib comes from the plot extra, which CI does not install
margin-plots: $(STAMP)
	$(PY) -m pip install --disable-pip-version-check -q -e '.[plot]'
	$(PY) doc/studies/margin_plots.py

clean:
	rm -rf build
