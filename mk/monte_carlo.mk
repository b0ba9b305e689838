# Monte Carlo of the first stage's offset and trim, outside CI

MONTE_CARLO_BUILD := build/monte_carlo
MONTE_CARLO_CORNERS := tt ss_cold ff_hot
MONTE_CARLO_SAMPLES := 30
# any seed but the sign-off's own (0), so that these draws are new
MONTE_CARLO_SEED := 7
MONTE_CARLO_JOBS ?= 8

.PHONY: monte-carlo

# Every corner and the page are made even when a run fails, so that the failure is on record; the
# target fails afterwards.
monte-carlo: rtl layout
	@mkdir -p $(MONTE_CARLO_BUILD)
	@status=0; \
	for corner in $(MONTE_CARLO_CORNERS); do \
		echo "s1_offset at $$corner, $(MONTE_CARLO_SAMPLES) samples"; \
		$(SIGNOFF) sim sweeps/monte_carlo.toml s1_offset --corner $$corner --samples $(MONTE_CARLO_SAMPLES) \
			--seed $(MONTE_CARLO_SEED) -j $(MONTE_CARLO_JOBS) --out $(MONTE_CARLO_BUILD)/$$corner \
			> $(MONTE_CARLO_BUILD)/$$corner.log 2>&1 || status=1; \
		cat $(MONTE_CARLO_BUILD)/$$corner.log; \
	done; \
	$(PYTHON) -m tester.monte_carlo --runs $(MONTE_CARLO_BUILD) --corners $(MONTE_CARLO_CORNERS) \
		--seed $(MONTE_CARLO_SEED) --samples $(MONTE_CARLO_SAMPLES) --page doc/monte_carlo.rst || status=1; \
	exit $$status
