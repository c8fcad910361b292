# trope-skim: the skimming readout channel.
#   make trim PED=50 [CORNER=tt]  the main job: the channel trims one pedestal on transistors
#   make test                     the project's own tests (pytest and the logic's Icarus bench)
#   make signoff                  the sign-off: `signoff run` on every configuration in signoff/
#   make sim BENCH=b [CORNER=c]   one bench at one corner, while designing
#   make review-runs              the design review's block benches (no row of their own) at tt (CI)
#   make review-corners           the same at every corner (recorded in the README, not run by CI)
#   make crossings                each block's shortest bench at the crossings of the ranges, and the
#                                 channel once at ff, 70 C, 1.62 V, 55 nA (recorded in doc/crossings.md)
#   make layout                   the seven drawn cells as GDS in build/layout/
#   make layout-png               doc/layout.png, the seven drawn cells for the README
#   make logic                    the logic's self-checking bench and reset test in Icarus
#   make flow                     the stock OpenROAD flow on the logic (products in build/flow/work)
#   make plots                    doc/plots/*.png for the datasheet, from the runs of make signoff

PYTHON  ?= python3
# klayout.db lives in the EDA tools' Python
PYTHON_EXE ?= python3
PED     ?= 50
CORNER  ?= tt
BENCH   ?= channel
CONFIGS := $(wildcard signoff/*.toml)
COSIM   := build/rtl/skim_ctrl_cosim.vvp

# The block bench that covers a review finding but holds no row of the
# specification, so `signoff run` does not run it: resetref (reset
# recovery). comparator, frontend and codesweep hold rows of
# signoff/front_end.toml and signoff/skim_core.toml, which run them at every
# corner. Each run's log stays under build/review/.
REVIEW_BENCHES := resetref
# CI runs them at tt; `make review-corners` at every corner.
REVIEW_CORNERS := tt
REVIEW_RUNS    := $(addprefix review-,$(REVIEW_BENCHES))

# The crossings of the specification's ranges (signoff/crossings/crossings.toml
# adds their corners to the channel's configuration); run once, outside CI.
CROSS_CONFIG   := signoff/crossings/crossings.toml
CROSS_CORNERS  := ss_cold_high_supply ff_hot_low_supply ff_hot_passives_high ss_cold_passives_low
CROSS_BENCHES  := startup sink_flat sink_loop stability comparator frontend codesweep resetref

.PHONY: all rtl trim test signoff sim clean review-runs review-corners crossings $(REVIEW_RUNS)

all: rtl

# The logic as the image that ngspice's d_cosim runs (netlist/ctrl.spice names it).
rtl: $(COSIM)
$(COSIM): rtl/skim_ctrl.sv rtl/skim_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Generated: the logic's wrapper for ngspice.
netlist/ctrl.spice: scripts/gen_ctrl.py
	$(PYTHON) $<

trim: rtl layout
	$(PYTHON) scripts/trim.py --ped "$(PED)" --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for c in $(filter-out %.limits.toml,$(CONFIGS)); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

sim: rtl
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

review-runs: $(REVIEW_RUNS)
# Each run has its own folder under build/review/.
$(REVIEW_RUNS): rtl
	@for c in $(REVIEW_CORNERS); do \
	  out=$$(signoff sim signoff/channel.toml $(patsubst review-%,%,$@) --corner $$c --out build/review/$(patsubst review-%,%,$@)-$$c 2>&1) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -1; \
	done

review-corners:
	$(MAKE) review-runs REVIEW_CORNERS="tt slow_cold fast_hot"

# One run at a time, each in its own folder; the summary lands in
# build/crossings/summary.txt. A failed run stops the target.
crossings: rtl
	@mkdir -p build/crossings; : > build/crossings/summary.txt
	@for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do \
	  out=$$(signoff sim $(CROSS_CONFIG) $$b --corner $$c --out build/crossings/$$b-$$c 2>&1) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -2 | tee -a build/crossings/summary.txt; \
	done; done
	@out=$$(signoff sim $(CROSS_CONFIG) channel --corner ff_hot_low_supply --at ped_na=55 --out build/crossings/channel-ff_hot_low_supply 2>&1) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -2 | tee -a build/crossings/summary.txt

.PHONY: layout layout-png
# The drawn cells: layout/draw.py writes build/layout/CELL.gds for the seven
# leaves (every configuration in signoff/ reads them).
layout:
	$(PYTHON_EXE) layout/draw.py build/layout

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout doc/layout.png

# The logic's command benches, outside signoff: the self-checking bench and
# the reset test in Icarus (images and logs in build/logic/), and the stock
# OpenROAD flow on skim_ctrl (ORFS's products in build/flow/work/).
.PHONY: logic flow plots
logic:
	$(PYTHON) scripts/logic.py

flow:
	$(PYTHON) flow/run.py

# The datasheet's plots (generated, committed): from the run folders that
# `make signoff` and `make review-runs` (or review-corners) leave in build/.
plots:
	$(PYTHON) scripts/plots.py --signoff build/signoff --out doc/plots

clean:
	rm -rf build spec
