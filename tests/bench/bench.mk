# measurement test decks
BUILD ?= build

.PHONY: bench-test

bench-test:
	bash tests/bench/run.sh $(BUILD)
