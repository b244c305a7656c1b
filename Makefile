# Mitpix make targets

CONFIG := signoff/mitpix.toml
PYTHON ?= python3
BENCHES := noise threshold count baseline wake power stability startup poweron
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlist typical corners check signoff results noise-breakdown mc crossings layout layout-gds trim datasheet clean

all: typical

# Netlist the xschem leaf cells
netlist:
	tools/netlist.sh

# Whole channel at tt without mismatch: draw the core, then find the
# threshold and count the two pulse trains on the cores that the machine has
JOBS ?= $(shell nproc)
typical: netlist layout-gds
	@echo "typical: threshold and counts at tt on $(JOBS) cores"
	signoff sim -j $(JOBS) $(CONFIG) threshold count --corner tt --samples 0 --out build/typical
	@echo "typical: results at tt (extracted core, other blocks schematic)"
	@awk -F, 'NR > 1 { printf "typical: %-18s %-14s %s\n", $$1, $$2, $$3 }' build/typical/spec/values.csv

# Every bench at every corner of the specification, failing at the end so
# that one missed row does not hide the benches after it
corners: netlist
	@status=0; for bench in $(BENCHES); do \
	    echo "corners: $$bench"; \
	    signoff sim $(CONFIG) $$bench || status=1; \
	done; exit $$status

# Unit tests of the bench measurements, in a private environment
VENV := build/venv
$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

check: $(VENV)/stamp
	$(VENV)/bin/python -m pytest -v tests

# Whole sign-off run on each configuration
signoff: netlist layout-gds
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff: $$config"; \
	    mkdir -p build/signoff; \
	    git describe --always --dirty > build/signoff/$$(basename $$config .toml).commit || exit 1; \
	    signoff run $$config || exit 1; \
	done

# Per-corner table of the last sign-off run
results:
	$(PYTHON) tools/results_table.py

# Draw the core in Magic and count its DRC errors with Magic's full rules.
# Magic exits 0 after a Tcl error, so the script's own lines are required:
# layout-gds needs the GDS written, and layout needs no DRC error as well.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout-gds:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null | tee build/layout.log
	@grep -q "^layout: wrote" build/layout.log || { echo "make layout-gds: the layout script failed"; exit 1; }

# Drawn core and its checks: DRC, LVS, extraction, the ENC row and its fault
layout: netlist layout-gds
	@grep -q "^layout: done" build/layout.log || { echo "make layout: Magic found DRC errors"; exit 1; }
	signoff run signoff/core.toml

# Noise shares by device group, from schematic runs outside CI. The patterns
# follow the device names of the schematics and must follow their renames.
# signoff sim exits 1 for the rows that a corner misses (peaking_time is a tt
# row), so its device file decides: the run folder is emptied first, and the
# bench appends gain_mv last.
NOISE_CORNERS := tt ss_cold ff_hot
NOISE_RUNS := build/signoff/mitpix.sim.noise/spec/noise
NOISE_GROUPS := \
	--group 'input=*.xcsa.xm1.*,*.xcsa.xmss.*,*.xcsa.xmh.*' \
	--group 'load=*.xcsa.xm3.*,*.xcsa.xm3c.*' \
	--group 'lines=*.xcsa.xm4.*,*.xcsa.xmls*,*.xcsa.xmlr*,*.xcsa.xm5.*,*.xcsa.xrcs*,*.xcsa.xmcs*,*.xcsa.xmcr*,*.xcsa.xmnb.*,*.xcsa.xrnb*,*.xcsa.xmnd.*,*.xcsa.xmka.*' \
	--group 'bias=*.xbias.*' \
	--group 'rs=*.xshaper1.xrs*' \
	--group 'leakage=rshot'

noise-breakdown: netlist
	@for corner in $(NOISE_CORNERS); do \
	    echo "noise-breakdown: $$corner"; \
	    signoff sim -j 2 $(CONFIG) noise --corner $$corner --schematic || true; \
	    $(PYTHON) benches/noise_shares.py $(NOISE_RUNS)/$$corner/noise_devices.txt $(NOISE_GROUPS) || exit 1; \
	done

# Whole channel at tt with the mismatch of one seed, and the offset of each
# block at the comparator input. signoff draws the seeds 1 to N only and
# takes no fewer than two samples, so SEED=k runs seeds 1 to k (1 and 2 for
# SEED=1) and reports seed k.
SEED ?= 1
MC_SAMPLES = $(if $(filter 1,$(SEED)),2,$(SEED))
MC_NOMINAL := build/signoff/mitpix.mc.nominal
MC_RUNS := build/signoff/mitpix.mc
mc: netlist
	@status=0; \
	signoff sim -j 2 $(CONFIG) offsets --corner tt --out $(MC_NOMINAL) || status=1; \
	signoff sim -j 2 $(CONFIG) offsets threshold count_pair --corner tt --samples $(MC_SAMPLES) --out $(MC_RUNS) || status=1; \
	$(PYTHON) tools/mismatch.py $(MC_NOMINAL) $(MC_RUNS) --seed $(SEED) || status=1; \
	exit $$status

# Shortest bench of each block at the crossing corners, outside CI. The
# configuration lies outside signoff/, so that make signoff leaves it out.
CROSSINGS := ff_low_hot_rc_low,ff_low_hot_rc_high,ss_low_cold_rc_low
crossings: netlist
	signoff sim -j 2 benches/crossings.toml noise stability startup baseline threshold wake_single --corner $(CROSSINGS)

# Trim search logic against the model in Icarus
TRIM_PARAMS ?= model/data/params_tt.json
TRIM_CHANNELS ?= model/data/channels_tt.csv
trim: $(VENV)/stamp
	MODEL_PARAMS=$(TRIM_PARAMS) MODEL_CHANNELS=$(TRIM_CHANNELS) $(VENV)/bin/python rtl/run_trim.py --strict

# Datasheet and its plots from the last sign-off run
datasheet: $(VENV)/stamp
	$(VENV)/bin/python tools/datasheet.py

clean:
	rm -rf build spec

# Trim search logic through the stock ORFS flow, with its figures
.PHONY: flow
flow:
	flow/run.sh
