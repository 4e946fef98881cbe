# alsspll build and checks

CORNER ?= typ_1p20V_27C
PYTHON ?= python3
# klayout.db for the layout script: the tool python, else the one that runs the benches
PYTHON_EXE ?= $(PYTHON)
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CROSSINGS := slow_1p14V_m40C fast_1p14V_125C fast_wcs_1p14V_125C slow_bcs_1p14V_125C

.PHONY: all signoff test bench loop model vco pump-tracking divider-margin kpd logic synth cpu-probe crossings \
	vco-settled pump-tracking-fine cpu-table layout layout-plot spur spur-offset clean

all: test

# sign-off, the main job: the two drawn blocks' configurations run beside the
# loop's, each into its own log, which is printed after the loop's verdict
ANALOG := sampler ref_buffer
signoff: layout
	@mkdir -p build
	@for config in $(ANALOG); do \
	  (signoff run signoff/$$config.toml > build/signoff_$$config.log 2>&1; echo $$? > build/signoff_$$config.status) & \
	done; \
	status=0; signoff run signoff/alsspll.toml || status=1; wait; \
	for config in $(ANALOG); do \
	  echo "==== signoff/$$config.toml"; cat build/signoff_$$config.log; \
	  test "$$(cat build/signoff_$$config.status)" = 0 || status=1; \
	done; exit $$status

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

# model fitted at one corner, and its rows
model:
	$(PYTHON) benches/loop.py --model --corner $(CORNER)

# reference spur of the closed loop at one corner, and from a start 1 MHz off the fitted lock
spur:
	$(PYTHON) benches/spur.py --corner $(CORNER)

spur-offset:
	$(PYTHON) benches/spur.py --corner typ_1p20V_27C --offset-mhz 1 --folder runs/spur_offset/typ_1p20V_27C

pump-tracking:
	$(PYTHON) benches/pump_tracking.py --corner $(CORNER)

divider-margin:
	$(PYTHON) benches/divider_margin.py --corner $(CORNER)

# detector gain on the real oscillator, at a corner and optionally another temperature: make kpd TEMP=-40
kpd:
	$(PYTHON) benches/sampler_kpd.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

# logic bench and reset test under Icarus
logic:
	$(PYTHON) benches/logic.py --folder runs/logic

# synthesis check of the logic, no latch allowed
synth:
	yosys -q -p "read_slang rtl/*.sv; synth -top alsspll_control; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"

# 20 ns of the whole transistor loop at typical, for its CPU time
cpu-probe:
	$(PYTHON) benches/loop.py --corner typ_1p20V_27C --cpu-probe

# references for the shorter sign-off decks, outside sign-off (doc/sweeps.rst)
vco-settled:
	$(PYTHON) benches/vco.py --corner $(CORNER) --first-window 102 --folder runs/vco_settled/$(CORNER)

pump-tracking-fine:
	$(PYTHON) benches/pump_tracking.py --corner $(CORNER) --fine --folder runs/pump_tracking_fine/$(CORNER)

# CPU minutes of each bench run of the last sign-off run
cpu-table:
	$(PYTHON) doc/cpu_table.py build/signoff/alsspll

# every block bench at the crossings, once, outside sign-off
crossings:
	for corner in $(CROSSINGS); do for block in $(BLOCKS); do \
	  $(PYTHON) sim/bench.py benches/blocks/$$block.sp --corner $$corner || echo "FAILED $$block $$corner"; \
	done; done

# GDS of the drawn blocks into build/gds, and their plot for the docs
layout:
	$(PYTHON_EXE) layout/draw.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

clean:
	rm -rf build runs
