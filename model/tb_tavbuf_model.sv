// Tavbuf model tone run

`timescale 1ns / 1ps

`include "tavbuf_model_params.svh"

module tb_tavbuf_model;

    // Tone steps, with every other one recorded
    localparam real DRIVE_NS = 0.01;
    localparam int RECORD_EVERY = 2;
    localparam real PI = 3.141592653589793;

    real tone_hz;
    real amplitude_v;
    real enable_ns;
    real stop_ns;
    real change_ns;
    int start_code;
    int change_code;
    string record_path;

    real rf_in = 0.0;
    real rf_out;
    logic clk = 1'b1;
    logic rst_n;
    logic en = 1'b0;
    logic [1:0] gain = 2'd0;
    logic ready;

    int record;
    int rows = 0;

    // Stop the build on a parameter file without the macro
    // Icarus only warns on an undefined macro and would run the defaults.
`ifndef TAVBUF_MODEL_PARAMS
    tavbuf_model_params_undefined stop_build ();
`endif

    tavbuf_model #(`TAVBUF_MODEL_PARAMS) dut (
        .rf_in,
        .rf_out,
        .en,
        .clk,
        .rst_n,
        .gain,
        .ready
    );

    // Read a required real plusarg
    function automatic real required_real(input string name);
        real value;

        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "tb_tavbuf_model: +%s is missing", name);
        return value;
    endfunction

    // Read an optional code plusarg
    function automatic int optional_code(input string name, input int default_code);
        int value;

        if (!$value$plusargs({name, "=%d"}, value)) return default_code;
        if (value < 0 || value > 3) $fatal(1, "tb_tavbuf_model: +%s=%0d is not a code from 0 to 3", name, value);
        return value;
    endfunction

    // Run a 100 MHz clock with rising edges on multiples of 10 ns
    always #5 clk = ~clk;

    // Apply reset at time zero and release it between clock edges
    // Drive rst_n from x to 0 in an initial block, so that the asynchronous
    // clear sees an edge, as a reset held from power-up does in hardware.
    initial begin
        rst_n = 1'b0;
        #25 rst_n = 1'b1;
    end

    // Read the run, raise en and write the record
    initial begin
        int tick;
        real now_ns;

        tone_hz = required_real("tone_hz");
        amplitude_v = required_real("amplitude_v");
        enable_ns = required_real("enable_ns");
        stop_ns = required_real("stop_ns");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "tb_tavbuf_model: +record is missing");

        // Set the gain pins before reset and, if asked, change them once
        start_code = optional_code("code", 0);
        change_code = optional_code("change_code", start_code);
        if (!$value$plusargs("change_ns=%f", change_ns)) change_ns = 0.0;
        if ((change_ns > 0.0) != (change_code != start_code))
            $fatal(1, "tb_tavbuf_model: give +change_ns and +change_code together, to another code");
        if (change_ns > 0.0 && (change_ns <= enable_ns || change_ns >= stop_ns))
            $fatal(1, "tb_tavbuf_model: change_ns %g is not between en and the stop", change_ns);
        gain = 2'(start_code);
        if (tone_hz <= 0.0 || amplitude_v < 0.0 || enable_ns <= 0.0 || stop_ns <= enable_ns)
            $fatal(1, "tb_tavbuf_model: tone_hz %g, amplitude_v %g, enable_ns %g, stop_ns %g out of range",
                   tone_hz, amplitude_v, enable_ns, stop_ns);
        $display("tb_tavbuf_model: tone %g Hz at %g V, en at %g ns, stop at %g ns", tone_hz, amplitude_v,
                 enable_ns, stop_ns);
        $display("tb_tavbuf_model: code %0d%s", start_code,
                 change_ns > 0.0 ? $sformatf(", code %0d at %g ns", change_code, change_ns) : "");

        fork
            #(enable_ns) en = 1'b1;
        join_none
        if (change_ns > 0.0) begin
            fork
                #(change_ns) gain = 2'(change_code);
            join_none
        end

        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "tb_tavbuf_model: cannot open %s", record_path);
        $fdisplay(record, "time rf_in rf_out en amp_on charge mute ready code");

        // Copy the time before any arithmetic on it, because Verilator 5.046
        // truncates $realtime to whole time units inside a product.
        tick = 0;
        now_ns = $realtime;
        while (now_ns <= stop_ns) begin

            // Set the source
            rf_in = amplitude_v * $sin(2.0 * PI * tone_hz * now_ns * 1.0e-9);

            // Sample the model's last step
            if (tick % RECORD_EVERY == 0) begin
                $fdisplay(record, "%.9e %.9e %.9e %b %b %b %b %b %0d", now_ns * 1.0e-9, rf_in, rf_out, en,
                          dut.amp_on, dut.charge, dut.mute, ready, dut.code);
                rows++;
            end

            tick++;
            #(DRIVE_NS);
            now_ns = $realtime;
        end

        $fdisplay(record, "end %0d", rows);
        $fclose(record);
        $display("tb_tavbuf_model: %0d rows every %g ns in %s", rows, DRIVE_NS * RECORD_EVERY, record_path);
        $finish;
    end

endmodule
