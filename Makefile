# HYDEX build and test entry points

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CORNER ?= tt_1v20_27C
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build check test signoff ci-cost loop loop-whole loop-creep blocks plots clean FORCE

all: build

-include mk/cosim.mk

build: cosim

# MAIN JOB
loop: build
	signoff sim signoff/hydex.toml loop --corner $(CORNER)

# TESTS
test:
	python3 -m pytest -q tests

signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "==== signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

# CI COST
# Read from the last signoff run's reports after CI, by hand. It gates nothing.
ci-cost:
	python3 -m hydex.cicost $(CONFIGS)

# WHOLE TRANSISTOR LOOP
# Hours of CPU a corner, so it stays out of CI. Its output is recorded in runs/, pass or fail.
loop-whole: build
	@mkdir -p runs
	{ echo "make loop-whole at $(CORNER) on $$(git rev-parse --short HEAD)"; \
	  signoff sim signoff/hydex.toml loop_whole --corner $(CORNER) 2>&1; \
	  echo "==== bench output"; cat build/signoff/hydex.sim.loop_whole/spec/loop_whole/$(CORNER)/command.log; } \
	  | tee runs/loop_whole_$(CORNER).txt

# WHOLE DECK HELD FOR 200 NS
# The creep of the held oscillator after the pre-run's windows, recorded in runs/, pass or fail.
loop-creep: build
	@mkdir -p runs
	{ echo "make loop-creep at $(CORNER) on $$(git rev-parse --short HEAD)"; \
	  signoff sim signoff/hydex.toml loop_creep --corner $(CORNER) 2>&1; \
	  echo "==== bench output"; cat build/signoff/hydex.sim.loop_creep/spec/loop_creep/$(CORNER)/command.log; } \
	  | tee runs/loop_creep_$(CORNER).txt

# BLOCK BENCHES AT THE THREE CORNERS
# The pump, preset, PFD, sampler and start-up benches are not in CI. Their figures are recorded in runs/, pass or
# fail. Each bench runs its corners one after another, because signoff sim empties the bench's folder; make -j5 runs
# the benches side by side. The summary line of signoff sim leaves figures out, so every printed figure follows it.
BLOCKS ?= cp preset pfd sampler startup
CORNERS := tt_1v20_27C ss_1v14_105C ff_1v26_m40C
blocks: $(addprefix build/blocks/,$(addsuffix .txt,$(BLOCKS)))
	@mkdir -p runs
	{ echo "make blocks on $$(git rev-parse --short HEAD)"; cat $^; } | tee runs/blocks.txt

build/blocks/%.txt: build FORCE
	@mkdir -p build/blocks
	for corner in $(CORNERS); do \
	  signoff sim signoff/hydex.toml $* --corner $$corner 2>&1 | grep -v '^Not a sign-off' || true; \
	  grep -h '^[a-z_0-9]* = ' build/signoff/hydex.sim.$*/spec/$*/$$corner/*.log | sed "s/^/  $$corner /" || true; \
	done > $@

FORCE:

# PLOTS
plots: build
	signoff sim signoff/hydex.toml vco --corner tt_1v20_27C
	python3 benches/plot_vco.py build/signoff/hydex.sim.vco/spec/vco/tt_1v20_27C
	signoff sim signoff/hydex.toml loop --corner tt_1v20_27C
	python3 benches/plot_loop.py build/signoff/hydex.sim.loop/spec/loop/tt_1v20_27C

clean:
	rm -rf build
