* Wake sequencer stand-in, running

.subckt tavbuf_seq clk rst_n en bias_on amp_on charge mute ready vdd vss
vbias_on bias_on vss {vdd}
vamp_on amp_on vss {vdd}
vcharge charge vss 0
vmute mute vss 0
vready ready vss {vdd}
.ends
