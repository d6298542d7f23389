* Small core for the noise grouping

.subckt tavbuf_core rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b vdd vss
X1 d1 rf_in s1 vss sky130_fd_pr__nfet_01v8 w=220 l=0.18 nf=44
X2 d1 pbias vdd_s1 vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=20
X3 vdd_s1 d1 tapx tapx sky130_fd_pr__nfet_01v8_lvt w=440 l=0.15 nf=22
X4 rf_out tapx s3 vss sky130_fd_pr__nfet_01v8_lvt
+ w=1000 l=0.25 nf=100
X5 s1_foot amp_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=30
X6 s1 s1_foot sky130_fd_pr__res_generic_po w=30 l=5.26
X7 tapx net_7_1 sky130_fd_pr__res_generic_po w=4 l=10
X8 net_7_1 rf_in sky130_fd_pr__res_generic_po w=4 l=9.575
X9 rf_out rf2_1 sky130_fd_pr__res_generic_po w=12 l=30
X10 rf2_1 s1 sky130_fd_pr__res_generic_po w=12 l=30
X11 vdd_s1 d1 sky130_fd_pr__res_generic_po w=6 l=43
X12 vdd_s2 rf_out sky130_fd_pr__res_generic_po w=30 l=63
X13 tapx x_foot sky130_fd_pr__res_generic_po w=6 l=42
X14 x_foot amp_on vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2
X15 vdd amp_on_b vdd_s1 vdd sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=32
X16 vss vss sky130_fd_pr__res_generic_po w=30 l=5
X17 s3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X18 vdd amp_on_b vdd_s2 vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=40
.ends
