* a two-stage buffer as a kit netlist writes it
.subckt sky130_fd_sc_hd__testbuf_1 A VGND VNB VPB VPWR X
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=500000u
X3 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=500000u
.ends
