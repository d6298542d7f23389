# Wake sequencer builds

PDK_ROOT ?= /opt/pdk
SEQ_BUILD := build/seq
SEQ_RTL := rtl/tavbuf_seq.sv
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY := $(SEQ_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(SEQ_CELLS)/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := clk rst_n en gain0 gain1 bias_on amp_on charge mute ready code0 code1 vdd vss

# Keep ABC off the low-power cells, which carry extra supply pins
SEQ_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_*

SEQ_YOSYS := read_liberty -lib $(SEQ_LIBERTY); \
	read_verilog -sv -DSYNTHESIS $(SEQ_RTL); \
	synth -top tavbuf_seq -flatten; \
	dfflibmap -liberty $(SEQ_LIBERTY) $(SEQ_DONT_USE); \
	abc -liberty $(SEQ_LIBERTY) $(SEQ_DONT_USE); \
	opt_clean; \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	splitnets; \
	insbuf -buf sky130_fd_sc_hd__buf_1 A X; \
	opt_clean -purge; \
	check -assert; \
	tee -o $(SEQ_BUILD)/tavbuf_seq_area.txt stat -liberty $(SEQ_LIBERTY); \
	write_json $(SEQ_BUILD)/tavbuf_seq.json; \
	write_verilog -noattr $(SEQ_BUILD)/tavbuf_seq_netlist.v

.PHONY: seq-cosim seq-netlist seq-edges

seq-cosim: $(SEQ_BUILD)/tavbuf_seq.vvp

seq-netlist: $(SEQ_BUILD)/tavbuf_seq.spice

seq-edges: $(SEQ_BUILD)/wake/seq_vectors.txt

# Compile the RTL for d_cosim in Icarus
$(SEQ_BUILD)/tavbuf_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	@echo "seq-cosim: compiling $< for d_cosim"
	iverilog -g2012 -s tavbuf_seq -o $@ $<

# Synthesise onto sky130_fd_sc_hd
$(SEQ_BUILD)/tavbuf_seq.json: $(SEQ_RTL) mk/logic.mk
	@mkdir -p $(@D)
	@echo "seq-netlist: synthesising $< onto sky130_fd_sc_hd"
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/yosys.log -p "$(SEQ_YOSYS)"

# Write the cells as a SPICE subcircuit in the kit's pin order
$(SEQ_BUILD)/tavbuf_seq.spice: $(SEQ_BUILD)/tavbuf_seq.json mk/seq_spice.py
	@echo "seq-netlist: writing $@"
	python3 mk/seq_spice.py $< $(SEQ_KIT_SPICE) tavbuf_seq "$(SEQ_PORTS)" $@

# Write the RTL's wake edges for the benches that replay them
$(SEQ_BUILD)/wake/seq_vectors.txt: $(SEQ_RTL) benches/model/seq_edges.sv tavbuf/wake_edges.py tavbuf/model_bench.py
	@echo "seq-edges: running the RTL's wake in Icarus"
	python3 -m tavbuf.wake_edges $(@D)
