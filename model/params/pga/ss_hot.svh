// Tavbuf-PGA model parameters at ss_hot
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(68.3974), \
    .OUTPUT_OHMS(57.0549), \
    .GAIN(8.99446), \
    .NATURAL_HZ(1.07578e+09), \
    .Q(0.671445), \
    .SATURATION_V(0.485809), \
    .OFF_DB(-45.9669), \
    .MUTE_DB(-1.15976), \
    .RELEASE_DB(-0.145428), \
    .RELEASE_NS(72.8181), \
    .GAIN_1(5.47264), \
    .NATURAL_HZ_1(1.18581e+09), \
    .Q_1(0.74595), \
    .INPUT_OHMS_1(71.5224), \
    .OUTPUT_OHMS_1(43.6558), \
    .GAIN_2(4.19808), \
    .NATURAL_HZ_2(1.29741e+09), \
    .Q_2(0.698196), \
    .INPUT_OHMS_2(66.7953), \
    .OUTPUT_OHMS_2(49.058), \
    .GAIN_3(3.11656), \
    .NATURAL_HZ_3(1.3962e+09), \
    .Q_3(0.67739), \
    .INPUT_OHMS_3(63.6196), \
    .OUTPUT_OHMS_3(53.0918), \
    .CHANGE_DB(-6.36018)
