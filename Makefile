# vinca build and checks
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all rtl demo test pytest signoff pending clean

all: rtl

-include mk/rtl.mk
-include mk/layout.mk
-include mk/monte_carlo.mk

demo: rtl layout
	$(SIGNOFF) sim signoff/vinca.toml demo --corner tt

pytest: rtl
	$(PYTHON) -m pytest -q tests

# both configurations run, and either one failing fails the target
signoff: rtl layout
	$(SIGNOFF) run signoff/mdac_cmff.toml; drawn=$$?; \
	$(SIGNOFF) run signoff/vinca.toml; converter=$$?; \
	test $$drawn -eq 0 && test $$converter -eq 0

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: layout pytest signoff pending

clean:
	rm -rf build
