PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: deps test unit signoff layout layout-png selftest tables crossings crossing-benches sampler-deck reltol-case \
  history-case decision-curve datasheet-plots replica-check ladder-mismatch

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# unit tests, then every sign-off configuration whole
test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side: the slice's short runs fill the cores that the long
# converter runs leave idle, and each log is printed once its run has ended.
signoff: layout
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/signoff-$$name.log"; \
	  signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# the self-test of the whole converter on transistors at tt: codes, histograms, trip points, alpha
selftest: deps
	signoff sim signoff/rimtrip.toml converter --corner tt_1p20V_27C --at fclk=200e6
	@grep -h '^\*' build/signoff/rimtrip.sim.converter/spec/converter/tt_1p20V_27C_fclk_200000000.0/command.log

tables:
	$(PYTHON) -m rimtrip.gmid doc/tables build/tables

crossings:
	$(PYTHON) -m rimtrip.crossings build/crossings tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C ss_1p32V_m40C \
	  ff_1p08V_85C ss_bcs_1p08V_m40C ff_wcs_1p32V_85C

# each block's shortest bench at the crossings: low and high supply against the corner's own, and
# the passives against the transistors (benches/crossings.toml)
CROSSING_BENCHES := offset decision step heldcap startup
crossing-benches:
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/rimtrip.toml $$bench --corner ss_1p08V_m40C --at vdd=1.32 \
	    --out build/crossings/$${bench}_ss_1p32V_m40C; \
	  signoff sim signoff/rimtrip.toml $$bench --corner ff_1p32V_85C --at vdd=1.08 \
	    --out build/crossings/$${bench}_ff_1p08V_85C; \
	  for corner in ss_1p08V_m40C_fastpassives ff_1p32V_85C_slowpassives; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$${bench}_$$corner; \
	  done; \
	done
	@for corner in ss_1p32V_m40C ff_1p08V_85C ss_bcs_1p08V_m40C ff_wcs_1p32V_85C; do \
	  $(PYTHON) -m rimtrip.deck benches/sampler.sp $$corner build/crossings/sampler_$$corner; \
	done

sampler-deck:
	$(PYTHON) -m rimtrip.deck benches/sampler.sp ss_1p08V_m40C build/sampler_ss

# model bench's slow pair at reltol 1e-3, 1e-4 and 1e-5, six processes at once
reltol-case:
	$(PYTHON) -m rimtrip.reltol_case build/reltol_case

# a shifted ramp alone from power-up against the same ramp after a plain one
history-case:
	$(PYTHON) -m rimtrip.history_case build/history_case

# trip sweep of the lowest slice through its sampler copy and through the whole converter, at tt
replica-check:
	$(PYTHON) -m rimtrip.replica_check build/replica_check

# relative sigma of one ladder unit from the kit's mismatch models
ladder-mismatch:
	$(PYTHON) -m rimtrip.ladder_mismatch build/ladder_mismatch

# the picture of the slice's layout in doc/
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/rimtrip_slice.gds doc/slice_layout.png

# the slice's GDS, and the schematic it is matched against without the estimated wire loads
layout:
	$(PYTHON) layout/rimtrip_slice.py
	@mkdir -p build/layout/schematic
	@for cell in rimtrip_slice rimtrip_comparator; do \
	  grep -v cparasitic netlist/$$cell.spice > build/layout/schematic/$$cell.spice; \
	done

# comparator 1's decision time from 1 to 200 mV overdrive at tt, ss and ff, schematic, one run at a time;
# LABEL names the run in the figure and defaults to the commit
decision-curve:
	$(PYTHON) -m rimtrip.decision_curve build/decision_curve doc/tables/decision_curve.csv \
	  doc/plots/decision_curve.png $(if $(LABEL),--label "$(LABEL)")

# ramp, histogram and trip-point plots from a model bench run folder:
# make datasheet-plots RUN=folder LABEL="run, corner, netlist" [ONLY="ramps histograms trips"]
datasheet-plots:
	$(PYTHON) -m rimtrip.plots "$(RUN)" doc/plots --label "$(LABEL)" $(if $(ONLY),--only $(ONLY))
