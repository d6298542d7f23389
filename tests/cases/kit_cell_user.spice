* a block on two kit cells
.subckt testblock in out vdd vss
* Drive the output
xfirst in vss vss vdd vdd middle sky130_fd_sc_hd__testbuf_1
xsecond middle vss vss vdd vdd out
+ sky130_fd_sc_hd__testbuf_2
xother out vdd vss otherblock
.ends testblock
