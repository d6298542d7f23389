* Tavbuf port presets

.subckt tavbuf_preset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd vss

* Input level
* The running input sits a fixed share of the way from tapx to the supply, set by the
* pull-up and RF1, and tapx moves under 30 mV over supply, process and temperature. The keeper
* level is built the same way, as a weighted sum of the supply and a band-gap voltage. A PTAT
* current from the difference of two pnp emitters and a CTAT current from a third emitter meet
* at the level node, where three resistors of one kind weigh them against the supply. The
* resistors are fitted over the 27 crossings of tt, ss and ff devices with 1.62, 1.8 and 1.98 V
* and -40, 27 and 85 C.

* PTAT core
* The amplifier holds both pnp emitters at one level, so RCORE carries the emitters'
* difference at 1:8 and sets 50 nA in each branch.
xm_core_a core_a core_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, long for matching and within the kit's L limit
xm_core_b core_b core_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
xq_core_a vss vss core_a sky130_fd_pr__pnp_05v5_W0p68L0p68 $ one unit
xc_core_a core_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps the emitter node slower than core_b so the loop stays negative at high frequency
xr_core core_b core_c vss sky130_fd_pr__res_high_po w=0.35 l=1076 $ 1.08 Mohm, 54 mV at 50 nA
xq_core_b1 vss vss core_c sky130_fd_pr__pnp_05v5_W0p68L0p68 $ eight units, repeated so that each draws its own mismatch
xq_core_b2 vss vss core_c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_core_b3 vss vss core_c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_core_b4 vss vss core_c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_core_b5 vss vss core_c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_core_b6 vss vss core_c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_core_b7 vss vss core_c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_core_b8 vss vss core_c sky130_fd_pr__pnp_05v5_W0p68L0p68

* Core amplifier
* The load mirror runs at the source units' current density, so its diode sits at core_gate's
* level and the amplifier has no systematic offset. Its offset reaches the level about five
* times over, hence the large pair.
xm_amp_plus amp_mirror core_b amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt keeps the tail in saturation at an emitter of 0.55 V when hot
xm_amp_minus core_gate core_a amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the plus side
xm_amp_mirror amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit, 50 nA
xm_amp_load core_gate amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
xm_amp_tail_1 amp_tail bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units, 100 nA
xm_amp_tail_2 amp_tail bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_comp_1 core_gate vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ three of 3.2 pF, the dominant pole, 60 degrees of margin at 14 to 25 kHz
xc_comp_2 core_gate vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xc_comp_3 core_gate vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Tail bias
xm_bias_feed bias_gate core_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
xm_bias_diode bias_gate bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit

* Start-up
* A few nA from the output buffer's mirror pull start high while the core carries no current,
* and the kick then pulls core_gate down. Once the core runs, START_DOWN holds start low.
xm_start_up start output_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1/20 of the buffer's mirror current
xm_start_down start bias_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice a bias unit, beats the pull-up at every corner
xm_start_kick core_gate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so that it leaks little into core_gate when off

* Level node
xm_out_1 input_level core_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four source units, 200 nA PTAT
xm_out_2 input_level core_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_out_3 input_level core_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_out_4 input_level core_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_ctat input_level ctat vss sky130_fd_pr__res_high_po w=0.35 l=2480 $ 2.48 Mohm to the CTAT emitter, cancels the PTAT current's slope
xq_ctat vss vss ctat sky130_fd_pr__pnp_05v5_W0p68L0p68 $ one unit
xr_supply vdd input_level vss sky130_fd_pr__res_high_po w=0.35 l=6395 $ 6.40 Mohm, gives the level 0.2 of the supply, as RF1 over the pull-up and RF1
xr_ground input_level vss vss sky130_fd_pr__res_high_po w=0.35 l=3575 $ 3.58 Mohm, sets the level's share of the band-gap

* Diode reference
* A long lvt diode fed from the supply biases both buffer tails and gives the output copy its
* gate level.
xr_reference_feed vdd reference vss sky130_fd_pr__res_high_po w=0.35 l=4115 $ 4.12 Mohm, 0.25 uA at tt
xm_reference_top reference reference reference_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series make L 32, longer than one device may be
xm_reference_bottom reference_mid reference vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, the same type as M3

* Gate level
xr_gate reference gate_level vss sky130_fd_pr__res_high_po w=0.35 l=2599 $ 2.60 Mohm, the gate level is 0.79 of the diode's
xr_gate_ground gate_level vss vss sky130_fd_pr__res_high_po w=0.35 l=9889 $ 9.89 Mohm

* Output level
* Copy stage 2 at about 1/12000 of its current. The output is the supply less the copy's
* current through a load that stands for RDD2 in parallel with RF2, and the current is the
* gate level less the copy's V_GS over a source resistor, as M3's is with RS2 and MF2. The
* copy is long lvt, which at M3's current density turns on about 85 mV lower than M3 at
* L 0.25 and follows M3's V_GS within 6 mV over the corners, so it also follows M3's rise in
* current with temperature. The three resistors start from M3's values scaled by 14000 and
* are fitted over the locked corners.
xm_stage2_a output_level gate_level stage2_source vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=4.2 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ W/L 1/14000 of M3's in two units, in moderate inversion as M3 is
xm_stage2_b output_level gate_level stage2_source vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=4.2 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ second unit, W 0.6 because it tracks M3 better than 0.42 or 1
xr_stage2_source stage2_source vss vss sky130_fd_pr__res_high_po w=0.35 l=123 $ 123 kohm, RS2 and MF2 in kind
xr_stage2_load vdd output_level vss sky130_fd_pr__res_high_po w=0.35 l=1481 $ 1.48 Mohm, RDD2 in kind, 0.9 uA at ff_hot
xr_stage2_feedback output_level vss vss sky130_fd_pr__res_high_po w=0.35 l=5966 $ 5.97 Mohm, RF2 and RS1 in kind

* Input buffer
* A unity-gain transconductor with its tail copied from the reference diode. Its gm times
* the 100-kohm keeper stays under one, so the port capacitance behind the keeper cannot make
* the loop ring.
xm_input_plus input_mirror input_level input_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the tail about 0.3 V at the lowest level
xm_input_minus input_drive input_drive input_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the plus side
xm_input_mirror input_mirror input_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so that the plus side keeps 0.5 V at ss_cold
xm_input_load input_drive input_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the mirror diode
xm_input_tail_top input_tail reference input_tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copies the reference diode
xm_input_tail_bottom input_tail_mid reference vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copies the reference diode

* Output buffer
xm_output_plus output_mirror output_level output_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the input buffer
xm_output_minus output_drive output_drive output_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the plus side
xm_output_mirror output_mirror output_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the input buffer
xm_output_load output_drive output_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the mirror diode
xm_output_tail_top output_tail reference output_tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the diode, which halves the output resistance against the output's larger leakage
xm_output_tail_bottom output_tail_mid reference vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the diode

* Keepers
xr_keep_in input_drive rf_in vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, limits the pull on the core while it wakes
xr_keep_out output_drive out_preset vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm

* Input charge target
* Replicate the pull-up and RF1 at 20 times their resistance, so the midpoint is the level that
* the pull-up sets on rf_in with the core's own tapx. Both halves share one width, so the
* kit's width correction leaves their ratio alone.
xm_target_switch target_supply charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MPU at 1/20 of its width
xr_target_top target_supply charge_target sky130_fd_pr__res_generic_po w=2 l=709 $ RPU at 20 times its resistance, half its width
xr_target_bottom charge_target tapx sky130_fd_pr__res_generic_po w=2 l=195.75 $ RF1 at 20 times its resistance, half its width, so the two keep their ratio

* Buffer tail
xm_tail_feed tail_feed charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches the reference on while charge is high
xr_tail_reference tail_feed tail_gate vss sky130_fd_pr__res_high_po w=1 l=63 $ 22 kohm, 50 uA at tt
xm_tail_diode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode of the tail
xm_tail_off tail_gate charge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off

* Soft start
* The tail's gate follows the diode through 80 kohm on its own gate capacitance, so the tail
* rises over the charge window instead of in 2 ns. The mirrors then come on about 25 ns
* after the start, when the core's tapx has left its undershoot and the target is near
* rf_in, and they come on from a small current. A hard start sent the whole tail into the port
* side while the target sat 150 mV low, and the sink alone pulled rf_in down 90 mV. With
* 50 kohm the mirrors came on at ff_hot while the target still followed the ring of the core's
* own start. The tail reaches about 0.5 mA of its 0.83 mA at the release at tt.
xr_tail_soft tail_gate tail_soft vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kohm, about 27 ns with the tail's gate
xm_tail_soft_off tail_soft charge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the tail off at once at the release
xm_tail charge_tail tail_soft vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 20 times the diode, 1 mA

* Buffer input pair
* Use lvt devices so that the tail keeps its saturation voltage with 0.82 V at the gates.
xm_pair_target pair_target charge_target charge_tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ wide for gm, so the offset stays under 2 mV
xm_pair_port pair_port rf_in charge_tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ matched to the target side

* Source mirror
xm_source_diode pair_target pair_target vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode of the source
xm_source rf_in pair_target vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.3 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54 $ 12.5 times the diode, L 0.3 for low leakage at ff_hot
xm_source_off pair_target charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the source off

* Sink mirror
xm_turn_diode pair_port pair_port vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode of the port side
xm_turn turn_drain pair_port vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copies the port side to the sink diode
xm_turn_off pair_port charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the turn-around off
xm_sink_diode turn_drain turn_drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the sink
xm_sink rf_in turn_drain vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 12.5 times the diode, L 0.3 for low leakage at ff_hot
xm_sink_off turn_drain charge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sink off

.ends
