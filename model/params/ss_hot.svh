// Tavbuf model parameters at ss_hot
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(68.8364), \
    .OUTPUT_OHMS(57.5396), \
    .GAIN(8.96782), \
    .NATURAL_HZ(1.15966e+09), \
    .Q(0.732977), \
    .SATURATION_V(0.494795), \
    .OFF_DB(-44.4879), \
    .MUTE_DB(-0.356749), \
    .RELEASE_DB(-0.140666), \
    .RELEASE_NS(64.8992)
