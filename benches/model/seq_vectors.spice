* Wake sequencer stand-in, edges of the RTL

.subckt tavbuf_seq clk rst_n en gain0 gain1 bias_on amp_on charge mute ready code0 code1 vdd vss

* Play the RTL's output edges
* The bench writes seq_vectors.txt in the run folder, one row for each edge time.
aseq [bias_on_d amp_on_d charge_d mute_d ready_d] seq_vectors
.model seq_vectors d_source (input_file="seq_vectors.txt")

* Drive the outputs as the wake bench's bridges do
aseq_out [bias_on_d amp_on_d charge_d mute_d ready_d] [bias_on amp_on charge mute ready] seq_drive
.model seq_drive dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* Hold the code at 0, as the fixed IP does
vcode0 code0 vss 0
vcode1 code1 vss 0

.ends
