# ----------------------------------------------------------------------------
# Makefile  gamma-boost simulation, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG ?= signoff/gamma_boost.toml
BENCH  ?= ac
CORNER ?= tt

.PHONY: all sim test bench signoff pending

all: test

# ------------------------------------------------------------ main job ------
# ac and tran at the typical corner, nominal devices
sim:
	signoff sim $(CONFIG) ac --corner tt --samples 0
	signoff sim $(CONFIG) tran --corner tt --samples 0

# ------------------------------------------------------------ tests ---------
test:
	tclsh tests/meas.test

# ------------------------------------------------------------ one bench -----
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# ------------------------------------------------------------ sign-off ------
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending
