* Wake sequencer in Icarus

.subckt tavbuf_seq clk rst_n en gain0 gain1 bias_on amp_on charge mute ready code0 code1 vdd vss

* Sample the inputs
* Use one threshold at half the supply parameter. An unknown band between two
* thresholds sends the clock through x, which Icarus counts as a second posedge.
aseq_in [clk rst_n en gain0 gain1] [clk_d rst_n_d en_d gain0_d gain1_d] seq_sample
.model seq_sample adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* Run the RTL
* The ivlng bridge fills a multi-bit port most significant bit first, so gain
* and code are listed as bit 1, then bit 0.
aseq [clk_d rst_n_d en_d gain1_d gain0_d] [bias_on_d amp_on_d charge_d mute_d ready_d code1_d code0_d] seq_rtl
.model seq_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/seq/tavbuf_seq.vvp"] delay=10p)

* Drive the outputs
* Set 50 ps edges, because the 1 ns default would slow every gate drive.
aseq_out [bias_on_d amp_on_d charge_d mute_d ready_d code0_d code1_d] [bias_on amp_on charge mute ready code0 code1] seq_drive
.model seq_drive dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

.ends
