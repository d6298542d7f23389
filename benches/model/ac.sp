Tavbuf model bench, small signal

* The bench writes the header, the cells and the sequencer's stand-in in place of the
* @ fields, and the sequencer holds the amplifier in its run state.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/@TOP@.spice
.include @SEQUENCER@

* supply and inputs
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vrst rst_n 0 {vdd}
vclk clk 0 0

* amplifier and pads
xdut rf_in rf_out en clk rst_n @GAIN_PINS@ready vdd vss @TOP@
cload_ready ready vss 5f
cpad_in rf_in vss 1p
cpad_out rf_out vss 1p

* ports
vsrc_in src_in 0 dc 0 ac 1
rsrc_in src_in port_in 50
cblock_in port_in rf_in 1n
cblock_out rf_out port_out 1n
rsrc_out port_out src_out 50
vsrc_out src_out 0 dc 0 ac 0

.control
set num_threads=1

* forward
ac dec 40 1meg 10g
set wr_vecnames
wrdata ac_fwd@SUFFIX@.txt v(src_in) v(port_in) v(port_out)

* reverse
alter vsrc_in acmag=0
alter vsrc_out acmag=1
ac dec 40 1meg 10g
wrdata ac_rev@SUFFIX@.txt v(src_out) v(port_in) v(port_out)
.endc
.end
