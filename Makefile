# bansar: build, simulate and sign off
SHELL := /bin/bash
BUILD := build
CONFIG := signoff/bansar.toml

.PHONY: all sim test signoff results crossings clean

all: cosim

# the main job: DC inputs converted on transistors at typical, on the drawn blocks' extracted
# netlists, so the layouts are built first
sim: cosim layout
	signoff sim $(CONFIG) convert --corner tt
	@grep '^input' $(BUILD)/signoff/bansar.sim.convert/spec/convert/tt/run.log

# what CI runs: every build and the project's own tests, then the three sign-offs
test: cosim rtl-test bench-test script-test kit-rules-test layout kit-rules array-units
	@mkdir -p $(BUILD)
	@echo "== signoff/pending: open items"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.log; test $${PIPESTATUS[0]} -eq 0
	signoff run signoff/comparator.toml 2>&1 | tee $(BUILD)/signoff-comparator.log; test $${PIPESTATUS[0]} -eq 0
	signoff run signoff/cdac_array.toml 2>&1 | tee $(BUILD)/signoff-cdac_array.log; test $${PIPESTATUS[0]} -eq 0

# README's results table from the last whole sign-off run
results:
	python3 scripts/results.py $(BUILD)/signoff/bansar/spec/table.md README.md "signoff run $(CONFIG)"

# each block's shortest bench at the range crossings, once, outside CI (about an hour on 3 cores)
crossings: cosim
	python3 scripts/crossings.py run 3
	python3 scripts/crossings.py table doc/crossings.md

include rtl/rtl.mk
include layout/layout.mk
include scripts/kit_rules.mk
include tests/bench/bench.mk
include benches/model/model.mk
include benches/overrange.mk
include flow/flow.mk
include scripts/datasheet.mk

clean:
	rm -rf $(BUILD)
