* the same buffer as Magic extracts it, pins and capacitors in its own order
.subckt sky130_fd_sc_hd__testbuf_1 A X VGND VPWR VNB VPB
X0 VGND A mid VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X2 X mid VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.5
X3 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.5
C0 X mid 0.05f
C1 mid A 0.2f
C2 A VNB 0.1f $ **FLOATING
.ends
