// Tavbuf model parameters at ff_cold
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(40.9637), \
    .OUTPUT_OHMS(38.1151), \
    .GAIN(11.8425), \
    .NATURAL_HZ(1.75606e+09), \
    .Q(0.860921), \
    .SATURATION_V(0.574812), \
    .OFF_DB(-47.9719), \
    .MUTE_DB(0.493883), \
    .RELEASE_DB(-28.1532), \
    .RELEASE_NS(0.669128)
