# ----------------------------------------------------------------------------
# Makefile    Tests, benches and sign-off of buntune
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/buntune.toml

.PHONY: test system signoff cases pending plots

# ---- Measurement and bench tests ----------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ---- Whole circuit from a cold start at typical -----------------------------------
system:
	signoff sim $(CONFIG) system --corner tt

# ---- Every bench at every corner ----------------------------------------------------
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# ---- Generated test inputs ------------------------------------------------------------
cases:
	$(PYTHON) tests/cases/make_cases.py

# ---- Datasheet figures from the last sign-off run -----------------------------------
RUNS := build/signoff/buntune/spec
plots:
	$(PYTHON) doc/plots.py $(RUNS)/tuned/tt $(RUNS)/system/tt
