PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CORNER := tt_27C_1v80

.PHONY: all whole plots test pytest signoff pending prelatch-offset clean

all: test

# Whole converter at typical: prints corrected SNDR and peak error
whole:
	signoff sim signoff/bauvik.toml whole --corner $(MAIN_CORNER)

# Prelatch offset with 30 mismatch samples at every corner, longer than CI holds.
# Results are recorded in doc/comparators.md.
PRELATCH_CORNERS := tt_27C_1v80 ss_n40C_1v70 ff_85C_1v90
prelatch-offset:
	@for corner in $(PRELATCH_CORNERS); do \
	  signoff sim signoff/bauvik.toml prelatch --corner $$corner --samples 30 || exit 1; \
	done

# Datasheet plots from the records that make whole leaves (needs matplotlib).
# Writes doc/plots/whole_spectrum.png and doc/plots/whole_error.png.
WHOLE_RUN := build/signoff/bauvik.sim.whole/spec/whole/$(MAIN_CORNER)
plots:
	$(PYTHON) -m bauvik.plots $(WHOLE_RUN) doc/plots --label "(signoff sim whole, tt, schematic)"

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
