# Band switch study, small-signal part: one target a table
#   make -C studies/band_switch all VARIANT=standin    (or VARIANT=real once band_switch is merged)
# loss runs last and fails while the start-up margin at ss is below 2
VARIANT ?= standin
ROOT := ../..
PY := $(ROOT)/.venv/bin/python
RUNS := $(ROOT)/build/study/band_switch/$(VARIANT)
CELLS_standin := mos_cap_array rppd_array xpair
CELLS_real := band_switch xpair
SHARED := common.py netlists.py network.py coil.inc $(ROOT)/osstank/crossings.py

# Each script runs at most two ngspice processes, so the targets run one at a time
.NOTPARALLEL:
.PHONY: all extract parts ports windows crossings coil loss switch_on_mode nodal

all: crossings switch_on_mode nodal coil loss

extract: $(RUNS)/extracted.stamp
$(RUNS)/extracted.stamp:
	cd $(ROOT) && signoff extract signoff/lc_vco.toml $(CELLS_$(VARIANT))
	mkdir -p $(RUNS) && touch $@

parts: $(RUNS)/parts.json
$(RUNS)/parts.json: parts.py $(SHARED) $(RUNS)/extracted.stamp
	$(PY) parts.py --$(VARIANT)

ports: $(RUNS)/ports.stamp
$(RUNS)/ports.stamp: ports.py $(SHARED) $(RUNS)/parts.json
	$(PY) ports.py --$(VARIANT)
	touch $@

windows: $(RUNS)/choice.json
$(RUNS)/choice.json: windows.py $(SHARED) $(RUNS)/ports.stamp
	$(PY) windows.py --$(VARIANT)

crossings: $(RUNS)/crossings.stamp
$(RUNS)/crossings.stamp: crossings_sweep.py $(SHARED) $(RUNS)/choice.json
	$(PY) crossings_sweep.py --$(VARIANT)
	touch $@

coil: $(RUNS)/coil.stamp
$(RUNS)/coil.stamp: coil.py loss.py crossings_sweep.py $(SHARED) $(RUNS)/choice.json
	$(PY) coil.py --$(VARIANT)
	touch $@

loss: $(RUNS)/loss.stamp
$(RUNS)/loss.stamp: loss.py crossings_sweep.py $(SHARED) $(RUNS)/choice.json
	$(PY) loss.py --$(VARIANT)
	touch $@

switch_on_mode: $(RUNS)/switch_on_mode.stamp
$(RUNS)/switch_on_mode.stamp: switch_on_mode.py crossings_sweep.py $(SHARED) $(RUNS)/choice.json
	$(PY) switch_on_mode.py --$(VARIANT)
	touch $@

nodal: $(RUNS)/nodal.stamp
$(RUNS)/nodal.stamp: nodal.py crossings_sweep.py $(SHARED) $(RUNS)/choice.json
	$(PY) nodal.py --$(VARIANT)
	touch $@
