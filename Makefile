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

# ------------------------------------------------------------ crossings -----
# Every bench once at each range crossing, outside CI. Runs of one bench share
# a build folder in signoff, so a bench takes its crossings in turn while two
# benches run at once. tran is the longest, so it starts first.
CROSSING_CONFIG  = sweeps/crossings.toml
CROSSING_LOGS    = build/crossings
CROSSING_BENCHES = tran ac noise stab
CROSSINGS        = ss_cold ff_hot_low ss_passives_low ff_passives_high

.PHONY: crossings $(CROSSING_BENCHES:%=crossing-%)

crossings:
	rm -rf $(CROSSING_LOGS)
	mkdir -p $(CROSSING_LOGS) runs
	echo "date: $$(date)" > $(CROSSING_LOGS)/run.txt
	echo "commit: $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)" >> $(CROSSING_LOGS)/run.txt
	echo "changed: $$(git status --porcelain -- ip bench meas sweeps 2>/dev/null \
	    | sed 's/^...//' | tr '\n' ' ')" >> $(CROSSING_LOGS)/run.txt
	echo "started: $$(date +%s.%N)" >> $(CROSSING_LOGS)/run.txt
	$(MAKE) -j2 --no-print-directory $(CROSSING_BENCHES:%=crossing-%)
	echo "ended: $$(date +%s.%N)" >> $(CROSSING_LOGS)/run.txt
	tclsh meas/crossings.tcl $(CROSSING_LOGS) $(CROSSING_CONFIG) \
	    "$(CROSSING_BENCHES)" "$(CROSSINGS)" runs/crossings.md

# signoff sim exits 1 on a missed row. The loop writes the status into the log
# and goes on, because a miss is a result that meas/crossings.tcl records.
$(CROSSING_BENCHES:%=crossing-%): crossing-%:
	@for corner in $(CROSSINGS); do \
	    command="signoff sim $(CROSSING_CONFIG) $* --corner $$corner --samples 0"; \
	    log=$(CROSSING_LOGS)/$*.$$corner.log; \
	    started=$$(date +%s.%N); \
	    { echo "command: $$command"; $$command 2>&1; \
	      echo "status: $$? started: $$started ended: $$(date +%s.%N)"; } > $$log; \
	    echo "$* $$corner: $$(tail -n 1 $$log)"; \
	done
