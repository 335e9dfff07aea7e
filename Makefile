CONFIG := signoff/samtrimvco.toml
CORNER ?= tt
PYTHON ?= python3
VDD_tt := 1.2
VDD_slow_cold := 1.08
VDD_fast_hot := 1.32

# crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_low_bcs,ss_hot_low_wcs,ss_hot_low_bcs,ff_hot_low_bcs,ff_hot_low_wcs,ff_cold_high_bcs,ff_cold_high_wcs,ss_cold_high_wcs
BENCH ?= core

# drawn cells from the KLayout scripts in layout/, both cores from one
LAYOUT_CELLS := band_switch bias_dac vco_core_low vco_core_high
CORES := vco_core_low vco_core_high
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

include mk/logic.mk

.PHONY: all build layout merged merged-finger layout-images macro test test-measure signoff pending clean crossings crossings-drawn \
	core onset dac detector ref_bias ef_buffer trim_cosim pushing phase_noise varactor current edge_settle

all: build

build: logic-build layout merged

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic's netlists with the parallel MOS devices merged, the varactor fingers grouped back into
# the drawn rf cells, and the dummies dropped; every capacitor stays
merged: $(LAYOUT_CELLS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds cells/%.spice layout/merge_devices.py
	@mkdir -p build/merged
	@# the cell's configuration names this very file, so Magic runs from a copy without that key
	sed '/^extracted = /d' signoff/$*.toml > build/merged/$*.extract.toml
	signoff extract build/merged/$*.extract.toml $*
	$(PYTHON) layout/merge_devices.py build/extracted/$*.spice cells/$*.spice $@

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	OUT=$@ $(KLAYOUT) -r $<

# both cores with the varactor one instance a finger, a stated check on the tank's loss
# (signoff sim signoff/samtrimvco.toml macro -D cores=merged_finger ...)
merged-finger: $(CORES:%=build/merged_finger/%.spice)

build/merged_finger/%.spice: build/merged/%.spice
	@mkdir -p build/merged_finger
	$(PYTHON) layout/merge_devices.py --per-finger build/extracted/$*.spice cells/$*.spice $@

# both cores come from one script
build/layout/vco_core_%.gds: layout/vco_core.py
	@mkdir -p build/layout
	OUT=$@ CELL=vco_core_$* $(KLAYOUT) -r $<

# pictures of the drawn cells in doc/
layout-images: layout
	CELLS="$(LAYOUT_CELLS)" $(KLAYOUT) -r layout/snapshot.py

# main job: the nominal whole macro at one corner with its held crossings, without mismatch samples
# or the 1.32 V run
macro: build
	signoff sim $(CONFIG) macro --corner $(CORNER) --samples 0 --at vdd=$(VDD_$(CORNER))

# block and command benches, one corner each (CORNER=slow_cold and so on)
core onset dac detector ref_bias ef_buffer trim_cosim pushing phase_noise varactor current edge_settle: build
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# one bench at every crossing, side by side (BENCH=dac and so on)
crossings: build
	signoff sim crossings/crossings.toml $(BENCH) --corner $(CROSSINGS) --samples 0 --out build/crossings/$(BENCH)

# each drawn core's own bench at every crossing, on its extracted layout, both cores even when a
# row misses; the configuration is made in build/ from crossings/crossings.toml with the core's
# own configuration included
crossings-drawn: build
	@status=0; for cell in vco_core_low vco_core_high; do \
		sed 's|^include = .*|include = "signoff/'$$cell'.toml"|' crossings/crossings.toml \
			> build/crossings_$$cell.toml; \
		signoff sim build/crossings_$$cell.toml core_edge --corner $(CROSSINGS) --samples 0 \
			--out build/crossings/$$cell || status=1; \
	done; exit $$status

test: test-measure test-logic

test-measure:
	$(PYTHON) tests/run_tests.py

signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
