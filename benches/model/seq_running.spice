* Wake sequencer stand-in, running

* The bench writes the applied code's bits, 0 or 1, in place of the @ fields.
.subckt tavbuf_seq clk rst_n en gain0 gain1 bias_on amp_on charge mute ready code0 code1 vdd vss
vbias_on bias_on vss {vdd}
vamp_on amp_on vss {vdd}
vcharge charge vss 0
vmute mute vss 0
vready ready vss {vdd}
vcode0 code0 vss {@CODE0@*vdd}
vcode1 code1 vss {@CODE1@*vdd}
.ends
