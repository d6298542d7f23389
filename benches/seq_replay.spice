* Wake sequencer replaying its RTL

.subckt tavbuf_seq clk rst_n en gain0 gain1 bias_on amp_on charge mute ready code0 code1 vdd vss

* Play the RTL's output edges of one wake
* make seq-edges writes the file from the RTL in Icarus, with en rising at 60.2 ns and the
* outputs in their power-down state before it.
aseq [bias_on_d amp_on_d charge_d mute_d ready_d] seq_replay
.model seq_replay d_source (input_file="$ROOT/build/seq/wake/seq_vectors.txt")

* Drive the outputs as the wake bench's bridges do
aseq_out [bias_on_d amp_on_d charge_d mute_d ready_d] [bias_on amp_on charge mute ready] seq_drive
.model seq_drive dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* Hold the code at 0
vcode0 code0 vss 0
vcode1 code1 vss 0

.ends
