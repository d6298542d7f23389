// Tavbuf model parameters at ff_hot
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(51.2051), \
    .OUTPUT_OHMS(40.8258), \
    .GAIN(10.3449), \
    .NATURAL_HZ(1.44208e+09), \
    .Q(0.782767), \
    .SATURATION_V(0.584066), \
    .OFF_DB(-44.5144), \
    .MUTE_DB(0.0118422), \
    .RELEASE_DB(-20.0279), \
    .RELEASE_NS(0.669128)
