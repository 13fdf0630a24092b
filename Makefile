# Blolad: build, benches and checks. Needs ngspice 45, python3 with numpy (pytest for the tests),
# and signoff, the project's sign-off tool (only SIGNOFF PASS, its last line, is signed off).

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sparams noise twotone power function kick

.PHONY: all bench tests check lock plots clean

all: check

# The main job: every bench once at the typical corner, printing its figures (schematic).
bench:
	@for b in $(BENCHES); do \
	  signoff sim signoff/blolad.toml $$b --corner tt --samples 0 || exit 1; \
	done

# The measurement code's own tests.
tests:
	$(PYTHON) -m pytest -q tests

# The README's test command: the tests, then signoff run, whole, on each configuration; the open
# list is printed; SIGNOFF FAIL or ERROR (or any other last line but PASS and OPEN) fails.
check: tests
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
# signoff/blolad.toml, one bench at one corner a run, then tools/plots.py draws docs/plots/*.png.
PLOT_CORNERS := tt ss_cold ss_hot ss_hot_rlow ff_cold ss_hot_rlow_chigh
plots:
	rm -rf build/plots
	@for c in $(PLOT_CORNERS); do for b in sparams noise; do \
	  signoff sim signoff/blolad.toml $$b --corner $$c --samples 0 > /dev/null || exit 1; \
	  mkdir -p build/plots/$$c && cp -r build/signoff/blolad.sim.$$b/spec/$$b/$$c build/plots/$$c/$$b; \
	done; done
	PLOT_RUN="make plots, commit $$(git rev-parse --short HEAD)" $(PYTHON) tools/plots.py docs/plots build/plots

clean:
	rm -rf build
