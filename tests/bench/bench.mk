# measurement test decks
BUILD ?= build

.PHONY: bench-test

bench-test:
	bash tests/bench/run.sh $(BUILD)

# the array's unit count and the over-range page against known answers and bad inputs
.PHONY: script-test

script-test:
	python3 tests/scripts/test_scripts.py
