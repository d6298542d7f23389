* Tavbuf top level

.subckt tavbuf rf_in rf_out en clk rst_n ready vdd vss

* wake sequencer
* The fixed IP runs at code 0, so its gain inputs are tied low and the code outputs go nowhere.
xseq clk rst_n en vss vss bias_on_in amp_on_in charge_in mute_in ready code0_unused code1_unused vdd vss tavbuf_seq

* gate drives
xctrl bias_on_in amp_on_in charge_in mute_in bias_on bias_on_b amp_on amp_on_b charge charge_b mute mute_b vdd vss tavbuf_ctrl

* bias and presets
xbias pbias bias_on bias_on_b mute mute_b vdd vss tavbuf_bias
xpreset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd vss tavbuf_preset

* amplifier
xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b vdd vss tavbuf_core

* wire estimate
* Gate-drive nets run from the control cells across the core to the headers and footers.
cwire_bias_on bias_on vss 10f
cwire_bias_on_b bias_on_b vss 10f
cwire_amp_on amp_on vss 20f
cwire_amp_on_b amp_on_b vss 20f
cwire_mute mute vss 10f
cwire_mute_b mute_b vss 10f
cwire_charge charge vss 10f
cwire_charge_b charge_b vss 10f
cwire_tapx tapx vss 10f
cwire_pbias pbias vss 10f

.ends tavbuf
