# Stage 1 layout, its picture and its checks

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
STAGE1_CONFIG := signoff/stage1.toml

.PHONY: layout layout-picture layout-drc layout-lvs layout-extract

build: layout

layout: $(LAYOUT_DIR)/stage1.gds

# Draw stage 1 from the kit's device generators. Old cells are removed first because
# a stale generated subcell stops Magic's stream output. Magic leaves the extraction
# block out of an rppd, so it is added to the stream afterwards.
$(LAYOUT_DIR)/stage1.gds: layout/stage1.tcl layout/mark_resistors.py
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/stage1.tcl > magic.log 2>&1
	test -s $@
	$(PYTHON) layout/mark_resistors.py $@

# Render the drawn stage for the documents
layout-picture: $(LAYOUT_DIR)/stage1.gds
	$(PYTHON) layout/plot_layout.py $< doc/stage1_layout.png

# Check the drawn stage alone, or extract it in seconds while drawing
layout-drc: layout
	$(SIGNOFF) run $(STAGE1_CONFIG) --only drc

layout-lvs: layout
	$(SIGNOFF) run $(STAGE1_CONFIG) --only lvs

layout-extract: layout
	$(SIGNOFF) extract $(STAGE1_CONFIG) stage1

# Merge the parallel fingers of the extraction, which the whole-circuit benches simulate.
# signoff's own extraction gives one device a finger, and that costs the long benches
# more than twice the time.
MERGED_DIR := build/extracted_merged

build: $(MERGED_DIR)/stage1.spice

$(MERGED_DIR)/stage1.spice: $(LAYOUT_DIR)/stage1.gds spice/stage1.spice scripts/merge_fingers.py
	$(SIGNOFF) extract $(STAGE1_CONFIG) stage1
	$(PYTHON) scripts/merge_fingers.py build/extracted/stage1.spice $@
