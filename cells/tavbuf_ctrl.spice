* Tavbuf gate drivers

.subckt tavbuf_ctrl bias_on_in amp_on_in charge_in mute_in bias_on bias_on_b amp_on amp_on_b charge charge_b mute mute_b vdd vss

* Drive the bias enable
xbias_out bias_on_in vss vss vdd vdd bias_on sky130_fd_sc_hd__buf_2
xbias_pre bias_on_in vss vss vdd vdd bias_on_pre sky130_fd_sc_hd__buf_1
xbias_b bias_on_pre vss vss vdd vdd bias_on_b sky130_fd_sc_hd__inv_2

* Drive the headers
* Two inv_16 in parallel give about 200 ohms, a 2 ns edge on the 3 pF of MH1 and MH2.
* Two delay cells hold the headers about 0.3 ns behind the footers. Without them RDD2's rail
* rose while M3's source was still high and the load rose 0.2 V at amp_on.
xamp_wait_first amp_on_in vss vss vdd vdd amp_on_wait_first sky130_fd_sc_hd__dlygate4sd1_1
xamp_wait amp_on_wait_first vss vss vdd vdd amp_on_wait sky130_fd_sc_hd__dlygate4sd1_1
xamp_pre amp_on_wait vss vss vdd vdd amp_on_pre sky130_fd_sc_hd__buf_8
xamp_b1 amp_on_pre vss vss vdd vdd amp_on_b sky130_fd_sc_hd__inv_16
xamp_b2 amp_on_pre vss vss vdd vdd amp_on_b sky130_fd_sc_hd__inv_16

* Drive the footers
xamp_out amp_on_in vss vss vdd vdd amp_on sky130_fd_sc_hd__buf_16

* Drive the fast-charge switches
xcharge_out charge_in vss vss vdd vdd charge sky130_fd_sc_hd__buf_8
xcharge_pre charge_in vss vss vdd vdd charge_pre sky130_fd_sc_hd__buf_2
xcharge_b charge_pre vss vss vdd vdd charge_b sky130_fd_sc_hd__inv_8

* Drive the mute switch
xmute_out mute_in vss vss vdd vdd mute sky130_fd_sc_hd__buf_8
xmute_pre mute_in vss vss vdd vdd mute_pre sky130_fd_sc_hd__buf_2
xmute_b mute_pre vss vss vdd vdd mute_b sky130_fd_sc_hd__inv_8

.ends
