# inputs past full scale on transistors at every corner, two runs at a time, outside CI (Inputs
# past full scale); about 20 minutes a corner
.PHONY: overrange
OVERRANGE_OUT := $(BUILD)/records/overrange

overrange: cosim layout
	@mkdir -p $(BUILD)/records
	signoff sim benches/overrange.toml overrange hold_leak --corner tt,ss_cold,ss_hot,ff_hot -j 2 \
	  --samples 0 --out $(OVERRANGE_OUT) > $(OVERRANGE_OUT).log 2>&1
	python3 scripts/overrange.py doc/overrange.md $(OVERRANGE_OUT)
