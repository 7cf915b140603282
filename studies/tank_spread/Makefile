# Tank spread: one target a table
#   make -C studies/tank_spread all VARIANT=real    (or VARIANT=standin for kit devices at the decided size)
VARIANT ?= real
ROOT := ../..
PY := $(ROOT)/.venv/bin/python
RUNS := $(ROOT)/build/study/tank_spread/$(VARIANT)
SHARED := tank.py sizing.py $(ROOT)/studies/band_switch/common.py $(ROOT)/studies/band_switch/netlists.py \
	$(ROOT)/osstank/crossings.py
CELLS := band_switch xpair cmim_array rppd_array varactor_array
REDUCED := $(ROOT)/build/study/band_switch/reduce/reduced.json
TANK_ONLY := results/resonance_chosen_$(VARIANT)_tank_only.txt
OFFSETS := results/closed_loop_$(VARIANT).txt

# Each script runs at most two ngspice processes, so the targets run one at a time
.NOTPARALLEL:
.PHONY: all reduce extract sweep closed_loop centred sizing branch

all: sizing branch

# The band switch study's reduction extracts with parasitics "c" into build/extracted, so it runs first
reduce: $(REDUCED)
$(REDUCED):
	cd $(ROOT)/studies/band_switch && ../../.venv/bin/python reduce.py --real

extract: $(RUNS)/extracted.stamp
$(RUNS)/extracted.stamp: $(REDUCED)
	cd $(ROOT) && signoff extract signoff/lc_vco.toml $(CELLS)
	mkdir -p $(RUNS) && touch $@

# Sweep each coil and keep its tank-only table apart from the centred one that sizing reads
sweep: $(RUNS)/sweep_chosen.json
$(RUNS)/sweep_chosen.json: sweep.py $(SHARED) $(RUNS)/extracted.stamp
	for coil in first_cut chosen; do \
		$(PY) sweep.py --$(VARIANT) --coils $$coil --out resonance_$${coil}_$(VARIANT)_tank_only || exit 1; \
	done

closed_loop: $(OFFSETS)
$(OFFSETS): closed_loop.py $(SHARED) $(RUNS)/sweep_chosen.json
	$(PY) closed_loop.py --$(VARIANT) --resonances $(TANK_ONLY)

centred: $(RUNS)/centred.stamp
$(RUNS)/centred.stamp: $(OFFSETS)
	$(PY) sweep.py --$(VARIANT) --reuse --offsets $(OFFSETS)
	touch $@

# A band that misses is a result (exit 1); an unreadable table stops make (exit 2)
sizing: $(RUNS)/centred.stamp
	for coil in chosen first_cut; do \
		$(PY) sizing.py results/resonance_$${coil}_$(VARIANT)_tank_only.txt --no-offsets \
			--out results/sizing_$${coil}_$(VARIANT)_tank_only.txt; test $$? -le 1 || exit 1; \
		$(PY) sizing.py results/resonance_$${coil}_$(VARIANT).txt --offsets $(OFFSETS) \
			--out results/sizing_$${coil}_$(VARIANT).txt; test $$? -le 1 || exit 1; \
	done

branch: $(RUNS)/centred.stamp
	$(PY) branch.py --$(VARIANT) --resonances $(TANK_ONLY)
