* Tavbuf-PGA amplifier core

.subckt tavbuf_pga_core rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b charge
+ step1 step1_b step2 step2_b step3 step3_b vdd vss

* supply headers
xmh1 vdd_s1 amp_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=32 ad=112 as=119.5 pd=8.96 ps=59.56 $ stage-1 rail and M2 drain, 27 mV at 5.4 mA; L 0.18 leaks 300 times less than 0.15 when hot
xmh2 vdd_s2 amp_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=40 ad=140 as=147.5 pd=11.2 ps=61.8 $ RDD2 rail alone, 35 mV at 8.9 mA; W 1000 is the model limit

* first stage
* Poly resistors carry at most 500 uA per um of width at ff_hot (the kit's model range).
xm1 d1 rf_in s1 vss sky130_fd_pr__nfet_01v8 w=220 l=0.18 nf=44 ad=30.8 as=33.8 pd=12.32 ps=33.52 $ 4.3 mA near weak inversion; narrow for 50 fF of Miller capacitance on d1, L 0.18 for a gds half that at 0.15
xrs1 s1 s1_foot sky130_fd_pr__res_generic_po w=30 l=5.26 $ 8.5 ohms plus MF1 sets beta_V near 0.04 with RF2; 10 mA at ff_hot with RF2's DC
xmf1 s1_foot amp_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=30 ad=84 as=90 pd=8.4 ps=49 $ footer, 1.3 ohms, so that RS1 is mostly poly and tracks RF2
xmp1 d1 pbias vdd_s1 vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=20 ad=70 as=77.5 pd=5.6 ps=56.2 $ 12.5 times MPD, 2.7 mA; L 0.35 as MPD, for output resistance
xrdd1 vdd_s1 d1 sky130_fd_pr__res_generic_po w=6 l=43.0 $ 350 ohms sets most of the stage-1 load, so that the stage gain follows the poly; 2.7 mA at ff_hot, narrow for its body on d1

* input pull-up
* Drop DC across RF1 so that tapx, and with it d1, sits below rf_in. This keeps MP1 out of
* triode at 1.62 V.
xmpu vdd_pu amp_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=6 ad=16.8 as=22.8 pd=1.68 ps=42.28 $ own switch, so no port path through vdd_s1 in power-down; 120 um keeps its drop near a twentieth of the pull-up's at 1 mA
xrpu vdd_pu rf_in sky130_fd_pr__res_generic_po w=4 l=70.9 $ 0.87 kohm drives 1 mA through RF1, so tapx sits 0.24 V below rf_in and M1 can be nfet_01v8; 4 um wide keeps 300 uA/um at ff_hot

* Darlington second stage
* M2's drain stays off RDD2's rail. On a shared rail M2 stays on in power-down and joins rf_out
* to rf_in through RDD2 and RF1.
xm2 vdd_s1 d1 tapx tapx sky130_fd_pr__nfet_01v8_lvt w=440 l=0.15 nf=22 ad=61.6 as=67.6 pd=6.16 ps=46.76 $ follower in its own p-well, body on source; 440 um for its gate drop, half the old width for less capacitance on d1
xrb2 tapx x_foot sky130_fd_pr__res_generic_po w=6 l=42.2 $ 340 ohms, 0.9 mA in M2 after the pull-up's 1 mA, whose gm sets the tap pole
xmf3 x_foot amp_on vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.6 as=11.6 pd=0.56 ps=41.16 $ footer of the M2 bias path, 20 ohms
* M3 is the fixed core's 1000 um in four parts that share s3 and rf_out. A part that is
* switched out keeps its gate at the DC level of tapx and loses only its AC drive, so every
* code draws the same DC currents.
xm3 rf_out tapx s3 vss sky130_fd_pr__nfet_01v8_lvt w=310 l=0.25 nf=31 ad=43.4 as=45.26 pd=8.68 ps=21.45 $ always amplifying, 31 % of the fixed core's M3; lvt for its gate drop below tapx, L 0.25 keeps gds off the output
xm3_1 rf_out gate1 s3 vss sky130_fd_pr__nfet_01v8_lvt w=330 l=0.25 nf=33 ad=46.2 as=48.18 pd=9.24 ps=22.84 $ out from code 1 on, 33 % of M3 for the first 3 dB
xm3_2 rf_out gate2 s3 vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.25 nf=22 ad=30.8 as=32.12 pd=6.16 ps=15.22 $ out from code 2 on, 22 % more for 6 dB
xm3_3 rf_out gate3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.25 nf=14 ad=19.6 as=20.44 pd=3.92 ps=9.688 $ out at code 3, 14 % more for 9 dB; the steps come from the nodal sweep of the split
xrs2 s3 s3_foot sky130_fd_pr__res_generic_po w=24 l=2.2 $ 4.5 ohms plus MF2 sets the M3 current from the lower tapx; 10 mA at ff_hot
xmf2 s3_foot amp_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=30 ad=84 as=90 pd=8.4 ps=49 $ footer, 1.3 ohms in series with RS2
xrdd2 vdd_s2 rf_out sky130_fd_pr__res_generic_po w=30 l=63.115 $ 101 ohms in parallel with RF2 plus RS1 gives 71 ohms; 12.4 mA at ff_hot

* feedback
xrf1 tapx rf_in sky130_fd_pr__res_generic_po w=4 l=19.575 $ sets the input resistance near 50 ohms
xrf2_1 rf_out rf2_1 sky130_fd_pr__res_generic_po w=12 l=10.085 $ 41-ohm unit, six equal units so that segments can be switched; 3.3 mA of DC
xrf2_2 rf2_1 rf2_2 sky130_fd_pr__res_generic_po w=12 l=10.085 $ 41-ohm unit, six equal units so that segments can be switched; 3.3 mA of DC
xrf2_3 rf2_2 rf2_3 sky130_fd_pr__res_generic_po w=12 l=10.085 $ 41-ohm unit, six equal units so that segments can be switched; 3.3 mA of DC
xrf2_4 rf2_3 rf2_4 sky130_fd_pr__res_generic_po w=12 l=10.085 $ 41-ohm unit, six equal units so that segments can be switched; 3.3 mA of DC
xrf2_5 rf2_4 rf2_5 sky130_fd_pr__res_generic_po w=12 l=10.085 $ 41-ohm unit, six equal units so that segments can be switched; 3.3 mA of DC
xrf2_6 rf2_5 s1 sky130_fd_pr__res_generic_po w=12 l=10.085 $ 41-ohm unit, six equal units so that segments can be switched; 3.3 mA of DC

* gain steps
* Each part's gate goes to tapx while it amplifies, and to the quiet node, a filtered copy of
* tapx, while it is out. The tapx switches sit in isolated p-wells with the body on tapx,
* which removes their body effect and a junction from tapx.
xms1 gate1 step1_b tapx tapx sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 12 % of its part's width, since a wider switch costs code 0 more match at ss_hot than it gives in bandwidth
xms2 gate2 step2_b tapx tapx sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 12 % of its part's width, as xms1
xms3 gate3 step3_b tapx tapx sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 14 % of its part's width, the nearest whole finger
xmq1 gate1 step1 quiet vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a few hundred ohms against the gate's 2.9 kohm at 100 MHz
xmq2 gate2 step2 quiet vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmq1
xmq3 gate3 step3 quiet vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmq1

* quiet node
* The filter corner sits near 160 kHz, because a part's residual drive at 10 MHz reads as
* peaking against the 100 MHz gain. The charge switch sets the node within the charge
* window, since tapx moves by about 0.24 V at a wake and the filter alone takes 1 us.
xrq tapx quiet vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, no DC current, so the quiet node holds the DC level of tapx
xcq1 vdd quiet vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor to the supply, inverted at every corner with the gate near 0.7 V
xcq2 vdd quiet vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second of three, about 10 pF in all, 50 times a part's gate-drain capacitance
xcq3 vdd quiet vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ third of three
xmc quiet charge tapx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a few ns on 10 pF within the 60 ns charge window

* mute switch
xmmn rf_out mute out_preset vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=0.56 ps=11.16 $ mute switch, small to keep capacitance off rf_out
xmmp rf_out mute_b out_preset vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.8 as=5.8 pd=0.56 ps=21.16 $ passes levels near vdd/2 with MMN

* wire estimate
* Take the fixed core's extracted node capacitance (make node-caps), with the resistor bodies
* that Magic does not extract, until this core is drawn. d1 keeps the split of the compact
* layout's estimate, with its Miller coupling to rf_in counted twice.
cwire_d1 d1 vss 62f
cwire_d1_s1 d1 s1 40f
cwire_d1_rf_in d1 rf_in 15f
cwire_tapx tapx vss 197f
cwire_rf_out rf_out vss 270f
cwire_rf_in rf_in vss 63f
cwire_s1 s1 vss 20f

* Add the gain switches' own wiring and the p-wells of the tapx switches (about 0.12 fF/um2).
cwire_tapx_wells tapx vss 20f
cwire_gate1 gate1 vss 10f
cwire_gate2 gate2 vss 10f
cwire_gate3 gate3 vss 10f
cwire_quiet quiet vss 10f

.ends tavbuf_pga_core
