// Tavbuf-PGA model parameters at ff_cold
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(40.5925), \
    .OUTPUT_OHMS(37.8737), \
    .GAIN(11.9273), \
    .NATURAL_HZ(1.68125e+09), \
    .Q(0.768748), \
    .SATURATION_V(0.575206), \
    .OFF_DB(-49.5172), \
    .MUTE_DB(0.173961), \
    .RELEASE_DB(-22.6162), \
    .RELEASE_NS(0.745471), \
    .GAIN_1(6.99725), \
    .NATURAL_HZ_1(1.852e+09), \
    .Q_1(0.881588), \
    .INPUT_OHMS_1(43.6228), \
    .OUTPUT_OHMS_1(28.5583), \
    .GAIN_2(5.5341), \
    .NATURAL_HZ_2(1.96274e+09), \
    .Q_2(0.801352), \
    .INPUT_OHMS_2(39.282), \
    .OUTPUT_OHMS_2(32.3062), \
    .GAIN_3(4.19983), \
    .NATURAL_HZ_3(2.06594e+09), \
    .Q_3(0.746097), \
    .INPUT_OHMS_3(36.3233), \
    .OUTPUT_OHMS_3(35.124), \
    .CHANGE_DB(-9.64443)
