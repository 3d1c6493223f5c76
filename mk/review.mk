# Design-review runs of the sign-off set-up, and the long runs kept out of CI

CROSSED := review/crossed.toml
CROSSINGS := fast_hot_low,slow_cold_fast_passives,fast_slow_passives
CROSSED_BENCHES := startup stab states ladder comparator

.PHONY: review-integration review-integration-detector review-crossed mismatch

# Detector output under the pilot at each integration setting against a 1 ps reference
review-integration: build
	$(SIGNOFF) sim $(CONFIG) integration --corner tt,slow_cold -j 2 --out build/signoff/review-integration

# The detector bench's circuit and setting against 0.5 ps steps
review-integration-detector: build
	$(SIGNOFF) sim $(CONFIG) integration_detector --corner tt,slow_cold -j 2 --out build/signoff/review-integration-detector

# Each block's shortest bench at the crossed corners
review-crossed: build
	status=0; \
	for bench in $(CROSSED_BENCHES); do \
		$(SIGNOFF) sim $(CROSSED) $$bench --corner $(CROSSINGS) --samples 0 -j 3 --out build/signoff/crossed-$$bench || status=1; \
	done; \
	exit $$status

# Whole-circuit calibration of one tap at typical with three fixed mismatch seeds
mismatch: build
	$(SIGNOFF) sim $(CONFIG) cal_tap --corner tt --samples 3 -j 3 --out build/signoff/mismatch
