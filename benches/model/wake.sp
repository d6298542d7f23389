Tavbuf model bench, wake from power-down

* The amplifier starts from its power-down operating point, and the sequencer's stand-in
* drives the gate drives at the edge times of the sequencer's RTL.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/@TOP@.spice
.include @SEQUENCER@

* supply and inputs
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 @EN_START@ 0 @EN_END@ {vdd})
vrst rst_n 0 {vdd}
vclk clk 0 0

* tone, -30 dBm available
vsource source_open 0 sin(0 20m 100meg)
rsource source_open source_side 50
cblock_in source_side rf_in 1n
cpad_in rf_in vss 1p

* amplifier and load
xdut rf_in rf_out en clk rst_n @GAIN_PINS@ready vdd vss @TOP@
cload_ready ready vss 5f
cpad_out rf_out vss 1p
cblock_out rf_out load_side 1n
rload load_side 0 50

.control
set num_threads=1
tran 25p @STOP@
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(source_open) v(load_side) i(vdd) v(xdut.amp_on) v(xdut.charge) v(xdut.mute)
.endc
.end
