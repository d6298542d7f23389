Tavbuf-PGA start-up bench at a gain code
.param code=0

* The core, bias, preset, gate drives and step drivers are the leaves. The sequencer is replaced by the
* bench's own control levels, which follow the supply ramp and then step in the sequencer's
* order: on a disable mute rises and charge falls at once and the enables fall 3 ns later; on
* an enable the bias starts, the amplifier and charge follow 30 ns later, charge ends after
* 60 ns more and mute 10 ns after that.

* supply ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* control levels
* A disable at 12 us, an enable at 13 us, and a disable at 14 us with a re-enable 20 ns later.
vbias_on bias_on_in 0 dc {vdd} pwl(0 0 10u {vdd} 12.003u {vdd} 12.0031u 0 13u 0 13.0001u {vdd}
+ 14.003u {vdd} 14.0031u 0 14.02u 0 14.0201u {vdd})
vamp_on amp_on_in 0 dc {vdd} pwl(0 0 10u {vdd} 12.003u {vdd} 12.0031u 0 13.03u 0 13.0301u {vdd}
+ 14.003u {vdd} 14.0031u 0 14.05u 0 14.0501u {vdd})
vcharge charge_in 0 dc 0 pwl(0 0 13.03u 0 13.0301u {vdd} 13.09u {vdd} 13.0901u 0
+ 14.05u 0 14.0501u {vdd} 14.11u {vdd} 14.1101u 0)
vmute mute_in 0 dc 0 pwl(0 0 12u 0 12.0001u {vdd} 13.1u {vdd} 13.1001u 0
+ 14u 0 14.0001u {vdd} 14.12u {vdd} 14.1201u 0)

* gain code
* Bit 0 of the code drives code0 and bit 1 drives code1, following the supply ramp.
vcode0 code0 0 dc {vdd*(code-2*floor(code/2))} pwl(0 0 10u {vdd*(code-2*floor(code/2))})
vcode1 code1 0 dc {vdd*floor(code/2)} pwl(0 0 10u {vdd*floor(code/2)})

* blocks
xctrl bias_on_in amp_on_in charge_in mute_in bias_on bias_on_b amp_on amp_on_b charge charge_b mute mute_b vdd 0 tavbuf_ctrl
xbias pbias bias_on bias_on_b mute mute_b vdd 0 tavbuf_bias
xpreset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd 0 tavbuf_preset
xsteps code0 code1 step1 step1_b step2 step2_b step3 step3_b vdd 0 tavbuf_pga_ctrl
xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b charge
+ step1 step1_b step2 step2_b step3 step3_b vdd 0 tavbuf_pga_core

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
set wr_vecnames
wrdata startup_op.txt i(vdd)

* ramp and steps
tran 1n 15.5u
wrdata startup.txt i(vdd)
.endc

.end
