# Blolad: build, benches and checks
# Needs ngspice 45, OpenVAF, Magic, Netgen, KLayout, python3 with numpy and pytest (matplotlib for
# the plots) and signoff, the project's sign-off tool: only SIGNOFF PASS, its last line, signs off.

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# Magic's rc file finds the kit through the environment's PDK_ROOT, so it is exported.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS    ?= 2
LEAVES  := couple stage1 stage2 bias branch_lb ctl
CELLS   := $(LEAVES) core
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sparams noise twotone power function kick nfbound model band_switch twotone_lb

# The commit that a record names. make records pins it for every run it makes (RECORD_COMMIT),
# after checking that the tree is clean, so one record's file does not make the next read dirty.
COMMIT = $${RECORD_COMMIT:-$$(git describe --always --dirty 2> /dev/null || echo unknown)}

# One-line stops: a missing tool, or no kit under PDK_ROOT.
need = @for t in $(1); do command -v $$t > /dev/null 2>&1 || { echo "make $@: $$t is not on PATH" >&2; exit 1; }; done
kit = @[ -f "$(MAGICRC)" ] || { echo "make $@: no sky130A kit under PDK_ROOT=$(PDK_ROOT) (set PDK_ROOT)" >&2; exit 1; }

.PHONY: records all bench netlist netlist-check tests layout layout-plot check lock plots nf-bound-plot ground-sweep crossings iip3-corners iip3-doc results results-runs results-doc datasheet-doc compression views model-view mismatch mismatch-doc clean

all: check

# The main job: every bench once at the typical corner, printing its figures (extracted core).
bench: layout
	$(call need,ngspice openvaf signoff $(PYTHON))
	@for b in $(BENCHES); do \
	  signoff sim signoff/blolad.toml $$b --corner tt --samples 0 -j $(JOBS) || exit 1; \
	done

# The extracted top as one self-contained file for a user's deck (tools/netlist.py): the drawn
# cells' extractions, the ladder and coils, the top; the kit's .lib line is the user's.
netlist: layout
	$(call need,signoff $(PYTHON))
	signoff extract signoff/blolad.toml $(LEAVES)
	$(PYTHON) tools/netlist.py build/blolad_extracted.spice $(COMMIT)
	@echo "netlist: build/blolad_extracted.spice"

# That file at work, outside CI (about 30 s): tests/cases/netlist_s21.sp reads S21 at 1.6 GHz
# with the kit's tt models, held to the sparams bench's at tt within 0.01 dB, and iref's voltage.
netlist-check: netlist
	$(call need,ngspice signoff)
	@mkdir -p build/netlist
	@ngspice -b tests/cases/netlist_s21.sp > build/netlist/deck.log 2>&1 && ! grep -qi "error\|warning: can't find" build/netlist/deck.log \
	  || { echo "netlist-check: ngspice failed, see build/netlist/deck.log" >&2; exit 1; }
	@signoff sim signoff/blolad.toml sparams --corner tt --samples 0 -j $(JOBS) > build/netlist/sparams.log \
	  || { echo "netlist-check: bench sparams failed, see build/netlist/sparams.log" >&2; exit 1; }
	@ours=$$(sed -n 's/^s21_1g6_db = //p' build/netlist/deck.log); \
	bench=$$(sed -n 's/^sparams tt: .*s21_1g6_db=\([^,]*\),.*/\1/p' build/netlist/sparams.log); \
	iref=$$(sed -n 's/^iref_v = //p' build/netlist/deck.log); \
	echo "netlist-check: S21 at 1.6 GHz $$ours dB from the file, $$bench dB from bench sparams (tt); iref at $$iref V"; \
	awk -v a="$$ours" -v b="$$bench" 'BEGIN { d = a - b; if (a == "" || b == "" || d > 0.01 || d < -0.01) exit 1 }' \
	  || { echo "netlist-check: the two differ, or one is missing" >&2; exit 1; }

# The drawn core: one Magic run a cell (layout/core.tcl), GDS into build/gds/: the four leaves, then
# core, which draws them again in one cell with the wires between them. Magic exits 0 when its
# script fails, so a run counts only if it wrote a new GDS and logged no Tcl error or refused via.
# Printed: each stage's gate resistance, and from core the wire table (R, L, C of each drawn wire
# and strap), each bus's and via array's current density at ff_cold against the kit's limit, and
# the core's area.
layout:
	$(kit)
	$(call need,magic)
	@mkdir -p build/gds
	@for c in $(CELLS); do \
	  rm -f build/gds/$$c.gds; \
	  CELL=$$c magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/gds/$$c.log 2>&1; \
	  if [ ! -s build/gds/$$c.gds ] || grep -q "^Error\|while executing\|must be at least" build/gds/$$c.log; then \
	    echo "layout: $$c failed, see build/gds/$$c.log" >&2; exit 1; fi; \
	  if [ $$c = core ]; then grep "^wire \|^bus \|^via \|^core: " build/gds/core.log; \
	  else grep -h "Rg =\|um$$" build/gds/$$c.log || true; fi; \
	done

# The layout plot for the README and datasheet, from the built GDS: the assembled core.
layout-plot: layout
	$(call need,$(KLAYOUT_PYTHON))
	LAYOUT_STAMP="make layout-plot (tools/layout_png.py), commit $(COMMIT)" $(KLAYOUT_PYTHON) tools/layout_png.py doc/plots/layout.png build/gds/core.gds

# The measurement code's own tests.
tests:
	$(call need,ngspice patch $(PYTHON))
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null || { echo "make tests: $(PYTHON) lacks numpy or pytest" >&2; exit 1; }
	$(PYTHON) -m pytest -q tests

# The README's test command: the tests, then signoff run, whole, on each configuration; the open
# list is printed; SIGNOFF FAIL or ERROR (or any other last line but PASS and OPEN) fails.
check: tests layout
	$(call need,ngspice openvaf netgen signoff)
	@status=0; \
	for c in $(CONFIGS); do \
	  signoff run $$c > build.signoff.log 2>&1; rc=$$?; cat build.signoff.log; \
	  last=$$(tail -n 1 build.signoff.log); rm -f build.signoff.log; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$rc -eq 0 ] || status=1 ;; *) status=1 ;; esac; \
	done; \
	echo "== signoff/pending: what is not met or not built yet =="; \
	grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'; \
	exit $$status

lock:
	signoff lock

# Datasheet plots (committed PNGs, generated here): sparams and noise at every corner of
# signoff/blolad.toml in each band, one bench at one corner a run (at band 1 the main band's rows
# read as not measured and signoff sim exits 1: the run's files are what counts, and plots.py
# fails on a missing or garbled one), then tools/plots.py draws doc/plots/*.png.
PLOT_CORNERS := tt ss_cold ss_hot ss_hot_rlow ff_cold ss_hot_rlow_chigh
plots: layout
	rm -rf build/plots
	@for c in $(PLOT_CORNERS); do for b in sparams noise; do \
	  signoff sim signoff/blolad.toml $$b --corner $$c --samples 0 > /dev/null || exit 1; \
	  mkdir -p build/plots/$$c && cp -r build/signoff/blolad.sim.$$b/spec/$$b/$$c build/plots/$$c/$$b; \
	  signoff sim signoff/blolad.toml $$b --corner $$c --samples 0 --at band=1 > /dev/null; \
	  cp -r $$(ls -d build/signoff/blolad.sim.$$b/spec/$$b/$${c}_band_1* | grep -v lgnd) build/plots/$$c/$${b}_lb; \
	done; done
	PLOT_RUN="make plots, commit $(COMMIT), extracted core" $(PYTHON) tools/plots.py doc/plots build/plots

# The NF bound at 2.5 GHz against the lower band corner (eqs. 10, 12, 13; tools/nfbound.py) at tt:
# one recorded run of the bench nfbound (build/nfbound/tt), then the plot from that record alone.
nf-bound-plot: layout
	rm -rf build/nfbound && mkdir -p build/nfbound
	signoff sim signoff/blolad.toml nfbound --corner tt --samples 0 > build/nfbound/sim.log
	tail -n 1 build/nfbound/sim.log | grep -q "^Not a sign-off" || { echo "nf-bound-plot: nfbound did not run" >&2; exit 1; }
	cp -r build/signoff/blolad.sim.nfbound/spec/nfbound/tt build/nfbound/tt
	$(PYTHON) tools/nfbound.py --plot build/nfbound/tt doc/plots/nf_bound.png \
	  "bench nfbound at tt ($$(tail -n 1 build/nfbound/sim.log | sed 's/; runs in.*//; s/^Not a sign-off. //'); every drawn cell its extracted layout, C only): .noise of the whole amplifier; linear model, lower bound and eqs. 10, 12, 13 on its block simulations. make nf-bound-plot, commit $(COMMIT)"

# Ground bond sweep: 0 to 1 nH in each ground bond (50 mohm) at tt and ff_cold, bench sparams;
# doc/ground_sweep.md gives the largest inductance that keeps mu above 1. signoff sim exits 1 when a
# row misses, as the larger inductances must; simtable.py fails unless every value was simulated.
SWEEP_LGND := 0,0.025n,0.05n,0.075n,0.1n,0.125n,0.15n,0.175n,0.2n,0.25n,0.3n,0.35n,0.4n,0.5n,0.6n,0.7n,0.8n,0.9n,1n
ground-sweep: layout
	rm -rf build/sweep && mkdir -p build/sweep
	echo $(COMMIT) > build/sweep/commit
	@for c in tt ff_cold; do \
	  signoff sim signoff/blolad.toml sparams --corner $$c --samples 0 --at lgnd=$(SWEEP_LGND) --at rgnd=0.05 > build/sweep/$$c.log; \
	  cp build/signoff/blolad.sim.sparams/spec/values.csv build/sweep/$$c.csv; \
	done
	{ echo "# Ground bond sweep"; echo; \
	  echo "Made by \`make ground-sweep\` (tools/simtable.py), commit $$(cat build/sweep/commit)."; \
	  echo "The last line of signoff sim: \"$$(tail -n 1 build/sweep/tt.log | sed 's/; runs in.*//')\" (so every other block is its extracted layout)."; \
	  echo "Each ground pin (vss, vssin) reaches the ports' ground through lgnd and 50 mohm; bench sparams."; echo; \
	  $(PYTHON) tools/simtable.py --largest mu lgnd 1 $(SWEEP_LGND) build/sweep/tt.csv build/sweep/ff_cold.csv && echo && \
	  $(PYTHON) tools/simtable.py mu,s11,s21 build/sweep/tt.csv build/sweep/ff_cold.csv; } > doc/ground_sweep.md

# Crossings beyond the corners (signoff/extra/crossings.toml), each short bench once, outside CI;
# recorded in doc/crossings.md.
CROSSINGS := ff_hot_lowv_rlow ff_hot_lowv_rhigh ss_cold_rlow ss_hot_highv tt_rlow tt_rhigh ff_cold_lowv_rlow
crossings: layout
	rm -rf build/crossings && mkdir -p build/crossings
	echo $(COMMIT) > build/crossings/commit
	@for c in $(CROSSINGS); do for b in sparams noise power kick; do \
	  signoff sim signoff/extra/crossings.toml $$b --corner $$c --samples 0 > build/crossings/$$c.$$b.log; \
	  cp build/signoff/crossings.sim.$$b/spec/values.csv build/crossings/$$c.$$b.csv; \
	done; done
	{ echo "# Crossings"; echo; \
	  echo "Made by \`make crossings\` (tools/simtable.py), commit $$(cat build/crossings/commit)."; \
	  echo "The last line of signoff sim: \"$$(tail -n 1 build/crossings/tt_rlow.sparams.log | sed 's/; runs in.*//')\" (so every other block is its extracted layout)."; \
	  echo "Benches sparams, noise, power and kick, one run each; settings in signoff/extra/crossings.toml; a figure outside its row's limit is marked (misses)."; echo; \
	  $(PYTHON) tools/simtable.py --corners signoff/extra/crossings.toml s21,s11,nf,mu,mu_ground,power,stability,stability_ground build/crossings/*.csv && echo && \
	  echo "The low band (band = 1) and the band switch's isolation, same runs:"; echo; \
	  $(PYTHON) tools/simtable.py --corners signoff/extra/crossings.toml s21_lb,s11_lb,nf_lb,mu_lb,stability_lb,isolation,isolation_lb,power_lb build/crossings/*.csv; } > doc/crossings.md

# Transistor two-tones at the extremes beside the model's IIP3 (design review R6), outside CI:
# bench twotone at ff_cold and ss_hot_rlow, bench model there and at tt (where it runs its own
# two-tone), each once; doc/iip3_corners.md records them, failures too (signoff sim's exit status
# and log are kept for each, and a missing figure is written as failed, not left out).
IIP3_TWOTONE := ff_cold ss_hot_rlow
IIP3_MODEL := tt ff_cold ss_hot_rlow
iip3-corners: layout
	rm -rf build/iip3 && mkdir -p build/iip3
	echo $(COMMIT) > build/iip3/commit
	@for c in $(IIP3_TWOTONE); do for b in twotone; do $(IIP3_SIM); done; done
	@for c in $(IIP3_MODEL); do for b in model; do $(IIP3_SIM); done; done
	$(MAKE) iip3-doc

# The document alone, from the records in build/iip3 (the commit is the one the runs were made at).
iip3-doc:
	$(PYTHON) model/iip3_corners.py build/iip3 $$(cat build/iip3/commit) $(IIP3_MODEL) > build/iip3/iip3_corners.md
	mv build/iip3/iip3_corners.md doc/iip3_corners.md
IIP3_SIM = signoff sim signoff/blolad.toml $$b --corner $$c --samples 0 > build/iip3/$$c.$$b.log 2>&1; \
	  echo $$? > build/iip3/$$c.$$b.rc; \
	  if [ -d build/signoff/blolad.sim.$$b/spec/$$b/$$c ]; then cp -r build/signoff/blolad.sim.$$b/spec/$$b/$$c build/iip3/$$c.$$b; fi

# The results table (doc/results.md, spliced into README.md between its results marks): every
# row's worst figure on the schematic (signoff sim --schematic, each bench at every corner) beside
# the extracted core's (one signoff run), and S21 at the band points on the extracted core.
results: results-runs results-doc datasheet-doc

results-runs: layout
	rm -rf build/results && mkdir -p build/results
	echo $(COMMIT) > build/results/commit
	@for b in $(BENCHES); do \
	  signoff sim signoff/blolad.toml $$b --schematic > build/results/$$b.log; \
	  tail -n 1 build/results/$$b.log | grep -q "^Not a sign-off" || { echo "results: $$b did not run" >&2; exit 1; }; \
	  cp build/signoff/blolad.sim.$$b/spec/values.csv build/results/$$b.schematic.csv; \
	done
	@start=$$(date +%s); signoff run signoff/blolad.toml > build/results/run.log; \
	echo $$(( $$(date +%s) - start )) > build/results/run.seconds; \
	tail -n 1 build/results/run.log | grep -q "^SIGNOFF \(PASS\|OPEN\|FAIL\)" || { echo "results: signoff run did not finish" >&2; exit 1; }
	signoff run signoff/branch_lb.toml > build/results/branch_lb.log; \
	tail -n 1 build/results/branch_lb.log | grep -q "^SIGNOFF \(PASS\|OPEN\|FAIL\)" || { echo "results: signoff run of branch_lb did not finish" >&2; exit 1; }

# The document alone, from the records in build/results and build/signoff/blolad.
results-doc:
	{ echo "# Results"; echo; \
	  echo "Made by \`make results\` (tools/simtable.py), commit $$(cat build/results/commit)."; \
	  echo "Schematic: \`signoff sim signoff/blolad.toml BENCH --schematic\`, each bench at every corner, every block its schematic."; \
	  echo "Extracted: \`signoff run signoff/blolad.toml\` ($$(cat build/results/run.seconds) s), couple, stage1, stage2, bias, branch_lb and ctl their extracted layouts (C), the ladders and coils schematic; its last line: \"$$(tail -n 1 build/results/run.log)\"."; \
	  echo "The schematic has no block-level layout loads (the drawn blocks' schematics carry no wire-load estimates, and CF, CFb and CL1 are sized for the extracted loads), so it reads high in S21 at the top edge. Rows at band = 1 are the low band's."; \
	  echo "Worst figure of each row over the corners (and mismatch samples, where the row takes them), with where it fell."; echo; \
	  $(PYTHON) tools/simtable.py --results signoff/blolad.toml build/signoff/blolad/report.json build/signoff/blolad/spec/values.csv build/results/*.schematic.csv && echo && \
	  echo "S21 (dB) at 0.8, 1.6 and 2.5 GHz on the extracted core (same run, bench sparams) at tt, the least corner (ss_hot) and the greatest (ff_cold):"; echo; \
	  $(PYTHON) tools/datasheet.py s21points build/signoff/blolad/spec tt,ss_hot,ff_cold; \
	} > build/results/results.md
	mv build/results/results.md doc/results.md
	awk -v f=doc/results.md 'BEGIN { while ((getline l < f) > 0) if (l !~ /^# /) t = t l "\n" } \
	  /<!-- results: make results -->/ { print; printf "%s", t; skip = 1; next } /<!-- end of results -->/ { skip = 0 } !skip' README.md > build/results/README.md
	grep -q "<!-- end of results -->" build/results/README.md && mv build/results/README.md README.md

# Compression at 1.6 GHz on transistors at every corner (benches/compress.sp, eleven tone levels a
# corner, too long for CI): doc/compression.md, spliced into the datasheet. signoff sim exits 1 if
# a row misses; the table fails unless every corner gave its figures.
compression: layout
	rm -rf build/compression && mkdir -p build/compression
	echo $(COMMIT) > build/compression/commit
	signoff sim signoff/extra/records.toml compress --samples 0 > build/compression/run.log || true
	tail -n 1 build/compression/run.log | grep -q "^Not a sign-off" || { echo "compression: signoff sim did not finish" >&2; exit 1; }
	{ echo "Generated by \`make compression\` (tools/datasheet.py) from \`signoff sim signoff/extra/records.toml compress\`, commit $$(cat build/compression/commit), extracted core; a burst from the operating point, with no time for the gate feeds to settle."; echo; \
	  $(PYTHON) tools/datasheet.py compress build/signoff/records.sim.compress/spec $(SHEET_CORNERS); } > build/compression/table.md
	cp build/compression/table.md doc/compression.md

# The datasheet's generated tables, from the same run, and the records of make mismatch and make
# compression.
SHEET_CORNERS := tt,ss_cold,ss_hot,ss_hot_rlow,ff_cold,ss_hot_rlow_chigh
datasheet-doc:
	@run="Generated by \`make results\` (tools/datasheet.py) from \`signoff run signoff/blolad.toml\`, commit $$(cat build/results/commit), extracted core."; \
	for t in sparams lowband bias nfbound stage1 model modelparams switch:tt lowtt:tt; do \
	  c=$${t#*:}; [ "$$c" = "$$t" ] && c=$(SHEET_CORNERS); t=$${t%%:*}; \
	  { echo "$$run"; echo; $(PYTHON) tools/datasheet.py $$t build/signoff/blolad/spec $$c; } > build/results/$$t.md || exit 1; \
	  $(PYTHON) tools/datasheet.py --splice doc/datasheet.md $$t build/results/$$t.md || exit 1; \
	done; \
	{ echo "Generated by \`make results\` (tools/datasheet.py) from \`signoff run signoff/branch_lb.toml\`, commit $$(cat build/results/commit), branch_lb extracted, its neighbours schematic."; echo; \
	  $(PYTHON) tools/datasheet.py branch_lb build/signoff/branch_lb/spec tt,ss_hot_rlow,ff_cold; } > build/results/branch_lb.md || exit 1; \
	$(PYTHON) tools/datasheet.py --splice doc/datasheet.md branch_lb build/results/branch_lb.md || exit 1; \
	for r in mismatch compression iip3_corners; do \
	  grep -v "^# " doc/$$r.md > build/results/$$r.md && $(PYTHON) tools/datasheet.py --splice doc/datasheet.md $$r build/results/$$r.md || exit 1; \
	done

# Touchstone views (views/*.s2p, committed, generated here) of the extracted core at tt and at the
# least (ss_hot) and greatest (ff_cold) S21 corners, bench sparams, one corner and band a run: a
# two-port per band, port 1 the selected input and the other input ended in 50 ohm
# (blolad_CORNER.s2p the main band from rfin, blolad_lb_CORNER.s2p the low band from rfin_lb);
# only the ladders and coils may be schematic. tools/touchstone.py reads each file back and
# checks its S21 against the bench's printed figures.
VIEW_CORNERS := tt ss_hot ff_cold
VIEW_SCHEMATIC := Not a sign-off. Schematic of ladder, ladder_lb
views: layout
	rm -rf build/views && mkdir -p build/views
	@commit=$(COMMIT); \
	for b in 0 1; do for c in $(VIEW_CORNERS); do \
	  if [ $$b = 0 ]; then name=blolad_$$c; what="main band, port 1 rfin"; else name=blolad_lb_$$c; what="low band, port 1 rfin_lb"; fi; \
	  signoff sim signoff/blolad.toml sparams --corner $$c --samples 0 --at band=$$b -j 2 > build/views/$$name.log; \
	  last=$$(tail -n 1 build/views/$$name.log | sed 's/; runs in.*//'); \
	  [ "$$last" = "$(VIEW_SCHEMATIC)" ] || { echo "views: $$c band $$b: $$last" >&2; exit 1; }; \
	  run=$$(ls -d build/signoff/blolad.sim.sparams/spec/sparams/$${c}_band_$$b* | grep -v lgnd); \
	  [ $$(echo "$$run" | wc -w) = 1 ] || { echo "views: $$c band $$b: no single run folder" >&2; exit 1; }; \
	  $(PYTHON) tools/touchstone.py $$run build/views/$$name.s2p \
	    "Blolad, wideband LNA on SKY130: S-parameters, $$what, port 2 rfout, 50 ohm; the other input ended in 50 ohm" \
	    "Generated by make views (tools/touchstone.py, bench sparams), commit $$commit" \
	    "Corner $$c, band $$b: $$(head -n 1 $$run/run.sp | sed 's/^\* run at //')" \
	    "Extracted core: every drawn cell from Magic (capacitance); ladders and coils schematic" \
	    "signoff sim signoff/blolad.toml sparams --corner $$c --samples 0 --at band=$$b: $$last" \
	    "Bias: 100 uA into iref, ideal ground (no bond); merged grid: 10 MHz to 20 GHz log, 0.4 to 0.8 GHz in 5 MHz and 0.8 to 2.5 GHz in 10 MHz steps" \
	    > build/views/$$name.check || exit 1; \
	  echo "views: $$name: $$(tr '\n' ' ' < build/views/$$name.check)"; \
	done; done
	mkdir -p views && cp build/views/*.s2p views/

# The model as a view (model/view.py): for each corner of signoff/blolad.toml, the bench model
# (one signoff sim over the corners, extracted core) fits the model, then
# build/model/blolad_model_CORNER.sp is written from that corner's run folder: one subcircuit
# (rfin rfout vdd vss vssin) with the fitted card, the top's wires, the ladder, couple and coils;
# beside it build/model/blolad.osdi, which the deck loads.
# A corner whose bench gave no figures stops the target (a missed row still writes its deck).
model-view: layout
	$(call need,ngspice openvaf signoff $(PYTHON))
	rm -rf build/model && mkdir -p build/model
	openvaf model/blolad.va -o build/model/blolad.osdi > build/model/openvaf.log 2>&1 \
	  || { echo "model-view: openvaf failed, see build/model/openvaf.log" >&2; exit 1; }
	@commit=$(COMMIT); \
	corners=$$($(PYTHON) model/view.py corners signoff/blolad.toml) || exit 1; \
	signoff sim signoff/blolad.toml model --samples 0 -j $(JOBS) > build/model/sim.log 2>&1; \
	for c in $$corners; do \
	  grep -q "^model $$c: " build/model/sim.log \
	    || { echo "model-view: bench model gave no figures at $$c, see build/model/sim.log" >&2; exit 1; }; \
	  $(PYTHON) model/view.py deck build/signoff/blolad.sim.model/spec/model/$$c $$c $$commit build/model || exit 1; \
	done

# Mismatch at tt on the extracted core (signoff/extra/mismatch.toml): MISMATCH_SAMPLES samples of
# sparams and of noise, two ngspice at a time, into doc/mismatch.md. signoff sim exits 1 when a
# sample misses a row; the record needs its last line, and shows every failed run.
MISMATCH_SAMPLES := 100
mismatch: layout
	rm -rf build/mismatch && mkdir -p build/mismatch
	echo $(COMMIT) > build/mismatch/commit
	@for b in sparams noise; do \
	  start=$$(date +%s); \
	  signoff sim signoff/extra/mismatch.toml $$b --corner tt --samples $(MISMATCH_SAMPLES) -j 2 > build/mismatch/$$b.log; \
	  echo $$(( $$(date +%s) - start )) > build/mismatch/$$b.seconds; \
	  tail -n 1 build/mismatch/$$b.log | grep -q "^Not a sign-off" || { echo "mismatch: $$b did not run" >&2; exit 1; }; \
	  cp build/signoff/mismatch.sim.$$b/spec/values.csv build/mismatch/$$b.csv; \
	done
	$(MAKE) --no-print-directory mismatch-doc

# The document alone, from the records in build/mismatch (the commit is the one the runs were made at).
mismatch-doc:
	{ echo "# Mismatch at tt"; echo; \
	  echo "Made by \`make mismatch\` (tools/simtable.py), commit $$(cat build/mismatch/commit): extracted core (couple, stage1, stage2, bias, branch_lb and ctl from Magic, capacitance; ladders and coils schematic)."; \
	  echo "Runs: \`signoff sim signoff/extra/mismatch.toml sparams --corner tt --samples $(MISMATCH_SAMPLES) -j 2\` ($$(cat build/mismatch/sparams.seconds) s) and the same for noise ($$(cat build/mismatch/noise.seconds) s); their last lines: \"$$(tail -n 1 build/mismatch/sparams.log | sed 's/; runs in.*//')\" and \"$$(tail -n 1 build/mismatch/noise.log | sed 's/; runs in.*//')\"."; \
	  echo "Each sample is one run with the kit's device mismatch (fixed seeds 1 to $(MISMATCH_SAMPLES)); a run that gave no figure is counted under failed runs. Nominal: the same bench at tt without mismatch. Std dev over the samples, n - 1."; echo; \
	  $(PYTHON) tools/simtable.py --spread signoff/extra/mismatch.toml $(MISMATCH_SAMPLES) s21_mismatch,s11_mismatch,mu_mismatch,nf_mismatch build/mismatch/sparams.csv build/mismatch/noise.csv; \
	} > build/mismatch/mismatch.md
	mv build/mismatch/mismatch.md doc/mismatch.md

# Every record that the documents quote, from one commit of a clean tree, in this order (the
# results last: they splice compression, mismatch and IIP3 corners into the datasheet). Fails if
# the tree is dirty before, or if a file other than a record changed after.
RECORDS := compression mismatch iip3-corners crossings ground-sweep views plots nf-bound-plot layout-plot results
RECORD_FILES := README.md doc/datasheet.md doc/results.md doc/compression.md doc/mismatch.md \
  doc/iip3_corners.md doc/crossings.md doc/ground_sweep.md doc/plots/sparams.png doc/plots/nf.png \
  doc/plots/nf_bound.png doc/plots/layout.png doc/plots/sparams_lb.png doc/plots/nf_lb.png \
  $(addprefix views/blolad_,$(addsuffix .s2p,$(VIEW_CORNERS))) \
  $(addprefix views/blolad_lb_,$(addsuffix .s2p,$(VIEW_CORNERS)))
records:
	@[ -z "$$(git status --porcelain)" ] || { echo "make records: the tree is not clean (commit first)" >&2; exit 1; }
	@commit=$$(git describe --always); echo "records: commit $$commit: $(RECORDS)"; \
	for t in $(RECORDS); do RECORD_COMMIT=$$commit $(MAKE) --no-print-directory $$t || { echo "make records: $$t failed" >&2; exit 1; }; done; \
	other=$$(git status --porcelain --untracked-files=all | cut -c4- | grep -vxF $(addprefix -e ,$(RECORD_FILES))); \
	[ -z "$$other" ] || { echo "make records: files other than records changed: $$other" >&2; exit 1; }; \
	echo "records: done at $$commit; commit the records"

clean:
	rm -rf build
