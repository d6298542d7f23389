* Tavbuf port presets

.subckt tavbuf_preset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd vss

* Input level replica
* Bias a diode-connected nfet_01v8 near weak inversion like M1, with a source
* resistor standing for V_S1, so the level follows M1's V_GS over corners.
xr_rep_bias vdd input_level vss sky130_fd_pr__res_high_po w=0.35 l=2480.0
*  about 0.5 uA into the replica at tt
xm_rep input_level input_level rep_source vss sky130_fd_pr__nfet_01v8 w=24.0 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
*  M1's type and length, width sets V_GS near M1's at 0.5 uA
xr_rep_source rep_source vss vss sky130_fd_pr__res_high_po w=0.35 l=200.0
*  drops V_S1 at the replica current

* Output level replica
xr_out_top vdd output_level vss sky130_fd_pr__res_high_po w=0.35 l=2880.0
*  divider from vdd to the input level, about 0.3 uA at tt
xr_out_bottom output_level input_level vss sky130_fd_pr__res_high_po w=0.35 l=1300.0
*  0.31 of the way from the input level to vdd, 1.0 V at tt

* Hold both levels against the input pairs' kickback
xc_input_level input_level vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
*  10 pF keeps a 1 V tail step under 10 mV on a 300 kohm node
xc_output_level output_level vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
*  10 pF, as on the input level

* Keepers
* Hold both ports in power-down through 500 kohm, which carries only the leakage.
xr_keep_in input_level rf_in vss sky130_fd_pr__res_high_po w=0.35 l=540
*  500 kohm, 30 nA of leakage gives 15 mV
xr_keep_out output_level out_preset vss sky130_fd_pr__res_high_po w=0.35 l=540
*  500 kohm, as the input keeper

* Input fast-charge buffer
* Bias the tail from a resistor while charge is high
xm_charge_ref charge_pbias charge_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*  reference diode of the tail mirror
xm_charge_ref_switch charge_ref_bottom charge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
*  switches the reference current off
xr_charge_ref charge_pbias charge_ref_bottom vss sky130_fd_pr__res_high_po w=1 l=60
*  20 kohm, about 50 uA of reference current at tt
xm_charge_off charge_pbias charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*  pulls the tail gate to vdd when off
xm_charge_tail charge_tail charge_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
*  tail, twenty times the reference

* Input pair
xm_charge_plus charge_left tapx charge_tail charge_tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
*  pfet pair keeps its tail in saturation with 0.75 V at its gates at ss_cold
xm_charge_minus charge_right rf_in charge_tail charge_tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
*  feedback side, matched to the plus side

* Sink mirror
xm_charge_left_diode charge_left charge_left vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
*  diode of the sink mirror, 0.3 um like the sink
xm_charge_sink rf_in charge_left vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
*  12.5 times the diode, 0.3 um to cut its leakage at ff_hot
xm_charge_sink_off charge_left charge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*  holds the sink gate low when off

* Source mirror
xm_charge_right_diode charge_right charge_right vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
*  diode of the turn-around mirror
xm_charge_turn charge_pgate charge_right vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
*  copies the right branch into the pfet mirror
xm_charge_right_off charge_right charge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*  holds the turn-around gate low when off
xm_charge_pdiode charge_pgate charge_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
*  diode of the source mirror, 0.3 um like the source
xm_charge_source rf_in charge_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.3 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54
*  12.5 times the diode, 0.3 um to cut its leakage at ff_hot
xm_charge_source_off charge_pgate charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*  holds the source gate high when off

* Output preset driver
* Bias the tail from a resistor while amp_on is high
xm_drive_ref drive_pbias drive_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*  reference diode of the tail mirror
xm_drive_ref_switch drive_ref_bottom amp_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
*  switches the reference current off
xr_drive_ref drive_pbias drive_ref_bottom vss sky130_fd_pr__res_high_po w=1 l=60
*  20 kohm, about 50 uA of reference current at tt
xm_drive_off drive_pbias amp_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*  pulls the tail gate to vdd when off
xm_drive_tail drive_tail drive_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
*  tail, twenty times the reference

* Input pair
xm_drive_plus drive_left output_level drive_tail drive_tail sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
*  pfet pair keeps its tail in saturation with 0.75 V at its gates at ss_cold
xm_drive_minus drive_right out_preset drive_tail drive_tail sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
*  feedback side, matched to the plus side

* Sink mirror
xm_drive_left_diode drive_left drive_left vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
*  diode of the sink mirror, 0.3 um like the sink
xm_drive_sink out_preset drive_left vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
*  12.5 times the diode, 0.3 um to cut its leakage at ff_hot
xm_drive_sink_off drive_left amp_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*  holds the sink gate low when off

* Source mirror
xm_drive_right_diode drive_right drive_right vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
*  diode of the turn-around mirror
xm_drive_turn drive_pgate drive_right vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
*  copies the right branch into the pfet mirror
xm_drive_right_off drive_right amp_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*  holds the turn-around gate low when off
xm_drive_pdiode drive_pgate drive_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
*  diode of the source mirror, 0.3 um like the source
xm_drive_source out_preset drive_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.3 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54
*  12.5 times the diode, 0.3 um to cut its leakage at ff_hot
xm_drive_source_off drive_pgate amp_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*  holds the source gate high when off

.ends
