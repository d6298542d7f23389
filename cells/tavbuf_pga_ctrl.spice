* Tavbuf-PGA gain-step drivers

.subckt tavbuf_pga_ctrl code0 code1 step1 step1_b step2 step2_b step3 step3_b vdd vss

* Decode the applied code
* Step k is high, and its part of M3 out, while the code is k or more. The true and the
* complement of each step come from one gate each, so that neither waits for the other.
xstep1 code0 code1 vss vss vdd vdd step1 sky130_fd_sc_hd__or2_1
xstep1_b code0 code1 vss vss vdd vdd step1_b sky130_fd_sc_hd__nor2_1
xstep2 code1 vss vss vdd vdd step2 sky130_fd_sc_hd__buf_1
xstep2_b code1 vss vss vdd vdd step2_b sky130_fd_sc_hd__inv_1
xstep3 code0 code1 vss vss vdd vdd step3 sky130_fd_sc_hd__and2_1
xstep3_b code0 code1 vss vss vdd vdd step3_b sky130_fd_sc_hd__nand2_1

.ends tavbuf_pga_ctrl
