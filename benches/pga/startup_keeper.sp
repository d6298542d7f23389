Tavbuf-PGA keeper start-up bench

* The variant powered down at code 0 while the supply ramps from zero in 10 us, as
* benches/startup_keeper.sp runs the fixed Tavbuf. The level is judged from 90 to 100 us.

* supply ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* control levels, powered down
vbias_on bias_on_in 0 0
vamp_on amp_on_in 0 0
vcharge charge_in 0 0
vmute mute_in 0 dc {vdd} pwl(0 0 10u {vdd})
vcode0 code0 0 0
vcode1 code1 0 0

* blocks
xctrl bias_on_in amp_on_in charge_in mute_in bias_on bias_on_b amp_on amp_on_b charge charge_b mute mute_b vdd 0 tavbuf_ctrl
xbias pbias bias_on bias_on_b mute mute_b vdd 0 tavbuf_bias
xpreset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd 0 tavbuf_preset
xsteps code0 code1 step1 step1_b step2 step2_b step3 step3_b vdd 0 tavbuf_pga_ctrl
xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b charge
+ step1 step1_b step2 step2_b step3 step3_b vdd 0 tavbuf_pga_core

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
