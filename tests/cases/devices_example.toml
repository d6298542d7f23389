# Example core at typical, with the architecture's budget numbers, for the sizing script's own test
vdd = 1.8
header_drop = 0.03

[m1]
model = "sky130_fd_pr__nfet_01v8"
w = 600.0
l = 0.35
nf = 60
id = 6.0e-3
vds = 0.55
vsb = 0.16

[m2]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 80.0
l = 0.15
nf = 16
id = 3.0e-3
vds = 0.7
vsb = 0.0

[m3]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 200.0
l = 0.15
nf = 40
id = 8.0e-3
vds = 0.6

[mp1]
model = "sky130_fd_pr__pfet_01v8"
w = 1000.0
l = 1.0
nf = 100
id = 4.5e-3
vds = 0.5

[resistors]
rdd1 = 800.0
rs2 = 4.0

[parasitics]
c_pad_in = 1.0e-12
c_pad_out = 1.0e-12
c_out_extra = 0.15e-12
c_tap = 0.05e-12

[widths]
generic_po = 2.0
high_po = 1.41
