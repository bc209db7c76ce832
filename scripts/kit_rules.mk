# kit rules LU.b and wide-line spacing, measured on the drawn comparator and capacitor array
BUILD ?= build
PYTHON_EXE ?= python3

.PHONY: kit-rules kit-rules-test

kit-rules:
	$(PYTHON_EXE) scripts/kit_rules.py $(BUILD)/layout/comparator.gds
	$(PYTHON_EXE) scripts/kit_rules.py $(BUILD)/layout/cdac_array.gds

kit-rules-test:
	$(PYTHON_EXE) tests/kit_rules/make_cases.py tests/cases
	$(PYTHON_EXE) tests/kit_rules/check.py tests/cases
