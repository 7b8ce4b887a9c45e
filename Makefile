# autosync-clockgen

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = build/signoff/clockgen.sim

.PHONY: all benches loop vco plots model test pytest signoff isf pump-sweep loop-full clean

all: plots

# behavioural models
model:
	$(MAKE) -C model

# closed loop at typical and the tuning curves, side by side
# A missed row does not stop the main job, since signoff sim prints it and its table lists it. A bench
# that could not run leaves no waveforms in its emptied folder, so its plot below fails.
benches:
	$(MAKE) -j2 loop vco

loop: model
	-$(SIGNOFF) sim signoff/clockgen.toml loop --corner tt

vco:
	-$(SIGNOFF) sim signoff/clockgen.toml vco --corner tt

plots: benches
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/tt doc/lock.png
	$(PYTHON) tools/plot_tuning.py $(SIM).vco/spec/vco/tt/vco/tuning.csv doc/tuning.png
	@echo "rows at tt, schematic:"
	@cat $(SIM).loop/spec/table.md $(SIM).vco/spec/table.md

# tests, then the sign-off of every configuration
test: model pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "pending rows (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# runs outside CI, with recorded results
isf:
	$(PYTHON) benches/isf_ring.py

pump-sweep:
	$(PYTHON) benches/pump_sweep.py

loop-full: model
	$(PYTHON) benches/loop_full.py

clean:
	rm -rf build
