# LEPSA receiver slice
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff pending lane plots channel-plot balance-study

# Tests: measurement scripts, then signoff on every configuration, then what stays open
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Main job: the transistor lane at typical through the 16 dB channel
lane:
	LANE_PLOT=$(CURDIR)/doc/plots/eye_tt.png signoff sim signoff/lepsa.toml lane --corner tt

# Committed plots
plots: channel-plot lane

channel-plot:
	$(PYTHON) -m lepsa.plot_channel doc/plots/channel_loss.png

# Balance point against boost code, both channels, every corner (about 2 minutes on 6 cores)
balance-study:
	$(PYTHON) benches/balance_study.py
