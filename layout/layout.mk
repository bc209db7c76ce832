# drawn layouts: the comparator core and the DAC's capacitor array, GDS from their Magic
# scripts, PNGs for the documentation
BUILD ?= build
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := $(BUILD)/layout

.PHONY: layout layout-png array-units

layout: $(LAYOUT_BUILD)/comparator.gds $(LAYOUT_BUILD)/cdac_array.gds

# Magic runs in the build folder with a log a cell; a script that stops early writes no GDS,
# so the rule fails.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic_$*.log 2>&1 < /dev/null; \
	  status=$$?; if [ $$status -ne 0 ] || [ ! -s $*.gds ]; then tail -n 20 magic_$*.log; echo "ERROR: Magic did not write $*.gds"; exit 1; fi

layout-png: doc/comparator_layout.png doc/cdac_array_layout.png

# KLayout's Python: the kit's interpreter where it is set, else KLayout in batch
doc/%_layout.png: $(LAYOUT_BUILD)/%.gds layout/png.py
	@mkdir -p doc
ifdef PYTHON_EXE
	$(PYTHON_EXE) layout/png.py $< $@
else
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@
endif

# one cap_cmim device a unit in the extracted array, on the same net pairs as its schematic
# (the matching merges parallel devices, so it cannot tell); signoff extract writes the netlist
# to build/extracted, and the count fails on a netlist it cannot read
array-units: $(LAYOUT_BUILD)/cdac_array.gds
	rm -f build/extracted/cdac_array.spice
	signoff extract signoff/cdac_array.toml cdac_array
	python3 scripts/cap_units.py spice/cdac_array.sp build/extracted/cdac_array.spice
