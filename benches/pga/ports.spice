* Tavbuf-PGA S-parameter ports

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
