Tavbuf model bench, tone at two levels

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

* tone through the ports
vsource source_open 0 sin(0 @SMALL@ 100meg)
rsource source_open source_side 50
cblock_in source_side rf_in 1n
cblock_out rf_out load_side 1n
rload load_side 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small level
tran 10p @STOP@
wrdata tone_small.txt v(source_open) v(load_side)

* large level
alter @vsource[sin] = [ 0 @LARGE@ 100meg ]
tran 10p @STOP@
wrdata tone_large.txt v(source_open) v(load_side)
.endc
.end
