CONFIG := signoff/samtrimvco.toml
CORNER ?= tt
PYTHON ?= python3

include mk/logic.mk

.PHONY: all build macro test test-measure signoff pending clean \
	core dac detector ref_bias ef_buffer trim_cosim pushing phase_noise

all: build

build: logic-build

# main job: the whole macro at the typical corner
macro: build
	signoff sim $(CONFIG) macro --corner $(CORNER)

# block and command benches, one corner each (CORNER=slow_cold and so on)
core dac detector ref_bias ef_buffer trim_cosim pushing phase_noise: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: test-measure test-logic

test-measure:
	$(PYTHON) tests/run_tests.py

signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
