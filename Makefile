# LEPSA receiver slice
VENV := build/venv
PYTHON := $(VENV)/bin/python
ENVIRONMENT := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The benches run as python3 under signoff, so the project's environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test pytest signoff pending lane plots channel-plot balance-study

# Tests: measurement scripts, then signoff on every configuration, then what stays open
test: pytest signoff pending

$(ENVIRONMENT): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

pytest: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests

signoff: $(ENVIRONMENT)
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Main job: the transistor lane at typical through the 16 dB channel
lane: $(ENVIRONMENT)
	LANE_PLOT=$(CURDIR)/doc/plots/eye_tt.png signoff sim signoff/lepsa.toml lane --corner tt

# Committed plots
plots: channel-plot lane balance-study

channel-plot: $(ENVIRONMENT)
	$(PYTHON) -m lepsa.plot_channel doc/plots/channel_loss.png

# Balance point against boost code, both channels, every corner (about 2 minutes on 6 cores)
balance-study: $(ENVIRONMENT)
	$(PYTHON) benches/balance_study.py
