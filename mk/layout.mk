# Drawn capacitor array: Magic draws keesar_cdac into build/layout
LAYOUT_BUILD := build/layout
LAYOUT_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_OUTPUTS := $(LAYOUT_BUILD)/keesar_cdac.mag $(LAYOUT_BUILD)/keesar_cdac.gds \
                  $(LAYOUT_BUILD)/keesar_cdac.units $(LAYOUT_BUILD)/keesar_cdac.map
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

layout: $(LAYOUT_BUILD)/keesar_cdac.gds

$(LAYOUT_RC):
	@echo "missing $@: set PDK_ROOT to the directory that holds sky130A" >&2
	@false

# Magic goes on after an error in its script, so the outputs are removed first and checked after.
$(LAYOUT_BUILD)/keesar_cdac.gds: scripts/keesar_cdac.tcl $(LAYOUT_RC)
	rm -f $(LAYOUT_OUTPUTS)
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) $< < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@for file in $(LAYOUT_OUTPUTS); do \
	    test -s $$file || { echo "magic wrote no $$file: see $(LAYOUT_BUILD)/magic.log" >&2; exit 1; }; \
	done

layout-picture: doc/keesar_cdac_layout.png

doc/keesar_cdac_layout.png: $(LAYOUT_BUILD)/keesar_cdac.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# the extracted netlist that tests/test_layout.py counts, written by signoff's own extraction
.PHONY: extracted
extracted: build/extracted/keesar_cdac.spice

build/extracted/keesar_cdac.spice: $(LAYOUT_BUILD)/keesar_cdac.gds cells/keesar_cdac.spice
	signoff extract signoff/keesar_cdac.toml keesar_cdac
