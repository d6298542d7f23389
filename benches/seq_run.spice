* Wake sequencer held running

.subckt tavbuf_seq clk rst_n en gain0 gain1 bias_on amp_on charge mute ready code0 code1 vdd vss

* Tie bias_on, amp_on and ready high, charge and mute low
xtie_bias_on vss vss vdd vdd bias_on tie_low sky130_fd_sc_hd__conb_1
xtie_amp_on vss vss vdd vdd amp_on charge sky130_fd_sc_hd__conb_1
xtie_ready vss vss vdd vdd ready mute sky130_fd_sc_hd__conb_1

* Apply the gain pins as the code
xcode0 gain0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xcode1 gain1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1

.ends
