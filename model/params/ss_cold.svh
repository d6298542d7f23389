// Tavbuf model parameters at ss_cold
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(57.6316), \
    .OUTPUT_OHMS(55.5672), \
    .GAIN(8.67622), \
    .NATURAL_HZ(1.39516e+09), \
    .Q(0.739054), \
    .SATURATION_V(0.426018), \
    .OFF_DB(-45.7549), \
    .MUTE_DB(-13.7865), \
    .RELEASE_DB(-0.299328), \
    .RELEASE_NS(34.3321)
