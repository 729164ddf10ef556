# ----------------------------------------------------------------------------
# Makefile    Tests, benches and sign-off of buntune
# ----------------------------------------------------------------------------

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/buntune.toml
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: test system signoff layout core crossings mismatch cases pending plots flow testmode model

# ---- Measurement and bench tests ----------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ---- Whole circuit from a cold start at typical -----------------------------------
# Every bench simulates the drawn core, so the core is drawn first.
system: layout
	signoff sim $(CONFIG) system --corner tt

# ---- Model: f0 spread before and after trim over 1000 dies, loop margin -----------
MODEL_CORNER ?= tt
model: layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER)

# ---- Trim search from a cold start, sar_trim in d_cosim --------------------------
# Schematic netlist at tt. TESTMODE_WAIT (test_en time, e.g. 7m) and TESTMODE_STEPS
# are development settings: such a run goes to build/testmode/dev and is not the
# test-mode result.
TESTMODE_WAIT  ?=
TESTMODE_STEPS ?=
testmode:
	mkdir -p build/testmode
	iverilog -g2012 -o build/testmode/sar_trim.vvp benches/testmode/sar_trim_cosim.sv rtl/sar_trim.sv
	$(PYTHON) benches/testmode/run.py $(if $(TESTMODE_WAIT),--wait $(TESTMODE_WAIT)) \
	    $(if $(TESTMODE_STEPS),--steps $(TESTMODE_STEPS))

# ---- Drawn core ---------------------------------------------------------------------
# The GDS is built, never committed, so both configurations need it drawn first.
layout:
	$(MAGIC) layout/core.tcl

core: layout
	signoff run signoff/core.toml

# ---- Every bench at every corner ----------------------------------------------------
signoff: layout
	signoff run $(CONFIG)

# ---- Filter-to-replica f0 spread over 30 mismatch seeds, into doc/mismatch.md ----------
mismatch:
	$(PYTHON) benches/mismatch/run.py

# ---- Block benches at the crossed corners, into doc/crossings.md ------------------------
crossings: layout
	$(PYTHON) benches/blocks/crossings.py 2

pending:
	@cat signoff/pending

# ---- Trim search logic through OpenROAD, its slack and route violations ----------
flow:
	$(PYTHON) benches/flow.py

# ---- Generated test inputs ------------------------------------------------------------
cases:
	$(PYTHON) tests/cases/make_cases.py

# ---- Datasheet figures from the last sign-off run -----------------------------------
# Fails, naming the file, when a bench's run is missing from RUNS.
RUNS ?= build/signoff/buntune/spec
plots: layout
	$(PYTHON) doc/plots.py $(RUNS)
	$(PYTHON_EXE) layout/plot.py
