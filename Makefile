PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CORNER := tt_27C_1v80

.PHONY: all whole test pytest signoff pending clean

all: test

# Whole converter at typical: prints corrected SNDR and peak error
whole:
	signoff sim signoff/bauvik.toml whole --corner $(MAIN_CORNER)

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
