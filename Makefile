# alsspll build and checks

CORNER ?= typ_1p20V_27C
PYTHON ?= python3
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CROSSINGS := slow_1p14V_m40C fast_1p14V_125C fast_wcs_1p14V_125C slow_bcs_1p14V_125C

.PHONY: all signoff test bench loop vco cpu-probe crossings clean

all: test

# sign-off, the main job
signoff:
	signoff run signoff/alsspll.toml

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# one block bench at one corner: make bench BLOCK=sampler CORNER=slow_1p14V_125C
bench:
	$(PYTHON) sim/bench.py benches/blocks/$(BLOCK).sp --corner $(CORNER)

# loop and oscillator benches outside signoff
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER)

vco:
	$(PYTHON) benches/vco.py --corner $(CORNER)

# 20 ns of the whole transistor loop at typical, for its CPU time
cpu-probe:
	$(PYTHON) benches/loop.py --corner typ_1p20V_27C --cpu-probe

# every block bench at the crossings, once, outside sign-off
crossings:
	for corner in $(CROSSINGS); do for block in $(BLOCKS); do \
	  $(PYTHON) sim/bench.py benches/blocks/$$block.sp --corner $$corner || echo "FAILED $$block $$corner"; \
	done; done

clean:
	rm -rf build runs
