// Tavbuf model parameters at ss_cold
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(57.6316), \
    .OUTPUT_OHMS(55.5672), \
    .GAIN(8.67622), \
    .NATURAL_HZ(1.39516e+09), \
    .Q(0.739053), \
    .SATURATION_V(0.426002), \
    .OFF_DB(-45.7601), \
    .MUTE_DB(2.24101), \
    .RELEASE_DB(-0.274242), \
    .RELEASE_NS(32.5267)
