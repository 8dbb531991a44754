# Hamper build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/hamper.toml
CORE_CONFIG := signoff/core.toml
# Cores for each configuration when both run at once; the offset samples are the longer share
HAMPER_JOBS ?= 3
CORE_JOBS ?= 5
CORNER ?= tt_1p20V_27C
STIMULI := build/stimuli/chain.spice build/stimuli/fast.spice build/stimuli/power.spice

.PHONY: all build stimuli test signoff check chain sim offset clean

all: build

build: stimuli rtl

stimuli: $(STIMULI)

# Data start 75 symbol clocks after reset release, after a calibration of up to 71 cycles.
# Each burst starts 100 ps after its phase edge, so that the windows trail it by the Gm's delay.
build/stimuli/chain.spice: hamper/stimuli.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) -m hamper.stimuli $@ --start-ns 60.1 --slot-ps 400 --seed 1

# Power is taken over 16 symbols from 3.2 ns, with the calibrator already held
build/stimuli/power.spice: hamper/stimuli.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) -m hamper.stimuli $@ --start-ns 1.7 --slot-ps 400 --seed 1

build/stimuli/fast.spice: hamper/stimuli.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) -m hamper.stimuli $@ --start-ns 32 --slot-ps 200 --seed 1

include rtl/rtl.mk

test:
	$(PYTHON) -m pytest -v tests

# Run both configurations side by side; the core's log follows the chain's
signoff: build
	@mkdir -p build
	@signoff run $(CORE_CONFIG) -j $(CORE_JOBS) > build/signoff-core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) -j $(HAMPER_JOBS); hamper=$$?; \
	wait $$core; core_status=$$?; \
	cat build/signoff-core.log; \
	echo "signoff: $(CONFIG) exit $$hamper, $(CORE_CONFIG) exit $$core_status"; \
	test $$hamper -eq 0 && test $$core_status -eq 0

check: build test signoff

# Run the chain at one corner and print its decisions
chain: build
	signoff sim $(CONFIG) chain --corner $(CORNER)
	@grep -h "^sent\|^got" build/signoff/hamper.sim.chain/spec/chain/$(CORNER)/post.log

# Run any bench at one corner, e.g. make sim BENCH=gm_ac CORNER=ss_1p08V_85C
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the offset bench at one corner
offset: build
	signoff sim $(CORE_CONFIG) offset --corner $(CORNER) --samples 0

clean:
	rm -rf build
