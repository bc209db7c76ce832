# the model's long records, outside CI (Real-number model, sections Linearity and Sine on transistors)
.PHONY: linearity sine-transistor
RECORDS := benches/records.toml
RECORDS_OUT := $(BUILD)/records

# every corner nominal, then 30 mismatch samples at tt; about 30 minutes on 4 cores
linearity: cosim
	@mkdir -p $(RECORDS_OUT)
	for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim $(RECORDS) linearity --corner $$corner --samples 0 -j 1 \
	    --out $(RECORDS_OUT)/linearity_$$corner > $(RECORDS_OUT)/linearity_$$corner.log 2>&1 & \
	done; wait
	signoff sim $(RECORDS) linearity --corner tt --samples 30 -j 4 \
	  --out $(RECORDS_OUT)/linearity_samples > $(RECORDS_OUT)/linearity_samples.log 2>&1
	python3 benches/model/records.py linearity $(RECORDS_OUT) | tee $(RECORDS_OUT)/linearity.md

# 32 conversions of a coherent sine on transistors at tt and ss_hot, the slow corner where the
# sample lags most, and the model on the same samples; the two corners at once on two cores
sine-transistor: cosim
	@mkdir -p $(RECORDS_OUT)
	signoff sim $(RECORDS) sine_transistor --corner tt,ss_hot -j 2 \
	  --out $(RECORDS_OUT)/sine_transistor_corners > $(RECORDS_OUT)/sine_transistor_corners.log 2>&1
	python3 benches/model/records.py sine $(RECORDS_OUT) | tee $(RECORDS_OUT)/sine_transistor.md
