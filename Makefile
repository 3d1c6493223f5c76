# omesteer build, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/omesteer.toml
PYTHON ?= python3
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all build test calibrate signoff sim model logic datasheet-plots review clean

all: build

build: cosim

test: build
	$(PYTHON) -m pytest -v tests

# Run the main job: the whole circuit calibrating one tap at typical. The time comes from
# the README's cost table, and a table without a cal_tap row stops the target.
calibrate: build
	@cost=$$(sed -n 's/^| cal_tap | \([0-9]*\) s (tt).*/\1/p' README.md); \
	test -n "$$cost" || { echo "calibrate: no cal_tap row in the README's cost table"; exit 1; }; \
	echo "calibrate: cal_tap at $(CORNER), about $$((cost / 60)) CPU minutes at tt on the machine of the README's cost table"
	$(SIGNOFF) sim $(CONFIG) cal_tap --corner $(CORNER) --out build/signoff/calibrate

# Run one bench at one corner (make sim BENCH=states CORNER=tt)
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/signoff/sim-$(BENCH)

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# Run the model at one corner, nominal sample (make model CORNER=slow)
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/signoff/model-$(CORNER)

# Run the calibration logic against the model's table at typical, and its reset test
logic: build
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out build/signoff/logic

# Draw the datasheet's plots from the last whole sign-off run (make signoff)
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/omesteer

review: review-ladder review-comparator review-detector review-steps review-phase review-compress review-integration review-integration-detector

# Gain compression at the pilot levels, at every corner
review-compress: build
	$(SIGNOFF) sim $(CONFIG) compress --corner tt,slow,slow_cold,fast -j 4 --out build/signoff/review-compress

clean:
	rm -rf build

include $(wildcard mk/*.mk)
