Tavbuf-PGA noise figure at 300 MHz at a gain code
.param code=0
.include $ROOT/cells/tavbuf_pga.spice
.include $ROOT/benches/seq_run.spice
.include $ROOT/benches/pga/controls.spice

* pads
cpad_in rf_in vss 1p
cpad_out rf_out vss 1p

* ports
* The load is noiseless, as a receiver's own noise is taken out of a noise
* figure, and the static control resistors are too, so that the output noise
* is the amplifier's and the source resistor's alone.
vsrc_in src_in 0 dc 0 ac 1
rsrc_in src_in port_in 50
cblock_in port_in rf_in 1n
cblock_out rf_out port_out 1n
rload_out port_out 0 50 noisy=0

.control
set num_threads=1

* noise with each device's share, so the source resistor's is written
noise v(port_out) vsrc_in lin 1 300meg 300meg 1
set wr_vecnames
wrdata noise.txt onoise_spectrum onoise_rsrc_in
.endc
.end
