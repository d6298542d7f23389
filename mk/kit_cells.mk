# Kit cells from their layouts

# The idle benches simulate the sequencer and the gate drives on the kit cells as Magic extracts
# them from the kit's layouts, with junction areas and capacitance. signoff replaces any
# subcircuit named as a kit cell by the kit's plain netlist, so the extracted cells and every
# netlist that uses them get names of their own.
KIT_CELLS_BUILD := build/kit_cells
KIT_CELLS_PREFIX := extracted_hd_
KIT_MAG := $(SEQ_CELLS)/mag
KIT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KIT_CELLS_USERS := $(SEQ_BUILD)/tavbuf_seq.spice cells/tavbuf_ctrl.spice cells/tavbuf_pga_ctrl.spice
KIT_CELLS_NETLISTS := $(addprefix $(KIT_CELLS_BUILD)/,kit_cells.spice tavbuf_seq.spice tavbuf_ctrl.spice \
  tavbuf_pga_ctrl.spice tavbuf.spice tavbuf_pga.spice)
KIT_CELLS_COPY := $(PYTHON) mk/extracted_copy.py --prefix $(KIT_CELLS_PREFIX)
KIT_CELLS_RENAMES := tavbuf=tavbuf_extracted_cells tavbuf_pga=tavbuf_pga_extracted_cells \
  tavbuf_seq=tavbuf_seq_extracted_cells tavbuf_ctrl=tavbuf_ctrl_extracted_cells \
  tavbuf_pga_ctrl=tavbuf_pga_ctrl_extracted_cells

# Wire estimate between cells
# A minimum-width metal1 line over the wells has 0.13 fF/um in the kit's Magic tech file (area,
# both fringes and one neighbour at minimum space). The sequencer's 122 cells fill half of a
# 50 by 49 um core, so a net is taken as 15 um long, or 2 fF. The routed sequencer of the flow
# bench agrees, with a median of 1.2 fF and a mean of 2.8 fF over its 162 nets in the flow's
# SPEF, the clock tree included. The gate drivers' inner nets get the same 2 fF, and their
# outputs keep the top level's own estimates.
KIT_CELLS_WIRE := 2f
KIT_CELLS_WIRE_NOTE := --wire-comment "Each net between cells gets 15 um of metal1 at 0.13 fF/um (mk/kit_cells.mk)."

.PHONY: kit-cells

kit-cells: $(KIT_CELLS_NETLISTS)

# Extract every kit cell that the sequencer and the gate drivers use
$(KIT_CELLS_BUILD)/kit_cells.spice: $(KIT_CELLS_USERS) mk/kit_cells.py
	@mkdir -p $(@D)
	@echo "kit-cells: extracting the kit cells of $(KIT_CELLS_USERS)"
	$(PYTHON) mk/kit_cells.py --kit-spice $(SEQ_KIT_SPICE) --mag-dir $(KIT_MAG) --magicrc $(KIT_MAGICRC) \
	  --prefix $(KIT_CELLS_PREFIX) --work $(KIT_CELLS_BUILD)/magic --out $@ $(KIT_CELLS_USERS)

# Copy the sequencer, with wires on every net and pin
$(KIT_CELLS_BUILD)/tavbuf_seq.spice: $(SEQ_BUILD)/tavbuf_seq.spice mk/extracted_copy.py mk/kit_cells.mk
	@mkdir -p $(@D)
	$(KIT_CELLS_COPY) $< $@ --rename $(KIT_CELLS_RENAMES) --wire $(KIT_CELLS_WIRE) --wire-ports $(KIT_CELLS_WIRE_NOTE)

# Copy the gate drivers, with wires on their inner nets
$(KIT_CELLS_BUILD)/%ctrl.spice: cells/%ctrl.spice mk/extracted_copy.py mk/kit_cells.mk
	@mkdir -p $(@D)
	$(KIT_CELLS_COPY) $< $@ --rename $(KIT_CELLS_RENAMES) --wire $(KIT_CELLS_WIRE) $(KIT_CELLS_WIRE_NOTE)

# Copy the top levels onto the copies
$(KIT_CELLS_BUILD)/tavbuf.spice $(KIT_CELLS_BUILD)/tavbuf_pga.spice: $(KIT_CELLS_BUILD)/%.spice: cells/%.spice \
  mk/extracted_copy.py mk/kit_cells.mk
	@mkdir -p $(@D)
	$(KIT_CELLS_COPY) $< $@ --rename $(KIT_CELLS_RENAMES)
