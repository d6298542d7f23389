// Tavbuf real-number model

`timescale 1ns / 1ps

module tavbuf_model #(
    parameter real SOURCE_OHMS = 50.0,
    parameter real LOAD_OHMS = 50.0,
    parameter real INPUT_OHMS = 50.0,
    parameter real OUTPUT_OHMS = 50.0,
    parameter real GAIN = 8.0,
    parameter real NATURAL_HZ = 1.75e9,
    parameter real Q = 0.74,
    parameter real SATURATION_V = 0.5,
    parameter real OFF_DB = -40.0,
    parameter real MUTE_DB = -16.0,
    parameter real RELEASE_DB = -2.0,
    parameter real RELEASE_NS = 4.0,
    parameter real CHANGE_DB = -6.0,

    // Codes 1 to 3
    // The parameters above hold code 0. Each further code has its own gain,
    // poles and port resistances, and the defaults step code 0's gain by 3 dB a code.
    parameter real GAIN_1 = 5.664,
    parameter real GAIN_2 = 4.010,
    parameter real GAIN_3 = 2.839,
    parameter real NATURAL_HZ_1 = 1.75e9,
    parameter real NATURAL_HZ_2 = 1.75e9,
    parameter real NATURAL_HZ_3 = 1.75e9,
    parameter real Q_1 = 0.74,
    parameter real Q_2 = 0.74,
    parameter real Q_3 = 0.74,
    parameter real INPUT_OHMS_1 = 50.0,
    parameter real INPUT_OHMS_2 = 50.0,
    parameter real INPUT_OHMS_3 = 50.0,
    parameter real OUTPUT_OHMS_1 = 50.0,
    parameter real OUTPUT_OHMS_2 = 50.0,
    parameter real OUTPUT_OHMS_3 = 50.0
) (
    input real rf_in,
    output real rf_out,
    input logic en,
    input logic clk,
    input logic rst_n,
    input logic [1:0] gain,
    output logic ready
);

    // Solver step
    // The model steps at odd multiples of STEP_NS / 2, off the grid of round
    // times on which a bench drives its inputs, so that no sample races a
    // driver. A bench should update a tone on rf_in every STEP_NS.
    localparam real STEP_NS = 0.01;
    localparam real PI = 3.141592653589793;

    logic bias_on;
    logic amp_on;
    logic charge;
    logic mute;
    logic [1:0] code;
    logic [1:0] code_now;
    logic changing;

    real v_port;
    real v_stage;
    real v_pole;
    real v_open;
    real wake_db;
    real now_ns;
    real release_ns;
    real gain_now;
    real natural_hz_now;
    real q_now;
    real input_ohms_now;
    real output_ohms_now;

    real b0, b1, b2, a1, a2;
    real pole_state1, pole_state2;

    // Wake sequencer
    // The sequencer synchronises the gain pins and applies a code as the
    // transistors' switches see it. The fixed IP ties gain to 0.
    tavbuf_seq sequencer (
        .clk,
        .rst_n,
        .en,
        .gain,
        .bias_on,
        .amp_on,
        .charge,
        .mute,
        .ready,
        .code
    );

    // Note the charge release
    initial release_ns = 0.0;

    always @(negedge charge) release_ns = $realtime;

    // Gain of the wake relative to the settled gain, in dB
    // The fast-charge switches hold both ports while charge is high, and the tone passes
    // again once they let go. mute only presets the output's DC level, so it leaves the
    // gain alone. A running change's charge window has a gain of its own, against the new
    // code's settled gain, and lets go as the wake's does.
    function automatic real wake_gain_db(input logic amp_on_now, input logic charge_now, input logic changing_now,
                                         input real at_ns);
        if (amp_on_now !== 1'b1) return OFF_DB;
        if (charge_now !== 1'b0) return changing_now ? CHANGE_DB : MUTE_DB;
        return RELEASE_DB * $exp(-(at_ns - release_ns) / RELEASE_NS);
    endfunction

    // Take the applied code's parameters
    // An unknown code keeps the parameters of the last known one.
    function automatic void select_code(input logic [1:0] code_in);
        case (code_in)
            2'd0: begin
                gain_now = GAIN;
                natural_hz_now = NATURAL_HZ;
                q_now = Q;
                input_ohms_now = INPUT_OHMS;
                output_ohms_now = OUTPUT_OHMS;
            end
            2'd1: begin
                gain_now = GAIN_1;
                natural_hz_now = NATURAL_HZ_1;
                q_now = Q_1;
                input_ohms_now = INPUT_OHMS_1;
                output_ohms_now = OUTPUT_OHMS_1;
            end
            2'd2: begin
                gain_now = GAIN_2;
                natural_hz_now = NATURAL_HZ_2;
                q_now = Q_2;
                input_ohms_now = INPUT_OHMS_2;
                output_ohms_now = OUTPUT_OHMS_2;
            end
            2'd3: begin
                gain_now = GAIN_3;
                natural_hz_now = NATURAL_HZ_3;
                q_now = Q_3;
                input_ohms_now = INPUT_OHMS_3;
                output_ohms_now = OUTPUT_OHMS_3;
            end
            default: ;
        endcase
    endfunction

    // Derive the pole pair
    // H(s) = w0^2 / (s^2 + s w0 / Q + w0^2) by the bilinear transform, with
    // s = k (1 - 1/z) / (1 + 1/z) and k prewarped so that the response at
    // the code's natural frequency is exact.
    function automatic void derive_poles();
        real w0, k, a0;

        w0 = 2.0 * PI * natural_hz_now;
        k = w0 / $tan(w0 * STEP_NS * 1.0e-9 / 2.0);
        a0 = k * k + k * w0 / q_now + w0 * w0;
        b0 = w0 * w0 / a0;
        b1 = 2.0 * w0 * w0 / a0;
        b2 = w0 * w0 / a0;
        a1 = 2.0 * (w0 * w0 - k * k) / a0;
        a2 = (k * k - k * w0 / q_now + w0 * w0) / a0;
    endfunction

    // Signal path, one step
    initial begin
        code_now = 2'd0;
        changing = 1'b0;
        select_code(code_now);
        derive_poles();
        pole_state1 = 0.0;
        pole_state2 = 0.0;
        rf_out = 0.0;
        #(STEP_NS / 2.0);

        forever begin

            // Follow the applied code
            // The pole states carry over, as the transistors' node voltages do. A code
            // applied with the output unmuted is a running change, which lasts until its
            // charge release.
            if (code !== code_now && !$isunknown(code)) begin
                code_now = code;
                select_code(code_now);
                derive_poles();
                changing = amp_on === 1'b1 && mute === 1'b0;
            end
            if (charge !== 1'b1) changing = 1'b0;

            // Divide at the input port
            v_port = rf_in * input_ohms_now / (SOURCE_OHMS + input_ohms_now);

            // Compress softly
            v_stage = SATURATION_V * $tanh(gain_now * v_port / SATURATION_V);

            // Filter through the two poles
            v_pole = b0 * v_stage + pole_state1;
            pole_state1 = b1 * v_stage - a1 * v_pole + pole_state2;
            pole_state2 = b2 * v_stage - a2 * v_pole;

            // Scale by the wake state
            // Copy the time first, because Verilator 5.046 truncates $realtime to
            // whole time units inside a product.
            now_ns = $realtime;
            wake_db = wake_gain_db(amp_on, charge, changing, now_ns);
            v_open = v_pole * 10.0 ** (wake_db / 20.0);

            // Divide at the output port
            rf_out = v_open * LOAD_OHMS / (output_ohms_now + LOAD_OHMS);

            #(STEP_NS);
        end
    end

endmodule
