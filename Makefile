# harflash build and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps tables sizing benches layout test signoff check demo review crossings model logic flow overdrive offsets power_share plots clean

all: deps tables sizing benches

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

tables: build/tables/gmid.csv

build/tables/gmid.csv: scripts/tables.py signoff/harflash.limits.toml
	$(PYTHON) scripts/tables.py

sizing: tables
	$(PYTHON) scripts/sizing.py

benches:
	$(PYTHON) scripts/benches.py

# the drawn slice pair, its GDS in build/gds and its picture in doc
layout:
	$(PYTHON) layout/slice_pair.py

test: tables
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# everything that CI runs
check: deps tables sizing
	$(PYTHON) scripts/benches.py --check
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"; cat signoff/pending
	$(MAKE) signoff

# the whole converter on a 31 MHz sine at the typical corner
# signoff sim exits non-zero while the sine row is open, so its verdict is printed and the read-out goes on
demo: deps
	-signoff sim signoff/harflash.toml sine31 --corner typ --out build/demo
	$(PYTHON) -m harflash.post sine31 --dir build/demo/spec/sine31/typ --vdd 1.2

# design review benches, outside CI
review:
	$(PYTHON) scripts/review.py

# each block's shortest bench at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) scripts/review.py --crossings --jobs 4

# the error model on ten mismatch samples at slow_cold, outside CI: SNDR against frequency and yield
# signoff sim exits non-zero while a row is open, so the sweep goes on to read every sample it left
model: deps
	-signoff sim signoff/harflash.toml model --corner slow_cold --out build/model-runs
	$(PYTHON) -m model sweep build/model-runs/spec/model/slow_cold_sample_*/params.json --out build/model

# the output logic's bench in Icarus and ngspice
logic:
	$(PYTHON) scripts/logic_bench.py

# the output logic through the stock flow to routing, in build/flow
flow:
	$(PYTHON) flow/flow.py

# transition offsets of the slice pair over 30 samples at slow_cold, and each block group's share, in build/offsets
offsets: deps
	$(PYTHON) scripts/offsets.py --samples 30 --share-samples 10 --jobs 4

# decision time of the slice pair at five overdrives, slow_cold, into doc/decision_overdrive.csv
overdrive:
	$(PYTHON) scripts/overdrive.py --jobs 2

# power of each block group at typ into doc/power_share.csv
power_share:
	$(PYTHON) scripts/power_share.py

# datasheet plots in doc and its tables on the terminal, from a signoff run, the error model and the codes bench at typ
VALUES ?= build/signoff/harflash/spec/values.csv
MODEL ?= build/model/model_results.json
WAVE ?= build/signoff/harflash/spec/codes/typ/wave.txt
WAVE_RUN ?= signoff run of signoff/harflash.toml, codes at typ
plots:
	$(PYTHON) scripts/plots.py --values $(VALUES) --model $(MODEL) --wave $(WAVE) --wave-run "$(WAVE_RUN)" \
		--overdrive doc/decision_overdrive.csv --power doc/power_share.csv

clean:
	rm -rf build spec
