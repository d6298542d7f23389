* Tavbuf-PGA top level

.subckt tavbuf_pga rf_in rf_out en clk rst_n gain0 gain1 ready vdd vss

* wake sequencer
xseq clk rst_n en gain0 gain1 bias_on_in amp_on_in charge_in mute_in ready code0 code1 vdd vss tavbuf_seq

* gate drives
xctrl bias_on_in amp_on_in charge_in mute_in bias_on bias_on_b amp_on amp_on_b charge charge_b mute mute_b vdd vss tavbuf_ctrl
xsteps code0 code1 step1 step1_b step2 step2_b step3 step3_b vdd vss tavbuf_pga_ctrl

* bias and presets
* The gain steps leave RF1 and the pull-up alone, so the shared preset's charge target holds
* at every code.
xbias pbias bias_on bias_on_b mute mute_b vdd vss tavbuf_bias
xpreset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd vss tavbuf_preset

* amplifier
xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b charge
+ step1 step1_b step2 step2_b step3 step3_b vdd vss tavbuf_pga_core

* wire estimate
* Gate-drive nets run from the control cells across the core to the headers and footers.
cwire_bias_on bias_on vss 10f
cwire_bias_on_b bias_on_b vss 10f
cwire_amp_on amp_on vss 20f
cwire_amp_on_b amp_on_b vss 20f
cwire_mute mute vss 10f
cwire_mute_b mute_b vss 10f
cwire_charge charge vss 15f
cwire_charge_b charge_b vss 10f
cwire_tapx tapx vss 10f
cwire_pbias pbias vss 10f

* Step nets run from the decoder to the switches beside M3.
cwire_step1 step1 vss 10f
cwire_step1_b step1_b vss 10f
cwire_step2 step2 vss 10f
cwire_step2_b step2_b vss 10f
cwire_step3 step3 vss 10f
cwire_step3_b step3_b vss 10f

.ends tavbuf_pga
