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
	tclsh tests/twotone.test
	tclsh tests/crossings.test

# ------------------------------------------------------------ one bench -----
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# ------------------------------------------------------------ sign-off ------
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# ------------------------------------------------------------ run records ---
# Date, commit and the changed sources, at the head of each run outside CI
RUN_STAMP = echo "date: $$(date)"; \
	echo "commit: $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
	echo "changed: $$(git status --porcelain -- ip bench meas sweeps 2>/dev/null \
	    | sed 's/^...//' | tr '\n' ' ')"

# ------------------------------------------------------------ crossings -----
# Every bench once at each range crossing, outside CI. Runs of one bench share
# a build folder in signoff, so a bench takes its crossings in turn while two
# benches run at once. tran is the longest, so it starts first.
CROSSING_CONFIG  = sweeps/crossings.toml
CROSSING_LOGS    = build/crossings
CROSSING_BENCHES = tran ac noise stab
CROSSINGS        = ss_cold ff_hot_low ss_passives_low ff_passives_high

.PHONY: crossings $(CROSSING_BENCHES:%=crossing-%)

crossings: layout
	rm -rf $(CROSSING_LOGS)
	mkdir -p $(CROSSING_LOGS) runs
	{ $(RUN_STAMP); } > $(CROSSING_LOGS)/run.txt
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

# ------------------------------------------------------------ two-tone ------
# Transistor two-tone of both modes at tt, outside CI. signoff sim runs the
# deck and meas/post_twotone.tcl. The log holds the date, commit, wall time
# and figures that runs/iip3_transistor.md records.
IIP3_CONFIG = sweeps/iip3_transistor.toml
IIP3_RUN    = build/signoff/iip3_transistor.sim.twotone/spec/twotone/tt
IIP3_LOG    = build/iip3_transistor

.PHONY: iip3-transistor

iip3-transistor: layout
	mkdir -p $(IIP3_LOG)
	@started=$$(date +%s); \
	{ $(RUN_STAMP); } > $(IIP3_LOG)/run.log; \
	signoff sim $(IIP3_CONFIG) twotone --corner tt --samples 0 \
	    > $(IIP3_LOG)/sim.log 2>&1 || { cat $(IIP3_LOG)/sim.log; exit 1; }; \
	grep -q '^iip3_hg_dbm = ' $(IIP3_RUN)/post.log || { echo "no figures in $(IIP3_RUN)/post.log"; exit 1; }; \
	cp $(IIP3_RUN)/post.log $(IIP3_LOG)/figures.log; \
	echo "wall_s: $$(( $$(date +%s) - started ))" >> $(IIP3_LOG)/run.log; \
	cat $(IIP3_LOG)/figures.log >> $(IIP3_LOG)/run.log; \
	cat $(IIP3_LOG)/run.log

# ------------------------------------------------------------ layout --------
# The drawn core, written under build/layout with Magic's DRC count in the
# log. Magic goes on to its prompt after an error in the script, so stdin is
# closed and the GDS is checked.
LAYOUT_GDS = build/layout/gamma_boost_core.gds
LAYOUT_LOG = build/layout/magic.log
MAGIC_RC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout:
	mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/gamma_boost_core.tcl \
	    < /dev/null > $(LAYOUT_LOG) 2>&1 || { cat $(LAYOUT_LOG); exit 1; }
	@test -s $(LAYOUT_GDS) || { cat $(LAYOUT_LOG); echo "no $(LAYOUT_GDS)"; exit 1; }
	@grep '^DRC errors' $(LAYOUT_LOG)

layout-png: layout
	$(PYTHON_EXE) layout/render_png.py $(LAYOUT_GDS) doc/gamma_boost_core_layout.png
