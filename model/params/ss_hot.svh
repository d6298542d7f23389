// Tavbuf model parameters at ss_hot
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(68.8364), \
    .OUTPUT_OHMS(57.5396), \
    .GAIN(8.96782), \
    .NATURAL_HZ(1.15966e+09), \
    .Q(0.732978), \
    .SATURATION_V(0.494805), \
    .OFF_DB(-44.49), \
    .MUTE_DB(-13.2704), \
    .RELEASE_DB(-0.092278), \
    .RELEASE_NS(88.914)
