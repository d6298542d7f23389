// Tavbuf-PGA model parameters at ff_hot
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(50.685), \
    .OUTPUT_OHMS(40.5271), \
    .GAIN(10.4379), \
    .NATURAL_HZ(1.34295e+09), \
    .Q(0.72719), \
    .SATURATION_V(0.584192), \
    .OFF_DB(-45.8078), \
    .MUTE_DB(-0.616742), \
    .RELEASE_DB(-3.68729), \
    .RELEASE_NS(2.58369), \
    .GAIN_1(6.25998), \
    .NATURAL_HZ_1(1.52137e+09), \
    .Q_1(0.798338), \
    .INPUT_OHMS_1(53.8561), \
    .OUTPUT_OHMS_1(30.8808), \
    .GAIN_2(4.91907), \
    .NATURAL_HZ_2(1.60599e+09), \
    .Q_2(0.752293), \
    .INPUT_OHMS_2(49.1104), \
    .OUTPUT_OHMS_2(35.0261), \
    .GAIN_3(3.71639), \
    .NATURAL_HZ_3(1.71736e+09), \
    .Q_3(0.706546), \
    .INPUT_OHMS_3(45.8689), \
    .OUTPUT_OHMS_3(38.1512), \
    .CHANGE_DB(-8.22451)
