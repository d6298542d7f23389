// Wake sequencer self-check

`timescale 1ns / 1ps

module tb_tavbuf_seq;

    logic clk = 1'b0;
    logic clock_run = 1'b1;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic [1:0] gain = 2'd0;
    wire bias_on, amp_on, charge, mute, ready;
    wire [1:0] code;
    realtime gain_edge, t_code;
    int codes_applied[$];
    int charge_rises = 0;
    int ready_falls = 0;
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

    tavbuf_seq dut (.clk, .rst_n, .en, .gain, .bias_on, .amp_on, .charge, .mute, .ready, .code);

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
    always @(posedge charge) begin
        t_charge_rise = $realtime;
        charge_rises++;
    end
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
    always @(negedge ready) begin
        t_ready_fall = $realtime;
        ready_falls++;
    end
    always @(code) begin
        t_code = $realtime;
        codes_applied.push_back(code);
    end
    always @(posedge dut.gated_clock) gated_edges++;

    // Count any time the amplifier runs without its bias
    always @(amp_on, bias_on) begin
        if (amp_on === 1'b1 && bias_on !== 1'b1) begin
            unbiased++;
            $display("FAIL amp_on without bias_on at %0.2f ns", $realtime);
        end
    end

    // Fail on any unknown output after reset
    always @(bias_on, amp_on, charge, mute, ready, code, clk) begin
        if (rst_n === 1'b1 && (^{bias_on, amp_on, charge, mute, ready, code}) === 1'bx) begin
            unknowns++;
            $display("FAIL unknown output at %0.2f ns: amp_on=%b charge=%b mute=%b ready=%b code=%b",
                     $realtime, amp_on, charge, mute, ready, code);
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

    // Change the gain pins 0.1 ns after a clock edge
    task automatic change_gain_after_edge(logic [1:0] value);
        @(posedge clk);
        #0.1 gain = value;
        gain_edge = $realtime;
    endtask

    // Clear the record of applied codes and control edges
    task automatic clear_counts();
        codes_applied.delete();
        charge_rises = 0;
        charge_falls = 0;
        ready_falls = 0;
        mute_falls = 0;
        amp_on_falls = 0;
    endtask

    // Check that exactly the listed codes were applied since the last clear
    // Icarus 12 crashes on queue arguments, so the codes are compared as text.
    task automatic check_codes(string name, string expected);
        string listed = "";
        foreach (codes_applied[i]) listed = {listed, $sformatf("%0d", codes_applied[i])};
        if (listed == expected) $display("  pass  %s (applied \"%s\")", name, listed);
        else begin
            failures++;
            $display("  FAIL  %s (applied \"%s\", expected \"%s\")", name, listed, expected);
        end
    endtask

    // Check a running change against the last gain edge
    task automatic check_change(string name, int code_value);
        check($sformatf("%s: code %0d applied", name, code_value), code === code_value);
        check_time({name, " code applied"}, t_code - gain_edge, 39.9, 0.05);
        check_time({name, " ready falls"}, t_ready_fall - gain_edge, 39.9, 0.05);
        check_time({name, " charge rises"}, t_charge_rise - gain_edge, 39.9, 0.05);
        check_time({name, " charge falls"}, t_charge_fall - gain_edge, 79.9, 0.05);
        check_time({name, " ready rises"}, t_ready_rise - gain_edge, 99.9, 0.05);
        check({name, ": amp_on stays high and mute low"}, amp_on_falls == 0 && mute_rises_since(gain_edge) == 0);
    endtask

    function automatic int mute_rises_since(realtime since);
        return t_mute_rise > since ? 1 : 0;
    endfunction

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

        // Running change, 0 to 2
        $display("code change while running, 0 to 2");
        clear_counts();
        change_gain_after_edge(2'd2);
        #30 check("code held inside the synchroniser", code === 2'd0 && ready === 1'b1);
        #20 check_outputs("change charge window", 1, 1, 0, 0);
        #100;
        check_change("change 0 to 2", 2);
        check_outputs("running at code 2", 1, 0, 0, 1);
        check_codes("one code applied", "2");

        // Change inside the charge window, 2 to 1, then 1 to 3 20 ns later
        // Code 1 is applied 40 ns after its edge and code 3 20 ns into its window.
        $display("code change inside the change's charge window");
        clear_counts();
        change_gain_after_edge(2'd1);
        #20 gain = 2'd3;
        gain_edge = $realtime;
        #200;
        check_codes("both codes applied", "13");
        check_time("second code applied", t_code - gain_edge, 39.9, 0.05);
        check($sformatf("one charge window (charge rose %0d times, fell %0d, ready fell %0d)",
                        charge_rises, charge_falls, ready_falls),
              charge_rises == 1 && charge_falls == 1 && ready_falls == 1);
        check_time("charge falls 40 ns after the second code", t_charge_fall - t_code, 40.0, 0.05);
        check_time("ready rises 60 ns after the second code", t_ready_rise - t_code, 60.0, 0.05);
        check_outputs("running at code 3", 1, 0, 0, 1);

        // Change applied after the charge release, on the edge that would raise ready
        $display("code change between the charge release and ready");
        clear_counts();
        change_gain_after_edge(2'd2);
        wait (charge === 1'b1);
        #20.1 gain = 2'd1;
        gain_edge = $realtime;
        #200;
        check_codes("both codes applied", "21");
        check($sformatf("a second charge window (charge rose %0d times, fell %0d, ready fell %0d)",
                        charge_rises, charge_falls, ready_falls),
              charge_rises == 2 && charge_falls == 2 && ready_falls == 1);
        check_time("charge falls 40 ns after the second code", t_charge_fall - t_code, 40.0, 0.05);
        check_time("ready rises 60 ns after the second code", t_ready_rise - t_code, 60.0, 0.05);
        check_outputs("running at code 1", 1, 0, 0, 1);

        // Code that changes twice within the synchroniser
        $display("code 1 to 3 and back within one sample");
        clear_counts();
        change_gain_after_edge(2'd3);
        #12 gain = 2'd1;
        #200;
        check_codes("no code applied", "");
        check("no charge window and ready held", charge_rises == 0 && ready_falls == 0 && ready === 1'b1);

        // Both bits on different edges, in both orders
        $display("both bits changing on different edges");
        clear_counts();
        change_gain_after_edge(2'd1);
        #200 clear_counts();
        change_gain_after_edge(2'd3);
        #10 gain = 2'd2;
        #200;
        check_codes("1 to 2 through 3 applies 2 alone", "2");
        check("one charge window", charge_rises == 1 && ready_falls == 1);
        clear_counts();
        change_gain_after_edge(2'd0);
        #10 gain = 2'd1;
        #200;
        check_codes("2 to 1 through 0 applies 1 alone", "1");
        check("one charge window", charge_rises == 1 && ready_falls == 1);

        // Change with the clock stopped
        $display("code change with the clock stopped");
        clear_counts();
        clock_run = 1'b0;
        #20 gain = 2'd0;
        #100;
        check_codes("no code applied without clock", "");
        check_outputs("still running at code 1", 1, 0, 0, 1);
        clock_run = 1'b1;
        @(posedge clk) gain_edge = $realtime;
        #200;
        check_codes("code 0 applied once the clock runs", "0");
        check_time("code applied on the fourth edge", t_code - gain_edge, 30.0, 0.05);
        check_time("charge falls 40 ns after the code", t_charge_fall - t_code, 40.0, 0.05);
        check_time("ready rises 60 ns after the code", t_ready_rise - t_code, 60.0, 0.05);
        check_outputs("running at code 0", 1, 0, 0, 1);

        // Change in power-down, applied before amp_on
        $display("code change in power-down");
        en = 1'b0;
        #100 clear_counts();
        gated_edges = 0;
        gain = 2'd3;
        #100 check("no gated clock edge for a code in power-down", gated_edges == 0 && code === 2'd0);
        raise_en_after_edge();
        #200;
        check_codes("code 3 applied at the wake", "3");
        check_time("code applied after en", t_code - en_rise, 39.9, 0.05);
        check("code applied before amp_on", t_code < t_amp_on_rise);
        check("one charge window", charge_rises == 1);
        check_wake("wake with a new code");
        check_outputs("running at code 3", 1, 0, 0, 1);

        // Reset while running
        $display("reset while running");
        rst_n = 1'b0;
        #0.1 check_outputs("in reset", 0, 0, 1, 0);
        check("code 0 in reset", code === 2'd0);
        rst_n = 1'b1;
        en = 1'b0;
        gain = 2'd0;
        #700 check_outputs("off", 0, 0, 1, 0);

        check("amp_on never ran without bias_on", unbiased == 0);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
