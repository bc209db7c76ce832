# datasheet and its plots (targets datasheet, plots)
BUILD ?= build
VENV := $(BUILD)/venv
VALUES ?= $(BUILD)/signoff/bansar/spec/values.csv

.PHONY: datasheet plots model-plots

# make datasheet RUN="signoff run signoff/bansar.toml at COMMIT" [VALUES=.../spec/values.csv]
datasheet:
	@if [ -z "$(RUN)" ]; then echo "ERROR: name the run, RUN=\"signoff run signoff/bansar.toml at COMMIT\""; exit 1; fi
	python3 scripts/datasheet.py $(VALUES) "$(RUN)" doc/datasheet.md

# matplotlib is not on the machine, so the plots get a virtual environment of their own
$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib numpy
	touch $@

# comp_delay at four corners (about 2 minutes), then wakeup at tt and its waveform deck (about 20)
plots: cosim layout $(VENV)/installed
	$(VENV)/bin/python -B scripts/plot_comp_delay.py doc/comp_delay.png
	$(VENV)/bin/python -B scripts/plot_wakeup.py doc/wakeup.png

# the model's spectrum from a sign-off run's model bench at tt, and its DNL and INL from make linearity
# make model-plots RUN="..." LINEARITY_RUN="..." WORST=build/records/linearity_samples/spec/linearity/tt_sample_N
model-plots: $(VENV)/installed
	@if [ -z "$(RUN)" ] || [ -z "$(LINEARITY_RUN)" ] || [ -z "$(WORST)" ]; then \
	  echo "ERROR: give RUN, LINEARITY_RUN and WORST"; exit 1; fi
	$(VENV)/bin/python -B scripts/plot_model.py spectrum $(BUILD)/signoff/bansar/spec/model/tt "$(RUN)" doc/model_spectrum.png
	$(VENV)/bin/python -B scripts/plot_model.py linearity $(BUILD)/records/linearity_tt/spec/linearity/tt $(WORST) "$(LINEARITY_RUN)" doc/model_linearity.png
