Tavbuf start-up bench

* The core, bias, preset and gate drives are the leaves; the sequencer is replaced by the
* bench's own control levels, which follow the supply ramp and then step amp_on.

* supply ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* control levels
vamp_on amp_on_in 0 dc {vdd} pwl(0 0 10u {vdd} 12u {vdd} 12.0001u 0 13u 0 13.0001u {vdd}
+ 14u {vdd} 14.0001u 0 14.02u 0 14.0201u {vdd})
vmute mute_in 0 dc 0 pwl(0 0 12u 0 12.0001u {vdd} 13u {vdd} 13.0001u 0
+ 14u 0 14.0001u {vdd} 14.02u {vdd} 14.0201u 0)
vcharge charge_in 0 0

* blocks
xctrl amp_on_in charge_in mute_in amp_on amp_on_b charge charge_b mute mute_b vdd 0 tavbuf_ctrl
xbias pbias amp_on amp_on_b charge charge_b vdd 0 tavbuf_bias
xpreset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd 0 tavbuf_preset
xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b vdd 0 tavbuf_core

* ports
* Each port reaches its 50-ohm termination through the external 1 nF capacitor,
* with 1 pF of pad capacitance at the chip.
rsource source_side 0 50
cblock_in source_side rf_in 1n
cpad_in rf_in 0 1p
cpad_out rf_out 0 1p
cblock_out rf_out load_side 1n
rload load_side 0 50

.control
set num_threads=1

* enabled operating point
op
wrdata startup_op.txt i(vdd)

* ramp and steps
tran 1n 15.5u
wrdata startup.txt i(vdd)
.endc

.end
