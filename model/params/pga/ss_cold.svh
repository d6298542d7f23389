// Tavbuf-PGA model parameters at ss_cold
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(57.2893), \
    .OUTPUT_OHMS(55.1359), \
    .GAIN(8.69319), \
    .NATURAL_HZ(1.30706e+09), \
    .Q(0.669537), \
    .SATURATION_V(0.420603), \
    .OFF_DB(-47.33), \
    .MUTE_DB(1.91891), \
    .RELEASE_DB(-0.264861), \
    .RELEASE_NS(38.5213), \
    .GAIN_1(5.27319), \
    .NATURAL_HZ_1(1.41676e+09), \
    .Q_1(0.750867), \
    .INPUT_OHMS_1(59.92), \
    .OUTPUT_OHMS_1(42.205), \
    .GAIN_2(3.99252), \
    .NATURAL_HZ_2(1.53274e+09), \
    .Q_2(0.697532), \
    .INPUT_OHMS_2(56.0453), \
    .OUTPUT_OHMS_2(46.843), \
    .GAIN_3(2.93274), \
    .NATURAL_HZ_3(1.62278e+09), \
    .Q_3(0.674632), \
    .INPUT_OHMS_3(53.4596), \
    .OUTPUT_OHMS_3(50.2299), \
    .CHANGE_DB(-2.55671)
