# autosync-clockgen

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = build/signoff/clockgen.sim
SIMFLAGS ?=

# signoff starts a bench at each corner as one job. With six jobs a core every bench of the table starts at once,
# so the loop bench, the longest and last in the table's order, is not queued behind the block benches, which
# run at lower priority. Each bench keeps CLOCKGEN_JOBS ngspice runs going.
CORES := $(shell nproc)
SIGNOFF_JOBS ?= $(shell echo $$(( $(CORES) * 6 )))
export CLOCKGEN_JOBS ?= $(shell echo $$(( $(CORES) / 4 > 1 ? $(CORES) / 4 : 1 )))

.PHONY: all deps benches loop vco model-bench plots model test pytest signoff isf prescaler-edges crossings pump-sweep loop-full clean

all: plots

# python packages, into the interpreter itself so that an empty HOME serves
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	mkdir -p build && touch $@

# behavioural models
model:
	$(MAKE) -C model

# closed loop at typical, the tuning curves and the noise budget, side by side
# A missed row does not stop the main job, since signoff sim prints it and its table lists it. A bench
# that could not run leaves no waveforms in its emptied folder, so its plot below fails.
benches:
	$(MAKE) -j3 loop vco model-bench

loop: model deps
	-$(SIGNOFF) sim signoff/clockgen.toml loop --corner tt $(SIMFLAGS)

vco: deps
	-$(SIGNOFF) sim signoff/clockgen.toml vco --corner tt $(SIMFLAGS)

model-bench: model deps
	-$(SIGNOFF) sim signoff/clockgen.toml model --corner tt $(SIMFLAGS)

plots: benches deps
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/tt doc/lock.png
	$(PYTHON) tools/plot_tuning.py $(SIM).vco/spec/vco/tt/vco/tuning.csv doc/tuning.png
	$(PYTHON) model/noise.py plot $(SIM).model/spec/model/tt/model/noise/phase_noise.csv doc/phase_noise.png
	@echo "rows at tt, schematic:"
	@cat $(SIM).loop/spec/table.md $(SIM).vco/spec/table.md $(SIM).model/spec/table.md

# tests, then the sign-off of every configuration
test: deps model pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "pending rows (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || exit 1; done

# runs outside CI, with recorded results
isf:
	$(PYTHON) benches/isf_ring.py

prescaler-edges:
	$(PYTHON) benches/prescaler_edges.py

# crossings of the specification's ranges, one corner at a time, then the closed loop at slow_cold
CROSSINGS = slow_cold fast_hot_low ff_wcs ss_bcs
crossings:
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim benches/crossings.toml vco prescaler pump drv --corner $$corner --samples 0 --out build/crossings/$$corner; \
	done; \
	$(SIGNOFF) sim benches/crossings.toml loop --corner slow_cold --samples 0 --out build/crossings/slow_cold_loop

pump-sweep:
	$(PYTHON) benches/pump_sweep.py

loop-full: model
	$(PYTHON) benches/loop_full.py

clean:
	rm -rf build
