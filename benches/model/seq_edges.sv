// Wake sequencer edge times

`timescale 1ns / 1ps

module seq_edges;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic [1:0] gain = 2'd0;
    wire bias_on, amp_on, charge, mute, ready;
    wire [1:0] code;
    realtime en_rise;
    real change_ns;
    real stop_ns;
    int change_code;

    tavbuf_seq sequencer (.clk, .rst_n, .en, .gain, .bias_on, .amp_on, .charge, .mute, .ready, .code);

    // Time the inputs as the wake bench does
    // The bench's clock, reset and en cross half the supply at these times.
    initial begin
        #0.05 clk = 1'b1;
        forever #5 clk = ~clk;
    end

    // Read an optional running change, in ns from en, and the run's length
    // Without +change_ns the pins hold code 0, as the fixed IP's do.
    initial begin
        if (!$value$plusargs("change_ns=%f", change_ns)) change_ns = 0.0;
        if (!$value$plusargs("change_code=%d", change_code)) change_code = 0;
        if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 400.0;
        if (change_ns > 0.0 && (change_code < 1 || change_code > 3 || change_ns >= stop_ns))
            $fatal(1, "seq_edges: change to code %0d at %g ns within %g ns", change_code, change_ns, stop_ns);
    end

    initial begin
        #25.05 rst_n = 1'b1;
        #675.2 en = 1'b1;
        en_rise = $realtime;
        $display("edge en rise 0.000");
        if (change_ns > 0.0) begin
            fork
                #(change_ns) begin
                    gain = 2'(change_code);
                    $display("pins code %0d %0.3f", change_code, $realtime - en_rise);
                end
            join_none
        end
        #(stop_ns) $finish;
    end

    // Print each output edge after en rises
    always @(bias_on) if (en) $display("edge bias_on %s %0.3f", bias_on ? "rise" : "fall", $realtime - en_rise);
    always @(amp_on) if (en) $display("edge amp_on %s %0.3f", amp_on ? "rise" : "fall", $realtime - en_rise);
    always @(charge) if (en) $display("edge charge %s %0.3f", charge ? "rise" : "fall", $realtime - en_rise);
    always @(mute) if (en) $display("edge mute %s %0.3f", mute ? "rise" : "fall", $realtime - en_rise);
    always @(ready) if (en) $display("edge ready %s %0.3f", ready ? "rise" : "fall", $realtime - en_rise);
    always @(code[0]) if (en) $display("edge code0 %s %0.3f", code[0] ? "rise" : "fall", $realtime - en_rise);
    always @(code[1]) if (en) $display("edge code1 %s %0.3f", code[1] ? "rise" : "fall", $realtime - en_rise);

endmodule
