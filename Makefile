# HYDEX build and test entry points

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CORNER ?= tt_1v20_27C
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build check test signoff loop loop-full plots clean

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

plots: build
	python3 benches/plot_vco.py
	python3 benches/plot_loop.py

clean:
	rm -rf build
