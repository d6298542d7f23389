* Wake sequencer stand-in, edges of the RTL with the applied code

.subckt tavbuf_seq clk rst_n en gain0 gain1 bias_on amp_on charge mute ready code0 code1 vdd vss

* Play the RTL's output edges
* The bench writes seq_vectors.txt in the run folder, one row for each edge time, with the
* applied code's two bits after the five wake outputs.
aseq [bias_on_d amp_on_d charge_d mute_d ready_d code0_d code1_d] seq_vectors
.model seq_vectors d_source (input_file="seq_vectors.txt")

* Drive the outputs as the wake bench's bridges do
aseq_out [bias_on_d amp_on_d charge_d mute_d ready_d code0_d code1_d]
+ [bias_on amp_on charge mute ready code0 code1] seq_drive
.model seq_drive dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

.ends
