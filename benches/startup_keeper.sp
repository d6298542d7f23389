Tavbuf keeper start-up bench

* The core, bias, preset and gate drives powered down while the supply ramps from zero in
* 10 us. The input keeper's band-gap loop has a state without current, and its start-up branch
* must leave it at every corner. The band-gap settles over some tens of microseconds at
* -40 C, so the level is judged from 90 to 100 us.

* supply ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* control levels, powered down
vbias_on bias_on_in 0 0
vamp_on amp_on_in 0 0
vcharge charge_in 0 0
vmute mute_in 0 dc {vdd} pwl(0 0 10u {vdd})

* blocks
xctrl bias_on_in amp_on_in charge_in mute_in bias_on bias_on_b amp_on amp_on_b charge charge_b mute mute_b vdd 0 tavbuf_ctrl
xbias pbias bias_on bias_on_b mute mute_b vdd 0 tavbuf_bias
xpreset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd 0 tavbuf_preset
xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b vdd 0 tavbuf_core

* ports
rsource source_side 0 50
cblock_in source_side rf_in 1n
cpad_in rf_in 0 1p
cpad_out rf_out 0 1p
cblock_out rf_out load_side 1n
rload load_side 0 50

.control
set num_threads=1

* powered-down operating point
op
set wr_vecnames
wrdata keeper_op.txt v(xpreset.input_level)

* ramp
tran 10n 100u 0 50n
wrdata keeper.txt v(xpreset.input_level)
.endc

.end
