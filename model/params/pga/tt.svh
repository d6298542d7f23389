// Tavbuf-PGA model parameters at tt
// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(51.5489), \
    .OUTPUT_OHMS(45.7187), \
    .GAIN(10.7279), \
    .NATURAL_HZ(1.35301e+09), \
    .Q(0.718868), \
    .SATURATION_V(0.631213), \
    .OFF_DB(-48.8746), \
    .MUTE_DB(-0.680363), \
    .RELEASE_DB(-1.9553), \
    .RELEASE_NS(3.85213), \
    .GAIN_1(6.3962), \
    .NATURAL_HZ_1(1.48895e+09), \
    .Q_1(0.811325), \
    .INPUT_OHMS_1(54.7792), \
    .OUTPUT_OHMS_1(34.6793), \
    .GAIN_2(5.01103), \
    .NATURAL_HZ_2(1.56886e+09), \
    .Q_2(0.760479), \
    .INPUT_OHMS_2(50.0717), \
    .OUTPUT_OHMS_2(39.3118), \
    .GAIN_3(3.77853), \
    .NATURAL_HZ_3(1.67332e+09), \
    .Q_3(0.712446), \
    .INPUT_OHMS_3(46.8827), \
    .OUTPUT_OHMS_3(42.8166), \
    .CHANGE_DB(-6.22268)
