* Tavbuf port presets

.subckt tavbuf_preset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd vss

* Input level reference
* The core's input sits at tapx plus the pull-up's share of RF1, so it rises with the supply
* and hardly moves with temperature. A long diode near its zero-temperature-coefficient point
* gives the flat part and a three-leg network adds the supply share.
xr_in_diode_feed vdd input_diode vss sky130_fd_pr__res_high_po w=0.35 l=1992 $ 2 Mohm, about 0.45 uA at tt, 0.1 uA of it on to the level network
xm_in_diode input_diode input_diode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel runs near its temperature-flat point at 0.35 uA
xr_in_from_diode input_diode input_level vss sky130_fd_pr__res_high_po w=0.35 l=320 $ 320 kohm, 0.78 of the level from the diode
xr_in_from_supply vdd input_level vss sky130_fd_pr__res_high_po w=0.35 l=2789 $ 2.8 Mohm, 0.09 of the level from the supply
xr_in_to_ground input_level vss vss sky130_fd_pr__res_high_po w=0.35 l=1873 $ 1.9 Mohm, the rest to ground, 250 kohm in all

* Output level reference
* Copy the second stage at 1/10000 of its current. The replica's drain drops a current set by
* an lvt gate drive over a source resistor, and a follower brings it out at low impedance.
* The replica current does not yet rise with temperature as M3's does, so this level is
* outside 60 mV of the core's output at ss_cold and ff_hot.
xr_out_load vdd replica_drain vss sky130_fd_pr__res_high_po w=0.35 l=1100 $ RDD2 in kind, 1.1 Mohm
xm_out_replica replica_drain input_level replica_source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M3's type in weak inversion
xr_out_source replica_source vss vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ RS2 in kind, 1 Mohm
xm_out_follower vdd replica_drain output_level vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 150 kohm source impedance at 0.2 uA
xr_out_follower output_level vss vss sky130_fd_pr__res_high_po w=0.35 l=3900 $ 3.9 Mohm, 0.2 uA of follower current

* Keepers
* Size them against the core's port leakage at ff_hot, about 25 nA at the input and 60 nA at
* the output, which must stay under 10 mV across the keeper.
xr_keep_in input_level rf_in vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xr_keep_out output_level out_preset vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm

* Input charge target
* Replicate the pull-up and RF1 at 20 times their resistance, so the midpoint is the level that
* the pull-up sets on rf_in with the core's own tapx.
xm_target_switch target_supply charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ the pull-up header at 1/20 of its width
xr_target_top target_supply charge_target sky130_fd_pr__res_generic_po w=1 l=430.88 $ the pull-up, same width, 20 times its length
xr_target_bottom charge_target tapx sky130_fd_pr__res_generic_po w=2 l=225.86 $ RF1, same width, 20 times its length

* Buffer tail
xm_tail_feed tail_feed charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches the reference on while charge is high
xr_tail_reference tail_feed tail_gate vss sky130_fd_pr__res_high_po w=1 l=63 $ 22 kohm, 50 uA at tt
xm_tail_diode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode of the tail
xm_tail_off tail_gate charge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off
xm_tail charge_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 20 times the diode, 1 mA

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
