# Core layout builds

LAYOUT_GDS := build/gds/tavbuf_core.gds
BIAS_GDS := build/gds/tavbuf_bias.gds
LAYOUT_PNG := doc/layout.png
PYTHON_EXE ?= python3

.PHONY: layout layout-png node-caps extracted

layout: $(LAYOUT_GDS) $(BIAS_GDS)

# The project's own extraction, Magic's netlist with the gate stripes merged, for the transient
# benches. Magic gives one device per stripe, on which a wake run takes over twice as long.
EXTRACTED := build/extracted/tavbuf_core_merged.spice build/extracted/tavbuf_bias_merged.spice

extracted: $(EXTRACTED)

# Draw the core from the schematic's sizes
$(LAYOUT_GDS): layout/tavbuf_core.py layout/devices.py cells/tavbuf_core.spice
	@mkdir -p $(@D)
	@echo "layout: drawing $@"
	$(PYTHON_EXE) layout/tavbuf_core.py --schematic cells/tavbuf_core.spice --out $@

# Draw the bias reference from its schematic's sizes
$(BIAS_GDS): layout/tavbuf_bias.py layout/devices.py cells/tavbuf_bias.spice
	@mkdir -p $(@D)
	@echo "layout: drawing $@"
	$(PYTHON_EXE) layout/tavbuf_bias.py --schematic cells/tavbuf_bias.spice --out $@

# Plot the layout for the datasheet
layout-png: $(LAYOUT_GDS) layout/render.py
	@echo "layout: plotting $(LAYOUT_PNG)"
	$(PYTHON_EXE) layout/render.py --gds $(LAYOUT_GDS) --out $(LAYOUT_PNG)

# Print the extracted node capacitance against the estimates, from Magic's own netlist
node-caps: build/extracted/tavbuf_core_merged.spice
	$(PYTHON_EXE) layout/node_caps.py --netlist build/extracted/tavbuf_core.spice

# Extract a drawn cell with signoff and merge its stripes
build/extracted/%_merged.spice: build/gds/%.gds cells/%.spice layout/merge_stripes.py
	@echo "layout: extracting $*"
	signoff extract signoff/tavbuf_core.toml $*
	$(PYTHON_EXE) layout/merge_stripes.py --netlist build/extracted/$*.spice --out $@
