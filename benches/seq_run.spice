* Wake sequencer held running

.subckt tavbuf_seq clk rst_n en amp_on charge mute ready vdd vss

* Tie amp_on and ready high, charge and mute low
xtie_amp_on vss vss vdd vdd amp_on charge sky130_fd_sc_hd__conb_1
xtie_ready vss vss vdd vdd ready mute sky130_fd_sc_hd__conb_1

.ends
