* Wake sequencer stand-in, running

.subckt tavbuf_seq clk rst_n en gain0 gain1 bias_on amp_on charge mute ready code0 code1 vdd vss
vbias_on bias_on vss {vdd}
vamp_on amp_on vss {vdd}
vcharge charge vss 0
vmute mute vss 0
vready ready vss {vdd}
vcode0 code0 vss 0
vcode1 code1 vss 0
.ends
