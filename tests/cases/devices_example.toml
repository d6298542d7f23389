# Example core record for the sizing script's own tests: the first circuit, as in core_example.spice

# Sizes are W and L in um as written in cells/tavbuf_core.spice. Currents are the
# drain currents of the typical operating point (tt, 1.8 V, 27 C, enabled).
corner = "tt"
vdd = 1.8
temperature = 27

[m1]
instance = "xcore.xm1"
model = "sky130_fd_pr__nfet_01v8"
w = 600
l = 0.35
nf = 60
id_ma = 3.13

[mp1]
instance = "xcore.xmp1"
model = "sky130_fd_pr__pfet_01v8"
w = 500
l = 0.35
nf = 50
id_ma = 2.85

[m2]
instance = "xcore.xm2"
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 600
l = 0.15
nf = 60
id_ma = 1.12
body = "source"

[m3]
instance = "xcore.xm3"
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 800
l = 0.25
nf = 80
id_ma = 3.66

# Switches that sit in the signal path: footers of RS1, RS2 and RB2, the pull-up
# header, the RDD2 header and the mute switch
[mf1]
instance = "xcore.xmf1"
drain = "xcore.s1_foot"
source = "vss"
model = "sky130_fd_pr__nfet_01v8"
w = 200
l = 0.15
nf = 20

[mf2]
instance = "xcore.xmf2"
drain = "xcore.s3_foot"
source = "vss"
model = "sky130_fd_pr__nfet_01v8"
w = 200
l = 0.15
nf = 20

[mf3]
instance = "xcore.xmf3"
drain = "xcore.x_foot"
source = "vss"
model = "sky130_fd_pr__nfet_01v8"
w = 20
l = 0.15
nf = 2

[mpu]
instance = "xcore.xmpu"
drain = "xcore.vdd_pu"
source = "vdd"
model = "sky130_fd_pr__pfet_01v8"
w = 10
l = 0.18
nf = 1

[mh1]
instance = "xcore.xmh1"
drain = "xcore.vdd_s1"
source = "vdd"
model = "sky130_fd_pr__pfet_01v8"
w = 800
l = 0.18
nf = 80

[mh2]
instance = "xcore.xmh2"
drain = "xcore.vdd_s2"
source = "vdd"
model = "sky130_fd_pr__pfet_01v8"
w = 1000
l = 0.18
nf = 100

[mmn]
instance = "xcore.xmmn"
model = "sky130_fd_pr__nfet_01v8"
w = 10
l = 0.15
nf = 2

[mmp]
instance = "xcore.xmmp"
model = "sky130_fd_pr__pfet_01v8"
w = 20
l = 0.18
nf = 2

# MP1's gate network, the bias filter's capacitor and resistor
[cfilter]
instance = "xbias.xcfilter"
model = "sky130_fd_pr__pfet_01v8"
w = 20
l = 20
nf = 1

[gate]
resistor = "xbias.xrfilter"
# res_high_po is a head and a body resistor inside the kit's subcircuit
parts = ["rhead", "rbody"]

# Resistors in ohms, drawn values without the footers' on-resistance (about 3 ohms each on RS1 and RS2)
[resistors]
rs1 = 12
rs2 = 8
rf1 = 280
rf2 = 228
rf2_units = 6
rf2_unit = 38
rdd1 = 2000
rdd2 = 150
rb2 = 350
rpu = 1100

# Tap of RF1: 1 is M3's gate (tapx), no divider
[tap]
k = 1

# Bias reference at the same operating point: MP1 has 50 fingers of 10 um, MPD has 4
[bias]
iref_ua = 33
mpd_ua = 230
mp1_units_per_mpd = 12.5

# Preset devices on rf_in, which load the input in the run state: the fast-charge
# buffer's output drivers by their drains, its sense device by its gate
[preset]
drains = [["xpreset.xm_source", "sky130_fd_pr__pfet_01v8"], ["xpreset.xm_sink", "sky130_fd_pr__nfet_01v8"]]
gates = [["xpreset.xm_pair_port", "sky130_fd_pr__nfet_01v8_lvt"]]
