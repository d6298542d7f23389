// Wake sequencer edge times

`timescale 1ns / 1ps

module seq_edges;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    wire bias_on, amp_on, charge, mute, ready;
    wire [1:0] code;
    realtime en_rise;

    tavbuf_seq sequencer (.clk, .rst_n, .en, .gain(2'd0), .bias_on, .amp_on, .charge, .mute, .ready, .code);

    // Time the inputs as the wake bench does
    // The bench's clock, reset and en cross half the supply at these times.
    initial begin
        #0.05 clk = 1'b1;
        forever #5 clk = ~clk;
    end

    initial begin
        #25.05 rst_n = 1'b1;
        #675.2 en = 1'b1;
        en_rise = $realtime;
        $display("edge en rise 0.000");
        #400 $finish;
    end

    // Print each output edge after en rises
    always @(bias_on) if (en) $display("edge bias_on %s %0.3f", bias_on ? "rise" : "fall", $realtime - en_rise);
    always @(amp_on) if (en) $display("edge amp_on %s %0.3f", amp_on ? "rise" : "fall", $realtime - en_rise);
    always @(charge) if (en) $display("edge charge %s %0.3f", charge ? "rise" : "fall", $realtime - en_rise);
    always @(mute) if (en) $display("edge mute %s %0.3f", mute ? "rise" : "fall", $realtime - en_rise);
    always @(ready) if (en) $display("edge ready %s %0.3f", ready ? "rise" : "fall", $realtime - en_rise);

endmodule
