# vinca build and checks
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all rtl demo test pytest signoff pending clean

all: rtl

-include mk/rtl.mk

demo: rtl
	$(SIGNOFF) sim signoff/vinca.toml demo --corner tt

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run signoff/vinca.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
