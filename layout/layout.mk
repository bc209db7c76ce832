# comparator core layout: GDS from the Magic script, PNG for the documentation
BUILD ?= build
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := $(BUILD)/layout

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/comparator.gds

# Magic runs in the build folder with its log; a script that stops early writes no GDS,
# so the rule fails.
$(LAYOUT_BUILD)/comparator.gds: layout/comparator.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator.tcl > magic.log 2>&1 < /dev/null; \
	  status=$$?; if [ $$status -ne 0 ] || [ ! -s comparator.gds ]; then tail -n 20 magic.log; echo "ERROR: Magic did not write comparator.gds"; exit 1; fi

layout-png: doc/comparator_layout.png

# KLayout's Python: the kit's interpreter where it is set, else KLayout in batch
doc/comparator_layout.png: $(LAYOUT_BUILD)/comparator.gds layout/png.py
	@mkdir -p doc
ifdef PYTHON_EXE
	$(PYTHON_EXE) layout/png.py $< $@
else
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@
endif
