// Tavbuf model parameters at tt
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(51.9471), \
    .OUTPUT_OHMS(46.0508), \
    .GAIN(10.6725), \
    .NATURAL_HZ(1.43442e+09), \
    .Q(0.793576), \
    .SATURATION_V(0.640241), \
    .OFF_DB(-47.3003), \
    .MUTE_DB(-0.0543741), \
    .RELEASE_DB(-2.68573), \
    .RELEASE_NS(2.66385)
