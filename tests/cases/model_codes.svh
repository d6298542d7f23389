// Tavbuf model parameters with four distinct codes
// Each code has its own gain, poles and port resistances, far enough apart that
// make model-test sees two codes exchanged at 100 MHz and at each natural frequency.
`define TAVBUF_MODEL_PARAMS \
    .INPUT_OHMS(52.0), .OUTPUT_OHMS(46.0), .GAIN(10.0), .NATURAL_HZ(1.40e9), .Q(0.80), \
    .GAIN_1(7.0), .NATURAL_HZ_1(1.60e9), .Q_1(0.72), .INPUT_OHMS_1(44.0), .OUTPUT_OHMS_1(56.0), \
    .GAIN_2(4.0), .NATURAL_HZ_2(1.90e9), .Q_2(0.64), .INPUT_OHMS_2(60.0), .OUTPUT_OHMS_2(40.0), \
    .GAIN_3(3.5), .NATURAL_HZ_3(2.30e9), .Q_3(0.56), .INPUT_OHMS_3(38.0), .OUTPUT_OHMS_3(62.0), \
    .SATURATION_V(0.6), .OFF_DB(-45.0), .MUTE_DB(-1.0), .CHANGE_DB(-4.0), .RELEASE_DB(-2.5), .RELEASE_NS(3.0)
