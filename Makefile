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
sim: layout
	signoff sim $(CONFIG) ac --corner tt --samples 0
	signoff sim $(CONFIG) tran --corner tt --samples 0

# ------------------------------------------------------------ tests ---------
test:
	tclsh tests/meas.test
	tclsh tests/twotone.test
	tclsh tests/model.test
	tclsh tests/diff.test
	tclsh tests/diff_model.test
	tclsh tests/fom.test
	tclsh tests/diff_plots.test

# ------------------------------------------------------------ model ---------
# The model bench compiles the Verilog-A into each run folder itself. This
# target compiles it once, to check it alone.
.PHONY: model

model:
	mkdir -p build/model
	openvaf model/gb_gm.va -o build/model/gb_gm.osdi

# ------------------------------------------------------------ one bench -----
bench: layout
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
# Every bench at the range crossings and the three corners, outside CI,
# judged by signoff run on the crossing configuration. A missed row is a
# result, so the verdict goes into the record instead of stopping make. The
# record is signoff's own table and per-run values under a short header.
CROSSING_CONFIG = sweeps/crossings.toml
CROSSING_SPEC   = build/signoff/crossings/spec
CROSSING_LOG    = build/crossings.log

.PHONY: crossings

crossings: layout
	mkdir -p runs
	rm -rf $(CROSSING_SPEC)
	@started=$$(date +%s); \
	signoff run $(CROSSING_CONFIG) --only spec > $(CROSSING_LOG) 2>&1; \
	wall=$$(( $$(date +%s) - started )); \
	for file in table.md values.csv; do \
	    test -s $(CROSSING_SPEC)/$$file || { cat $(CROSSING_LOG); echo "no $(CROSSING_SPEC)/$$file"; exit 1; }; \
	done; \
	{ echo "<!-- Written by make crossings from the files of signoff run. Do not edit. -->"; \
	  echo; echo "# gamma-boost at the range crossings"; echo; \
	  echo "Command: signoff run $(CROSSING_CONFIG) --only spec, on the extracted core."; echo; \
	  { $(RUN_STAMP); } | sed 's/$$/  /'; \
	  echo "wall time: $$wall s  "; \
	  echo "verdict: $$(tail -n 1 $(CROSSING_LOG))"; echo; \
	  echo "## Rows, worst over every corner and crossing"; echo; \
	  cat $(CROSSING_SPEC)/table.md; echo; \
	  echo "## Every run"; echo; echo '```'; \
	  cat $(CROSSING_SPEC)/values.csv; echo '```'; } > runs/crossings.md; \
	tail -n 1 $(CROSSING_LOG)

# ------------------------------------------------------------ two-tone ------
# Transistor two-tone of both modes at two levels per tone, at tt and
# ff_cold, outside CI. Each case is its own run with one ngspice thread, all
# side by side, so the record takes about the time of one case. The model
# bench then runs at the same corners, and meas/iip3_record.tcl writes the
# figures, the agreement and the speed ratio that runs/iip3_transistor.md
# records.
IIP3_CONFIG  = sweeps/iip3_transistor.toml
IIP3_CORNERS = tt,ff_cold
IIP3_JOBS   ?= 8
IIP3_SPEC    = build/signoff/iip3_transistor.sim
IIP3_LOG     = build/iip3_transistor

.PHONY: iip3-transistor

iip3-transistor: layout
	mkdir -p $(IIP3_LOG)
	@{ $(RUN_STAMP); } > $(IIP3_LOG)/run.log; \
	started=$$(date +%s); \
	signoff sim $(IIP3_CONFIG) twotone --corner $(IIP3_CORNERS) --samples 0 \
	    --at mode_hg=1,0 --at tone_dbm=-30,-25 -j $(IIP3_JOBS) \
	    > $(IIP3_LOG)/sim.log 2>&1 || { cat $(IIP3_LOG)/sim.log; exit 1; }; \
	echo "transistor_wall_s: $$(( $$(date +%s) - started ))" >> $(IIP3_LOG)/run.log; \
	started=$$(date +%s); \
	signoff sim $(IIP3_CONFIG) model --corner $(IIP3_CORNERS) --samples 0 \
	    > $(IIP3_LOG)/model.log 2>&1 || { cat $(IIP3_LOG)/model.log; exit 1; }; \
	echo "model_wall_s: $$(( $$(date +%s) - started ))" >> $(IIP3_LOG)/run.log; \
	tclsh meas/iip3_record.tcl $(IIP3_SPEC).twotone/spec/twotone \
	    $(IIP3_SPEC).model/spec/model $(IIP3_CORNERS) >> $(IIP3_LOG)/run.log
	cat $(IIP3_LOG)/run.log

# ------------------------------------------------------------ model terms ---
# The model bench at ss_hot with and without the body terms and output
# conductances of both halves, outside CI, for runs/model_terms.md.
TERMS_CONFIG = sweeps/model_terms.toml
TERMS_LOG    = build/model_terms

.PHONY: model-terms

model-terms: layout
	mkdir -p $(TERMS_LOG)
	@{ $(RUN_STAMP); } > $(TERMS_LOG)/run.log; \
	for bench in model_full model_plain; do \
	    run=build/signoff/model_terms.sim.$$bench/spec/$$bench/ss_hot; \
	    signoff sim $(TERMS_CONFIG) $$bench --corner ss_hot --samples 0 \
	        > $(TERMS_LOG)/$$bench.log 2>&1 || { cat $(TERMS_LOG)/$$bench.log; exit 1; }; \
	    grep -q '^gain_err_hg_db = ' $$run/command.log || { echo "no figures in $$run/command.log"; exit 1; }; \
	    sed "s/^/$$bench: /" $$run/command.log >> $(TERMS_LOG)/run.log; \
	done; \
	cat $(TERMS_LOG)/run.log

# ------------------------------------------------------------ layout --------
# The drawn core, written under build/layout with Magic's DRC count in the
# log. Magic goes on to its prompt after an error in the script, so stdin is
# closed and the GDS is checked.
LAYOUT_GDS = build/layout/gamma_boost_core.gds
LAYOUT_LOG = build/layout/magic.log
MAGIC_RC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-core layout-png

# both drawn cells
layout: layout-core layout-diff

layout-core:
	mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/gamma_boost_core.tcl \
	    < /dev/null > $(LAYOUT_LOG) 2>&1 || { cat $(LAYOUT_LOG); exit 1; }
	@test -s $(LAYOUT_GDS) || { cat $(LAYOUT_LOG); echo "no $(LAYOUT_GDS)"; exit 1; }
	@grep '^DRC errors' $(LAYOUT_LOG)

layout-png: layout-core
	$(PYTHON_EXE) layout/render_png.py $(LAYOUT_GDS) doc/gamma_boost_core_layout.png

# The differential cell, drawn the same way
DIFF_GDS = build/layout/gamma_boost_diff_core.gds
DIFF_LOG = build/layout/magic_diff.log

.PHONY: layout-diff layout-diff-png

layout-diff:
	mkdir -p build/layout
	rm -f $(DIFF_GDS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/gamma_boost_diff_core.tcl \
	    < /dev/null > $(DIFF_LOG) 2>&1 || { cat $(DIFF_LOG); exit 1; }
	@test -s $(DIFF_GDS) || { cat $(DIFF_LOG); echo "no $(DIFF_GDS)"; exit 1; }
	@grep '^DRC errors' $(DIFF_LOG)

layout-diff-png: layout-diff
	$(PYTHON_EXE) layout/render_png.py $(DIFF_GDS) doc/gamma_boost_diff_core_layout.png

# ------------------------------------------------------------ datasheet -----
# Swept curves of both extracted cells, the models' two-tone curves, the
# differential balance over mismatch and the figure of merit at tt, outside
# CI. The plot benches run bench/plots.sp and bench/diff_plots.sp, the model
# benches add four levels beside their base level, and diff_ac runs with its
# 20 fixed-seed samples. Data files are copied to build/plots and drawn by
# the gnuplot scripts in doc/plot, whose footnotes name the commit.
PLOTS_CONFIG      = sweeps/plots.toml
PLOTS_RUN         = build/signoff/plots.sim.plots/spec/plots/tt
PLOTS_MODEL       = build/signoff/plots.sim.model/spec/model/tt
DIFF_PLOTS_CONFIG = sweeps/diff_plots.toml
DIFF_PLOTS_RUN    = build/signoff/diff_plots.sim.diff_plots/spec/diff_plots/tt
DIFF_PLOTS_MODEL  = build/signoff/diff_plots.sim.model/spec/model/tt
DIFF_CONFIG       = signoff/gamma_boost_diff.toml
BALANCE_RUN       = build/signoff/gamma_boost_diff.sim.diff_ac/spec/diff_ac
BALANCE_SAMPLES   = 20
TRAN_RUN          = build/signoff/gamma_boost.sim.tran/spec/tran/tt
DIFF_TRAN_RUN     = build/signoff/gamma_boost_diff.sim.diff_tran/spec/diff_tran/tt
PLOTS_DATA        = build/plots
PLOT_CURVES       = gain_hg gain_hl s11_hg s11_hl nf_hg k_hg k_hl
PLOT_SCRIPTS      = gain s11 nf k twotone

# footnotes of the plots, the commit filled in by the recipe
NOTE_CURVES      = the extracted core, tt, make datasheet on commit COMMIT (sweeps/plots.toml, bench plots)
NOTE_MODEL       = the model, tt, make datasheet on commit COMMIT (sweeps/plots.toml, bench model)
NOTE_DIFF_CURVES = the extracted cell, tt, make datasheet on commit COMMIT (sweeps/diff_plots.toml, bench diff_plots)
NOTE_DIFF_MODEL  = the model of half p, tt, make datasheet on commit COMMIT (sweeps/diff_plots.toml, bench model)
NOTE_BALANCE     = the extracted cell, tt, make datasheet on commit COMMIT (signoff/gamma_boost_diff.toml, bench diff_ac, 20 samples)

.PHONY: datasheet

datasheet: layout layout-png layout-diff-png
	mkdir -p $(PLOTS_DATA)
	rm -f $(PLOT_CURVES:%=$(PLOTS_RUN)/%.dat) $(PLOT_CURVES:%=$(DIFF_PLOTS_RUN)/diff_%.dat) $(PLOTS_DATA)/*.dat
	tclsh tests/fom.test

	@# Every bench runs as its own signoff sim, side by side, with one ngspice
	@# thread a run, and the logs are checked once all have ended.
	@started=$$(date +%s); status=0; \
	signoff sim $(PLOTS_CONFIG) plots --corner tt --samples 0 > $(PLOTS_DATA)/sim.log 2>&1 & p1=$$!; \
	signoff sim $(PLOTS_CONFIG) model --corner tt --samples 0 > $(PLOTS_DATA)/model.log 2>&1 & p2=$$!; \
	signoff sim $(DIFF_PLOTS_CONFIG) diff_plots --corner tt --samples 0 > $(PLOTS_DATA)/diff_sim.log 2>&1 & p3=$$!; \
	signoff sim $(DIFF_PLOTS_CONFIG) model --corner tt --samples 0 > $(PLOTS_DATA)/diff_model.log 2>&1 & p4=$$!; \
	signoff sim $(DIFF_CONFIG) diff_ac --corner tt --samples $(BALANCE_SAMPLES) -j 2 > $(PLOTS_DATA)/balance.log 2>&1 & p5=$$!; \
	signoff sim signoff/gamma_boost.toml tran --corner tt --samples 0 > $(PLOTS_DATA)/tran.log 2>&1 & p6=$$!; \
	signoff sim $(DIFF_CONFIG) diff_tran --corner tt --samples 0 > $(PLOTS_DATA)/diff_tran.log 2>&1 & p7=$$!; \
	for pid in $$p1 $$p2 $$p3 $$p4 $$p5 $$p6 $$p7; do wait $$pid || status=1; done; \
	echo "datasheet benches: $$(( $$(date +%s) - started )) s wall time"; \
	if [ $$status -ne 0 ]; then \
	    for log in sim model diff_sim diff_model balance tran diff_tran; do \
	        echo "-- $$log"; tail -n 20 $(PLOTS_DATA)/$$log.log; \
	    done; exit 1; \
	fi

	@# single-ended curves and two-tone
	cat $(PLOTS_RUN)/post.log
	@for curve in $(PLOT_CURVES); do \
	    test -s $(PLOTS_RUN)/$$curve.dat || { echo "no $(PLOTS_RUN)/$$curve.dat"; exit 1; }; \
	    cp $(PLOTS_RUN)/$$curve.dat $(PLOTS_DATA)/; \
	done
	test -s $(PLOTS_MODEL)/twotone_hg.dat || { echo "no $(PLOTS_MODEL)/twotone_hg.dat"; exit 1; }
	cp $(PLOTS_MODEL)/twotone_hg.dat $(PLOTS_DATA)/
	grep -E '^(iip3|p1db|tone_gain)_' $(PLOTS_MODEL)/command.log

	@# differential curves and two-tone of half p
	cat $(DIFF_PLOTS_RUN)/post.log
	@for curve in $(PLOT_CURVES); do \
	    test -s $(DIFF_PLOTS_RUN)/diff_$$curve.dat || { echo "no $(DIFF_PLOTS_RUN)/diff_$$curve.dat"; exit 1; }; \
	    cp $(DIFF_PLOTS_RUN)/diff_$$curve.dat $(PLOTS_DATA)/; \
	done
	test -s $(DIFF_PLOTS_MODEL)/diff_twotone_hg.dat || { echo "no $(DIFF_PLOTS_MODEL)/diff_twotone_hg.dat"; exit 1; }
	cp $(DIFF_PLOTS_MODEL)/diff_twotone_hg.dat $(PLOTS_DATA)/

	@# differential balance over the mismatch samples
	@{ echo "# sample, amplitude imbalance (dB), phase imbalance (deg)"; \
	  echo "# written by make datasheet from $(BALANCE_RUN)/tt_sample_*/post.log"; \
	  for sample in $$(seq 1 $(BALANCE_SAMPLES)); do \
	    log=$(BALANCE_RUN)/tt_sample_$$sample/post.log; \
	    amplitude=$$(awk '$$1 == "amp_imbalance_db" {print $$3}' $$log); \
	    phase=$$(awk '$$1 == "phase_imbalance_deg" {print $$3}' $$log); \
	    test -n "$$amplitude" -a -n "$$phase" || { echo "no imbalance in $$log" >&2; exit 1; }; \
	    echo "$$sample $$amplitude $$phase"; \
	  done; } > $(PLOTS_DATA)/diff_balance.dat

	@# figure of merit from the runs above and the transient power at tt
	{ tclsh meas/fom.tcl single gain=$(PLOTS_RUN)/post.log:gain_hg_db \
	      s21=$(PLOTS_RUN)/post.log:s21_hg_db iip3=$(PLOTS_MODEL)/command.log:iip3_hg_dbm \
	      nf=$(PLOTS_RUN)/post.log:nf_hg_db pdc=$(TRAN_RUN)/post.log:power_hg_mw && \
	  tclsh meas/fom.tcl diff gain=$(DIFF_PLOTS_RUN)/post.log:gain_hg_db \
	      s21=$(DIFF_PLOTS_RUN)/post.log:s21_hg_db iip3=$(DIFF_PLOTS_MODEL)/command.log:iip3_hg_p_dbm \
	      nf=$(DIFF_PLOTS_RUN)/post.log:nf_hg_db pdc=$(DIFF_TRAN_RUN)/post.log:power_hg_mw; \
	} > $(PLOTS_DATA)/fom.txt || { cat $(PLOTS_DATA)/fom.txt; exit 1; }
	cat $(PLOTS_DATA)/fom.txt

	tclsh meas/wiring.tcl $(PLOTS_RUN)/cells.spice > $(PLOTS_DATA)/wiring.txt

	@# pictures
	@commit=$$(git rev-parse --short HEAD); \
	for script in gain s11 nf k; do \
	    gnuplot -e "note = \"$(subst COMMIT,$$commit,$(NOTE_CURVES))\"" doc/plot/$$script.gp || exit 1; \
	done; \
	gnuplot -e "note = \"$(subst COMMIT,$$commit,$(NOTE_MODEL))\"" doc/plot/twotone.gp || exit 1; \
	diff_note="$(subst COMMIT,$$commit,$(NOTE_DIFF_CURVES))"; \
	gnuplot -e "prefix = \"diff_\"; note = \"$$diff_note\"; heading = \"Differential gain, half the open-circuit source voltage to rfoutp - rfoutn\"" \
	    doc/plot/gain.gp || exit 1; \
	gnuplot -e "prefix = \"diff_\"; note = \"$$diff_note\"; heading = \"S11 at the 50 ohm side of the balun\"" \
	    doc/plot/s11.gp || exit 1; \
	gnuplot -e "prefix = \"diff_\"; note = \"$$diff_note\"; heading = \"High-gain noise figure, balun included, 50 ohm source at 290 K\"" \
	    doc/plot/nf.gp || exit 1; \
	gnuplot -e "prefix = \"diff_\"; note = \"$$diff_note\"; heading = \"Rollett K, 50 ohm source to the differential output, mixer removed\"" \
	    doc/plot/k.gp || exit 1; \
	gnuplot -e "prefix = \"diff_\"; note = \"$(subst COMMIT,$$commit,$(NOTE_DIFF_MODEL))\"; \
	    heading = \"Differential half p, high-gain two-tone, 2.449 and 2.451 GHz\"; \
	    xtext = \"Input power per tone at the 50 ohm side of the balun (dBm)\"; \
	    ytext = \"Output amplitude at the half's rfout (dBV)\"" doc/plot/twotone.gp || exit 1; \
	gnuplot -e "note = \"$(subst COMMIT,$$commit,$(NOTE_BALANCE))\"" doc/plot/balance.gp || exit 1

# ------------------------------------------------------------ xschem --------
# Both cells' symbols against their .subckt lines, and the single-ended
# symbol netlisted by xschem in the ac bench network, run by ngspice at tt
# and compared with the ac bench on the schematic.
.PHONY: xschem-bench

xschem-bench:
	./xschem/run_tb.sh
