# trope-skim: the skimming readout channel.
#   make trim PED=50 [CORNER=tt]  the main job: the channel trims one pedestal on transistors
#   make test                     the project's own tests (pytest and the logic's Icarus bench)
#   make signoff                  the sign-off: `signoff run` on every configuration in signoff/
#   make sim BENCH=b [CORNER=c]   one bench at one corner, while designing
#   make review-runs              the design review's block benches (no row of their own) at every corner

PYTHON  ?= python3
PED     ?= 50
CORNER  ?= tt
BENCH   ?= channel
CONFIGS := $(wildcard signoff/*.toml)
COSIM   := build/rtl/skim_ctrl_cosim.vvp

# Block benches that cover review findings but hold no row of the
# specification, so `signoff run` does not run them: comparator (R1),
# frontend (R2), codesweep (R7, R11), resetref (reset recovery). Their
# figures are printed; each run's log stays under build/signoff/.
REVIEW_BENCHES := comparator frontend codesweep resetref
REVIEW_CORNERS := tt slow_cold fast_hot
REVIEW_RUNS    := $(addprefix review-,$(REVIEW_BENCHES))

.PHONY: all rtl trim test signoff sim clean review-runs $(REVIEW_RUNS)

all: rtl

# The logic as the image that ngspice's d_cosim runs (netlist/ctrl.spice names it).
rtl: $(COSIM)
$(COSIM): rtl/skim_ctrl.sv rtl/skim_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Generated: the logic's wrapper for ngspice.
netlist/ctrl.spice: scripts/gen_ctrl.py
	$(PYTHON) $<

trim: rtl
	$(PYTHON) scripts/trim.py --ped "$(PED)" --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for c in $(filter-out %.limits.toml,$(CONFIGS)); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

sim: rtl
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

review-runs: $(REVIEW_RUNS)
# One bench's corners run one after another: they share its run folder.
$(REVIEW_RUNS): rtl
	@for c in $(REVIEW_CORNERS); do \
	  out=$$(signoff sim signoff/channel.toml $(patsubst review-%,%,$@) --corner $$c 2>&1) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -1; \
	done

clean:
	rm -rf build spec
