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

.PHONY: all deps benches loop vco model-bench plots model layout wires wires-current test pytest signoff isf prescaler-edges prescaler-codes prescaler-held crossings pump-sweep loop-full clean

all: plots

# python packages, into the interpreter itself so that an empty HOME serves
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	mkdir -p build && touch $@

# behavioural models
model:
	$(MAKE) -C model

# the drawn prescaler and its picture; the kit's PCells load only inside klayout with the kit's set-up
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
GDS = build/gds/prescaler.gds

layout: $(GDS) doc/prescaler_layout.png

$(GDS): layout/prescaler.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r layout/prescaler.py

# the schematic with the extraction's wire loads, which the benches of signoff/clockgen.toml simulate
WIRED = build/prescaler_wired.spice

# the wire table, written from the extraction of the drawn prescaler and committed; make test stops where the
# committed table is not the one of the layout, and make wires writes it again
build/prescaler_wires.txt: $(GDS) tools/wire_table.py
	$(SIGNOFF) extract signoff/prescaler.toml prescaler
	$(PYTHON) tools/wire_table.py build/extracted/prescaler.spice $@

wires: build/prescaler_wires.txt
	cp build/prescaler_wires.txt layout/prescaler_wires.txt

wires-current: build/prescaler_wires.txt
	@cmp -s build/prescaler_wires.txt layout/prescaler_wires.txt || \
		{ echo "layout/prescaler_wires.txt is not the table of the drawn layout: run make wires" >&2; exit 1; }

$(WIRED): ip/prescaler.spice layout/prescaler_wires.txt tools/wired_netlist.py
	$(PYTHON) tools/wired_netlist.py ip/prescaler.spice layout/prescaler_wires.txt $@

doc/prescaler_layout.png: $(GDS) tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $(GDS) prescaler $@

# closed loop at typical, the tuning curves and the noise budget, side by side
# A missed row does not stop the main job, since signoff sim prints it and its table lists it. A bench
# that could not run leaves no waveforms in its emptied folder, so its plot below fails.
benches:
	$(MAKE) -j3 loop vco model-bench

loop: model deps $(WIRED)
	-$(SIGNOFF) sim signoff/clockgen.toml loop --corner tt $(SIMFLAGS)

vco: deps $(WIRED)
	-$(SIGNOFF) sim signoff/clockgen.toml vco --corner tt $(SIMFLAGS)

model-bench: model deps $(WIRED)
	-$(SIGNOFF) sim signoff/clockgen.toml model --corner tt $(SIMFLAGS)

plots: benches deps doc/prescaler_layout.png
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/tt doc/lock.png
	$(PYTHON) tools/plot_tuning.py $(SIM).vco/spec/vco/tt/vco/tuning.csv doc/tuning.png
	$(PYTHON) model/noise.py plot $(SIM).model/spec/model/tt/model/noise/phase_noise.csv doc/phase_noise.png
	@echo "rows at tt, schematic:"
	@cat $(SIM).loop/spec/table.md $(SIM).vco/spec/table.md $(SIM).model/spec/table.md

# tests, then the sign-off of every configuration
test: deps model $(GDS) wires-current $(WIRED) pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into a log of its own that is printed when it ends
signoff:
	@echo "pending rows (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) > build/$$(basename $$config .toml).signoff.log 2>&1 & \
		eval "pid_$$(basename $$config .toml)=$$!"; \
	done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); eval "wait \$$pid_$$name" || status=1; \
		cat build/$$name.signoff.log; \
	done; \
	exit $$status

# runs outside CI, with recorded results
isf:
	$(PYTHON) benches/isf_ring.py

prescaler-edges:
	$(PYTHON) benches/prescaler_edges.py

# crossings of the specification's ranges, one corner at a time, then the closed loop at slow_cold
CROSSINGS = slow_cold fast_hot_low ff_wcs ss_bcs
crossings: $(WIRED)
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim benches/crossings.toml vco prescaler pump drv --corner $$corner --samples 0 --out build/crossings/$$corner; \
	done; \
	$(SIGNOFF) sim benches/crossings.toml loop --corner slow_cold --samples 0 --out build/crossings/slow_cold_loop

# free-running frequency at every trim code, extracted and schematic, at each corner
prescaler-codes: $(GDS)
	for corner in tt slow fast; do \
		$(SIGNOFF) sim benches/prescaler_codes.toml codes --corner $$corner --out build/codes/$$corner; \
		$(SIGNOFF) sim benches/prescaler_codes.toml codes --corner $$corner --schematic --out build/codes/$${corner}_schematic; \
	done

# the drawn prescaler with the code picked at each end of the temperature range held at the other end,
# the three corners side by side
prescaler-held: $(GDS) deps
	status=0; for corner in tt slow fast; do \
		$(SIGNOFF) sim benches/prescaler_held.toml held --corner $$corner --out build/held/$$corner \
			> build/held.$$corner.log 2>&1 & eval "pid_$$corner=$$!"; \
	done; \
	for corner in tt slow fast; do eval "wait \$$pid_$$corner" || status=1; cat build/held.$$corner.log; done; \
	exit $$status

pump-sweep:
	$(PYTHON) benches/pump_sweep.py

loop-full: model
	$(PYTHON) benches/loop_full.py

clean:
	rm -rf build
