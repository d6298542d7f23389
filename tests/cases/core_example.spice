* Tavbuf amplifier core, first circuit, for the sizing tests

.subckt tavbuf_core rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b vdd vss

* supply headers
xmh1 vdd_s1 amp_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=80 ad=116 as=118.9 pd=23.2 ps=43.78 $ stage-1 rail and M2 drain, 18 mV at 4.3 mA; L 0.18 leaks 300 times less than 0.15 when hot
xmh2 vdd_s2 amp_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=100 ad=145 as=147.9 pd=29 ps=49.58 $ RDD2 rail alone, 23 mV at 6.6 mA; W 1000 is the model limit

* first stage
xm1 d1 rf_in s1 vss sky130_fd_pr__nfet_01v8 w=600 l=0.35 nf=60 ad=87 as=89.9 pd=17.4 ps=37.98 $ wide for a 0.75 V gate drop at 3.1 mA; L 0.35 for low gds
xrs1 s1 s1_foot sky130_fd_pr__res_generic_po w=12 l=2.974 $ 12 ohms plus MF1 sets beta_V near 0.06 with RF2
xmf1 s1_foot amp_on vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=5.8 ps=26.38 $ footer, 3 ohms in series with RS1
xmp1 d1 pbias vdd_s1 vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=50 ad=72.5 as=75.4 pd=14.5 ps=35.08 $ 91% of the stage-1 current, 12.5 times MPD; L 0.35 for output resistance
xrdd1 vdd_s1 d1 sky130_fd_pr__res_generic_po w=1 l=39.170 $ AC load in parallel with MP1 and M1 output resistance

* input pull-up
* Drop DC across RF1 so that tapx, and with it d1, sits below rf_in. This keeps MP1 out of
* triode at 1.62 V, since nfet_01v8 needs about 0.75 V of gate drive at 3 mA.
xmpu vdd_pu amp_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ own switch, so no port path through vdd_s1 in power-down
xrpu vdd_pu rf_in sky130_fd_pr__res_generic_po w=1 l=21.544 $ 0.6 mA through RF1 sets tapx 0.17 V below rf_in

* Darlington second stage
* M2's drain stays off RDD2's rail. On a shared rail M2 stays on in power-down and joins rf_out
* to rf_in through RDD2 and RF1.
xm2 vdd_s1 d1 tapx tapx sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=60 ad=87 as=89.9 pd=17.4 ps=37.98 $ follower in its own p-well, body on source, 0.55 V gate drop
xrb2 tapx x_foot sky130_fd_pr__res_generic_po w=4 l=28.639 $ 1.1 mA in M2 after the pull-up share
xmf3 x_foot amp_on vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16 $ footer of the M2 bias path
xm3 rf_out tapx s3 vss sky130_fd_pr__nfet_01v8_lvt w=800 l=0.25 nf=80 ad=116 as=118.9 pd=23.2 ps=43.78 $ gm 62 mS at 3.7 mA; L 0.25 keeps gds off the output
xrs2 s3 s3_foot sky130_fd_pr__res_generic_po w=12 l=1.982 $ 8 ohms plus MF2 sets the M3 current from tapx
xmf2 s3_foot amp_on vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=5.8 ps=26.38 $ footer, 3 ohms in series with RS2
xrdd2 vdd_s2 rf_out sky130_fd_pr__res_generic_po w=12 l=37.170 $ 150 ohms in parallel with RF2 plus RS1 gives 92 ohms

* feedback
xrf1 tapx rf_in sky130_fd_pr__res_generic_po w=2 l=11.293 $ sets the input resistance near 50 ohms
xrf2_1 rf_out rf2_1 sky130_fd_pr__res_generic_po w=6 l=4.686 $ 38-ohm unit, six equal units so that segments can be switched
xrf2_2 rf2_1 rf2_2 sky130_fd_pr__res_generic_po w=6 l=4.686 $ 38-ohm unit, six equal units so that segments can be switched
xrf2_3 rf2_2 rf2_3 sky130_fd_pr__res_generic_po w=6 l=4.686 $ 38-ohm unit, six equal units so that segments can be switched
xrf2_4 rf2_3 rf2_4 sky130_fd_pr__res_generic_po w=6 l=4.686 $ 38-ohm unit, six equal units so that segments can be switched
xrf2_5 rf2_4 rf2_5 sky130_fd_pr__res_generic_po w=6 l=4.686 $ 38-ohm unit, six equal units so that segments can be switched
xrf2_6 rf2_5 s1 sky130_fd_pr__res_generic_po w=6 l=4.686 $ 38-ohm unit, six equal units so that segments can be switched

* mute switch
xmmn rf_out mute out_preset vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ mute switch, small to keep capacitance off rf_out
xmmp rf_out mute_b out_preset vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16 $ passes levels near vdd/2 with MMN

* wire estimate
* Remove this group once the core is drawn and extracted.
cwire_d1 d1 vss 20f
cwire_tapx tapx vss 15f
cwire_rf_out rf_out vss 30f
cwire_rf_in rf_in vss 30f
cwire_s1 s1 vss 20f

.ends tavbuf_core
