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
* code draws the same DC currents. The part widths come from sp runs at the five corners with
* the RF2 branch in place, which gives 1.2 to 1.5 dB of each step.
xm3 rf_out tapx s3 vss sky130_fd_pr__nfet_01v8_lvt w=340 l=0.25 nf=34 ad=47.6 as=49.64 pd=9.52 ps=23.53 $ always amplifying, 34 % of the fixed core's M3; lvt for its gate drop below tapx, L 0.25 keeps gds off the output
xm3_1 rf_out gate1 s3 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=28 as=29.2 pd=5.6 ps=13.84 $ out from code 1 on, 20 % of M3, with the RF2 branch for the first 3 dB
xm3_2 rf_out gate2 s3 vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.25 nf=28 ad=39.2 as=40.88 pd=7.84 ps=19.38 $ out from code 2 on, 28 % more for 6 dB
xm3_3 rf_out gate3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=25.2 as=26.28 pd=5.04 ps=12.46 $ out at code 3, 18 % more for 9 dB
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

* switched RF2 branch
* The branch joins RF2 from code 1 on. Its capacitor blocks DC, so every code keeps the DC
* levels of code 0. The switches sit on s1's side, near 0.1 V, because at rf_out's DC level
* (0.93 V at ss_cold) an nfet_01v8_lvt of 100 um still had 270 ohms. The capacitor's top plate
* faces the resistor, so that an open branch hangs only the bottom plate and a switch's drain
* on rf_out through the resistor.
xrf2_b rf_out rf2_top sky130_fd_pr__res_generic_po w=4 l=20.5 $ 250 ohms beside RF2's 246, no DC, so 4 um is wide enough
xcb_1 rf2_bottom rf2_top sky130_fd_pr__cap_mim_m3_2 w=112 l=112 $ first of four, 25 pF each; metal 4 bottom plate, a third less to the substrate than metal 3
xcb_2 rf2_bottom rf2_top sky130_fd_pr__cap_mim_m3_2 w=112 l=112 $ second of four
xcb_3 rf2_bottom rf2_top sky130_fd_pr__cap_mim_m3_2 w=112 l=112 $ third of four
xcb_4 rf2_bottom rf2_top sky130_fd_pr__cap_mim_m3_2 w=112 l=112 $ fourth of four

* Open the branch in power-down as well. s1 rises to rf_out's level there, since M1 and its
* footer are off, and a closed branch would lose the capacitor's 0.8 V, which then recharges
* from rf_out through 250 ohms at the wake. The bleeder holds the open bottom plate at vss,
* 0.06 to 0.09 V from s1's running level.
xmsr rf2_bottom step1 rf2_mid vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ code switch, 1.5 V of gate drive near 0.1 V; two in series stay under a tenth of the branch at ss_hot
xmsa rf2_mid amp_on s1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ run switch, as xmsr
xrsb rf2_bottom vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ bleeder, about 20 kohm, 4 uA from s1 while the branch is closed

* gain steps
* Each part's gate goes to tapx while it amplifies, and to the quiet node, a filtered copy of
* tapx, while it is out. The tapx switches sit in isolated p-wells with the body on tapx,
* which removes their body effect and a junction from tapx.
xms1 gate1 step1_b tapx tapx sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ a quarter of its part's width, a tenth of the part's gate at 1 GHz at ss_hot, so the pole stays near 10 GHz
xms2 gate2 step2_b tapx tapx sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ as xms1
xms3 gate3 step3_b tapx tapx sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ as xms1
xmq1 gate1 step1 quiet vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 320 ohms at ss_cold against the gate's 2.9 kohm at 100 MHz
xmq2 gate2 step2 quiet vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmq1
xmq3 gate3 step3 quiet vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmq1

* quiet node
* The filter corner sits near 190 kHz, because a part's residual drive at 10 MHz reads as
* peaking against the 100 MHz gain. The charge switch sets the node within the charge
* window, since tapx moves by about 0.24 V at a wake and the filter alone takes 1 us.
xrq tapx quiet vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, no DC current, so the quiet node holds the DC level of tapx
xcq1 vss quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pF gate capacitor to ground, so that a supply ramp does not lift the quiet node, low Vt to stay inverted near 0.7 V
xcq2 vss quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second of three, about 8.5 pF in all, 100 times a part's gate-drain overlap
xcq3 vss quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ third of three
xmc quiet charge tapx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 3 ns on 8.5 pF, well within the 40 ns charge window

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
cwire_tapx_wells tapx vss 40f
cwire_gate1 gate1 vss 10f
cwire_gate2 gate2 vss 10f
cwire_gate3 gate3 vss 10f
cwire_quiet quiet vss 10f

* Add the RF2 branch. The kit's MIM model has no bottom plate, so count metal 4 over field
* (8.4 aF/um2 and 37 aF/um of edge, from Magic's sky130A tech) on rf2_bottom, and half of the
* branch resistor's body on each of its ends.
cwire_rf2_bottom rf2_bottom vss 490f
cwire_rf2_top rf2_top vss 6f
cwire_rf_out_rf2 rf_out vss 6f

.ends tavbuf_pga_core
