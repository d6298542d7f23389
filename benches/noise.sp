Tavbuf noise figure at 300 MHz
.include $ROOT/cells/tavbuf.spice
.include $ROOT/benches/seq_run.spice

* supply and static controls
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vrst rst_n_src 0 {vdd}
rrst rst_n_src rst_n 1k noisy=0
vclk clk_src 0 0
rclk clk_src clk 1k noisy=0

* amplifier in its run state
xdut rf_in rf_out en clk rst_n ready vdd vss tavbuf
cload_ready ready vss 5f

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

* Write each device's output noise for the shares of the noise factor
setplot noise1
set wr_singlescale
wrdata noise_devices.txt all
.endc
.end
