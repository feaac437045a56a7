PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: deps test unit signoff selftest tables crossings sampler-deck reltol-case history-case

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# unit tests, then every sign-off configuration whole
test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the self-test of the whole converter on transistors at tt: codes, histograms, trip points, alpha
selftest: deps
	signoff sim signoff/rimtrip.toml converter --corner tt_1p20V_27C --at fclk=200e6
	@grep -h '^\*' build/signoff/rimtrip.sim.converter/spec/converter/tt_1p20V_27C_fclk_200000000.0/command.log

tables:
	$(PYTHON) -m rimtrip.gmid doc/tables build/tables

crossings:
	$(PYTHON) -m rimtrip.crossings build/crossings

sampler-deck:
	$(PYTHON) -m rimtrip.deck benches/sampler.sp ss_1p08V_m40C build/sampler_ss

# model bench's slow pair at reltol 1e-3, 1e-4 and 1e-5, six processes at once
reltol-case:
	$(PYTHON) -m rimtrip.reltol_case build/reltol_case

# a shifted ramp alone from power-up against the same ramp after a plain one
history-case:
	$(PYTHON) -m rimtrip.history_case build/history_case
