// Wake sequencer self-check

`timescale 1ns / 1ps

module tb_tavbuf_seq;

    logic clk = 1'b0;
    logic clock_run = 1'b1;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    wire bias_on, amp_on, charge, mute, ready;
    int failures = 0;
    int unknowns = 0;
    realtime en_rise, en_fall;
    realtime t_bias_on_rise, t_bias_on_fall;
    realtime t_amp_on_rise, t_amp_on_fall, t_charge_rise, t_charge_fall;
    realtime t_mute_rise, t_mute_fall, t_ready_rise, t_ready_fall;
    int gated_edges = 0;
    int amp_on_falls = 0;
    int charge_falls = 0;
    int mute_falls = 0;
    int unbiased = 0;

    tavbuf_seq dut (.clk, .rst_n, .en, .bias_on, .amp_on, .charge, .mute, .ready);

    // Run a 100 MHz clock that can stop low
    always #5 if (clock_run || clk) clk = ~clk;

    // Record output edges
    always @(posedge bias_on) t_bias_on_rise = $realtime;
    always @(negedge bias_on) t_bias_on_fall = $realtime;
    always @(posedge amp_on) t_amp_on_rise = $realtime;
    always @(negedge amp_on) begin
        t_amp_on_fall = $realtime;
        amp_on_falls++;
    end
    always @(posedge charge) t_charge_rise = $realtime;
    always @(negedge charge) begin
        t_charge_fall = $realtime;
        charge_falls++;
    end
    always @(posedge mute) t_mute_rise = $realtime;
    always @(negedge mute) begin
        t_mute_fall = $realtime;
        mute_falls++;
    end
    always @(posedge ready) t_ready_rise = $realtime;
    always @(negedge ready) t_ready_fall = $realtime;
    always @(posedge dut.gated_clock) gated_edges++;

    // Count any time the amplifier runs without its bias
    always @(amp_on, bias_on) begin
        if (amp_on === 1'b1 && bias_on !== 1'b1) begin
            unbiased++;
            $display("FAIL amp_on without bias_on at %0.2f ns", $realtime);
        end
    end

    // Fail on any unknown output after reset
    always @(bias_on, amp_on, charge, mute, ready, clk) begin
        if (rst_n === 1'b1 && (^{bias_on, amp_on, charge, mute, ready}) === 1'bx) begin
            unknowns++;
            $display("FAIL unknown output at %0.2f ns: amp_on=%b charge=%b mute=%b ready=%b",
                     $realtime, amp_on, charge, mute, ready);
        end
    end

    task automatic check(string name, bit condition);
        if (condition) $display("  pass  %s", name);
        else begin
            failures++;
            $display("  FAIL  %s at %0.2f ns", name, $realtime);
        end
    endtask

    task automatic check_time(string name, realtime measured, realtime expected, realtime tolerance);
        realtime error = measured - expected;
        if (error < 0) error = -error;
        if (error <= tolerance) $display("  pass  %-34s %7.2f ns (expected %6.2f)", name, measured, expected);
        else begin
            failures++;
            $display("  FAIL  %-34s %7.2f ns (expected %6.2f)", name, measured, expected);
        end
    endtask

    task automatic check_outputs(string name, bit amp_on_value, bit charge_value, bit mute_value, bit ready_value);
        check($sformatf("%s: amp_on=%b charge=%b mute=%b ready=%b", name, amp_on_value, charge_value,
                        mute_value, ready_value),
              amp_on === amp_on_value && charge === charge_value && mute === mute_value && ready === ready_value);
    endtask

    // Raise en 0.1 ns after a clock edge
    task automatic raise_en_after_edge();
        @(posedge clk);
        #0.1 en = 1'b1;
        en_rise = $realtime;
    endtask

    // Check the wake table against the last en rise
    task automatic check_wake(string name);
        check_time({name, " bias_on rises"}, t_bias_on_rise - en_rise, 19.9, 0.05);
        check_time({name, " amp_on rises"}, t_amp_on_rise - en_rise, 49.9, 0.05);
        check_time({name, " charge rises"}, t_charge_rise - en_rise, 49.9, 0.05);
        check_time({name, " charge falls"}, t_charge_fall - en_rise, 109.9, 0.05);
        check_time({name, " mute falls"}, t_mute_fall - en_rise, 119.9, 0.05);
        check_time({name, " ready rises"}, t_ready_rise - en_rise, 149.9, 0.05);
    endtask

    initial begin

        // Reset held from time zero, with no edge, as a bridge drives it
        $display("reset");
        rst_n = 1'b0;
        #23 rst_n = 1'b1;
        #1 check_outputs("just after reset", 0, 0, 1, 0);

        // Power-on charge, case 2
        $display("power-on charge with en low");
        #30 check_outputs("power-on charge", 1, 1, 1, 0);
        wait (amp_on === 1'b0);
        #0.01;
        check_time("power-on charge length", t_amp_on_fall - t_amp_on_rise, 480.0, 0.05);
        check_time("bias_on falls with amp_on", t_bias_on_fall - t_amp_on_fall, 0.0, 0.01);
        check_time("charge ends with amp_on", t_charge_fall - t_amp_on_fall, 0.0, 0.01);
        #50 check_outputs("off after power-on charge", 0, 0, 1, 0);

        // Clock stays gated while off
        gated_edges = 0;
        #500 check("no gated clock edge while off", gated_edges == 0);

        // Wake timing
        $display("wake timing, en rising 0.1 ns after a clock edge");
        raise_en_after_edge();
        #20 check_outputs("inside the synchroniser", 0, 0, 1, 0);
        #200;
        check_wake("wake");
        check_outputs("running", 1, 0, 0, 1);

        // Disable with the clock running
        $display("disable with the clock running");
        #3.3 en = 1'b0;
        en_fall = $realtime;
        #0 check_outputs("at en fall", 1, 0, 1, 0);
        #20;
        check_time("mute rises after en", t_mute_rise - en_fall, 0.0, 0.01);
        check_time("ready falls after en", t_ready_fall - en_fall, 0.0, 0.01);
        check_time("amp_on falls after en", t_amp_on_fall - en_fall, 3.0, 0.05);
        check_outputs("off", 0, 0, 1, 0);

        // Disable during charging
        $display("disable during charging");
        raise_en_after_edge();
        #70 check_outputs("charging", 1, 1, 1, 0);
        en = 1'b0;
        en_fall = $realtime;
        #20;
        check_time("charge falls after en", t_charge_fall - en_fall, 0.0, 0.01);
        check_time("amp_on falls after en", t_amp_on_fall - en_fall, 3.0, 0.05);
        check_outputs("off", 0, 0, 1, 0);

        // Re-enable 20 ns after a disable
        $display("re-enable 20 ns after a disable");
        raise_en_after_edge();
        #200 en = 1'b0;
        #20 en = 1'b1;
        en_rise = $realtime;
        #200;
        check_time("amp_on rises after re-enable", t_amp_on_rise - en_rise, 50.0, 10.0);
        check_time("ready rises after amp_on", t_ready_rise - t_amp_on_rise, 100.0, 0.05);
        check_outputs("running again", 1, 0, 0, 1);

        // Re-enable 1 ns after a disable, inside the slow delay
        $display("re-enable 1 ns after a disable");
        en = 1'b0;
        #1 en = 1'b1;
        #30 check_outputs("en glitch leaves it running", 1, 0, 0, 1);

        // Clock stopped before en falls, case 5
        $display("clock stopped, then disable and re-enable");
        clock_run = 1'b0;
        #50 en = 1'b0;
        en_fall = $realtime;
        #20;
        check_time("mute rises without clock", t_mute_rise - en_fall, 0.0, 0.01);
        check_time("amp_on falls without clock", t_amp_on_fall - en_fall, 3.0, 0.05);
        check_outputs("off without clock", 0, 0, 1, 0);
        check("synchroniser cleared", dut.en_meta === 1'b0 && dut.en_synced === 1'b0);
        check("state cleared", dut.state === 2'd0 && dut.count === 6'd0);
        #100 clock_run = 1'b1;
        #57;
        raise_en_after_edge();
        #200;
        check_wake("wake after stopped clock");

        // Power-on charge interrupted by en, case 2
        $display("reset again, en rising during the power-on charge");
        en = 1'b0;
        #50 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #32;
        check_outputs("power-on charge after reset", 1, 1, 1, 0);
        #200 raise_en_after_edge();
        amp_on_falls = 0;
        charge_falls = 0;
        mute_falls = 0;
        #400;
        check("amp_on never falls", amp_on_falls == 0);
        check("charge and mute fall once", charge_falls == 1 && mute_falls == 1);
        check_time("charge falls at the power-on end", t_charge_fall - t_amp_on_rise, 480.0, 0.1);
        check_time("mute falls 10 ns later", t_mute_fall - t_charge_fall, 10.0, 0.05);
        check_time("ready rises 40 ns later", t_ready_rise - t_charge_fall, 40.0, 0.05);
        check_outputs("running after power-on charge", 1, 0, 0, 1);

        // Reset while running
        $display("reset while running");
        rst_n = 1'b0;
        #0.1 check_outputs("in reset", 0, 0, 1, 0);
        rst_n = 1'b1;
        en = 1'b0;
        #700 check_outputs("off", 0, 0, 1, 0);

        check("amp_on never ran without bias_on", unbiased == 0);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
