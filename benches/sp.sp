Tavbuf S-parameters, forward and reverse AC at the 50-ohm terminations
.include $ROOT/cells/tavbuf.spice
.include $ROOT/benches/seq_run.spice

* supply and static controls
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 {vdd}
ren en_src en 1k
vrst rst_n_src 0 {vdd}
rrst rst_n_src rst_n 1k
vclk clk_src 0 0
rclk clk_src clk 1k

* amplifier in its run state
xdut rf_in rf_out en clk rst_n ready vdd vss tavbuf
cload_ready ready vss 5f

* pads
cpad_in rf_in vss 1p
cpad_out rf_out vss 1p

* ports
* Each port is a source of open-circuit voltage behind 50 ohms, so the
* reference plane is at the termination, outside the 1 nF blocking capacitor.
vsrc_in src_in 0 dc 0 ac 1
rsrc_in src_in port_in 50
cblock_in port_in rf_in 1n
cblock_out rf_out port_out 1n
rsrc_out port_out src_out 50
vsrc_out src_out 0 dc 0 ac 0

.control
set num_threads=1

* forward
ac dec 100 1meg 10g
set wr_vecnames
wrdata sp_fwd.txt v(src_in) v(port_in) v(port_out)

* reverse
alter vsrc_in acmag=0
alter vsrc_out acmag=1
ac dec 100 1meg 10g
wrdata sp_rev.txt v(src_out) v(port_in) v(port_out)
.endc
.end
