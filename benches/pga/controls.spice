* Tavbuf-PGA static controls

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* enable, reset and a stopped clock
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vrst rst_n_src 0 {vdd}
rrst rst_n_src rst_n 1k noisy=0
vclk clk_src 0 0
rclk clk_src clk 1k noisy=0

* gain pins
* Bit 0 of the code drives gain0 and bit 1 drives gain1, as static levels.
vgain0 gain0_src 0 {vdd*(code-2*floor(code/2))}
rgain0 gain0_src gain0 1k noisy=0
vgain1 gain1_src 0 {vdd*floor(code/2)}
rgain1 gain1_src gain1 1k noisy=0

* amplifier in its run state
xdut rf_in rf_out en clk rst_n gain0 gain1 ready vdd vss tavbuf_pga
cload_ready ready vss 5f
