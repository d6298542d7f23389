Tavbuf core S-parameters, the drawn core alone, forward and reverse AC at the 50-ohm terminations

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias, enabled
xbias pbias vdd vss vss vdd vdd vss tavbuf_bias

* core in its run state
* Controls are tied to the rails: amp_on high, mute low. The output preset node only
* sees the off mute switch, so a high-value resistor holds it.
xdut rf_in rf_out tapx out_preset pbias vdd vss vss vdd vdd vss tavbuf_core
xr_preset out_preset vss vss sky130_fd_pr__res_high_po w=0.35 l=175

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
