// Tavbuf logic bench

`timescale 1ns / 1ps

`include "tavbuf_model_params.svh"

module tb_tavbuf_logic;

    // Tone and gain windows
    localparam real PI = 3.141592653589793;
    localparam real TONE_HZ = 100.0e6;
    localparam real TONE_V = 0.02;
    localparam real DRIVE_NS = 0.01;
    localparam int TICKS_PER_PERIOD = 1000;
    localparam real PERIOD_NS = 10.0;
    localparam int MAX_PERIODS = 2000;
    localparam real WINDOW_DB = 1.0;
    localparam real OFF_MARGIN_DB = 20.0;
    localparam real FLAT_DB = 0.05;
    localparam real READY_NS = 150.0;

    // En pulses shorter than a clock period, some across a clock edge
    real pulse_offsets[6] = '{9.0, 9.8, 2.0, 0.5, 9.5, 9.9};
    real pulse_widths[6] = '{2.0, 0.5, 5.0, 9.0, 9.9, 0.2};
    real drop_widths[4] = '{0.5, 2.0, 5.0, 9.0};

    // Main bench
    real rf_in = 0.0;
    real rf_out;
    logic clk = 1'b1;
    logic clock_run = 1'b1;
    logic rst_n;
    logic en = 1'b0;
    logic ready;

    // Reset test
    real reset_rf_in = 0.0;
    real reset_rf_out;
    logic reset_clk;
    logic reset_rst_n;
    logic reset_en;
    logic reset_ready;

    int failures = 0;
    int unknowns = 0;
    int reset_samples = 0;
    int ready_misses = 0;
    int off_misses = 0;
    int unbiased = 0;
    int amp_on_rises = 0;
    int amp_on_falls = 0;

    realtime en_rise, en_fall;
    realtime t_amp_on_rise, t_amp_on_fall, t_charge_rise, t_charge_fall;
    realtime t_mute_rise, t_mute_fall, t_ready_rise, t_ready_fall;

    real period_gain[MAX_PERIODS];
    bit period_ready[MAX_PERIODS];
    bit period_off[MAX_PERIODS];
    int periods_done = 0;
    real settled = 0.0;
    bit settled_known = 1'b0;

    // Stop the build on a parameter file without the macro
`ifndef TAVBUF_MODEL_PARAMS
    tavbuf_model_params_undefined stop_build ();
`endif

    tavbuf_model #(`TAVBUF_MODEL_PARAMS) dut (
        .rf_in,
        .rf_out,
        .en,
        .clk,
        .rst_n,
        .gain(2'd0),
        .ready
    );

    tavbuf_model #(`TAVBUF_MODEL_PARAMS) reset_dut (
        .rf_in(reset_rf_in),
        .rf_out(reset_rf_out),
        .en(reset_en),
        .clk(reset_clk),
        .rst_n(reset_rst_n),
        .gain(2'd0),
        .ready(reset_ready)
    );

    // Run a 100 MHz clock that can stop low
    // Rising edges stay on multiples of 10 ns, as in the wake bench, also
    // after a stop, so that each gain period holds whole clock cycles.
    logic clock_phase = 1'b1;

    always #5 begin
        clock_phase = ~clock_phase;
        clk = clock_phase & clock_run;
    end

    // Apply reset at time zero
    // Drive rst_n from x to 0 in an initial block, so that the asynchronous
    // clear sees an edge, as a reset held from power-up does in hardware.
    initial rst_n = 1'b0;

    // Record output edges
    always @(posedge dut.amp_on) begin
        t_amp_on_rise = $realtime;
        amp_on_rises++;
    end
    always @(negedge dut.amp_on) begin
        t_amp_on_fall = $realtime;
        amp_on_falls++;
    end
    always @(posedge dut.charge) t_charge_rise = $realtime;
    always @(negedge dut.charge) t_charge_fall = $realtime;
    always @(posedge dut.mute) t_mute_rise = $realtime;
    always @(negedge dut.mute) t_mute_fall = $realtime;
    always @(posedge ready) t_ready_rise = $realtime;
    always @(negedge ready) t_ready_fall = $realtime;

    // Count any time the amplifier runs without its bias
    always @(dut.amp_on, dut.bias_on) begin
        if (dut.amp_on === 1'b1 && dut.bias_on !== 1'b1) begin
            unbiased++;
            $display("  FAIL  amp_on without bias_on at %0.2f ns", $realtime);
        end
    end

    // Drive the tone and measure the gain in each clock period
    // The tone is correlated with cosine and sine over each 10 ns period, so
    // that a whole number of cycles leaves out the offset and the harmonics.
    initial begin
        real now_ns, phase, in_cosine, in_sine, out_cosine, out_sine, in_amplitude, out_amplitude;
        int tick;
        bit ready_whole, off_whole;

        tick = 0;
        in_cosine = 0.0;
        in_sine = 0.0;
        out_cosine = 0.0;
        out_sine = 0.0;
        ready_whole = 1'b1;
        off_whole = 1'b1;

        forever begin
            now_ns = $realtime;
            phase = 2.0 * PI * TONE_HZ * now_ns * 1.0e-9;

            // Set the source and correlate
            rf_in = TONE_V * $sin(phase);
            in_cosine += rf_in * $cos(phase);
            in_sine += rf_in * $sin(phase);
            out_cosine += rf_out * $cos(phase);
            out_sine += rf_out * $sin(phase);

            // Sample the controls half a step later, clear of the clock edges
            #(DRIVE_NS / 2.0);
            if (ready !== 1'b1) ready_whole = 1'b0;
            if (dut.amp_on !== 1'b0) off_whole = 1'b0;
            tick++;

            // Close the period
            if (tick % TICKS_PER_PERIOD == 0) begin
                in_amplitude = 2.0 * $sqrt(in_cosine * in_cosine + in_sine * in_sine) / TICKS_PER_PERIOD;
                out_amplitude = 2.0 * $sqrt(out_cosine * out_cosine + out_sine * out_sine) / TICKS_PER_PERIOD;
                if (periods_done >= MAX_PERIODS) $fatal(1, "run longer than %0d periods", MAX_PERIODS);
                period_gain[periods_done] = out_amplitude > 0.0 ?
                    20.0 * $log10(2.0 * out_amplitude / in_amplitude) : -999.0;
                period_ready[periods_done] = ready_whole;
                period_off[periods_done] = off_whole;
                judge_period(periods_done);
                periods_done++;
                in_cosine = 0.0;
                in_sine = 0.0;
                out_cosine = 0.0;
                out_sine = 0.0;
                ready_whole = 1'b1;
                off_whole = 1'b1;
            end

            #(DRIVE_NS / 2.0);
        end
    end

    // Judge each period against the settled gain
    // Ready must never be high through a period outside the 1 dB window, and
    // a period with amp_on low throughout must be off.
    function automatic void judge_period(int index);
        real end_ns;

        if (!settled_known) return;
        end_ns = (index + 1) * PERIOD_NS;
        if (period_ready[index] && abs_real(period_gain[index] - settled) > WINDOW_DB) begin
            ready_misses++;
            $display("  FAIL  ready high through the period ending %0.1f ns at %0.2f dB from settled", end_ns,
                     period_gain[index] - settled);
        end
        if (period_off[index] && period_gain[index] > settled - OFF_MARGIN_DB) begin
            off_misses++;
            $display("  FAIL  amp_on low through the period ending %0.1f ns at %0.2f dB from settled", end_ns,
                     period_gain[index] - settled);
        end
    endfunction

    function automatic real abs_real(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Count unknown outputs from just after time zero
    // Test the reduction of the outputs for x, because Icarus 13 reports known
    // bits as unknown under $isunknown of a concatenation.
    initial begin
        #0.001;
        forever begin
            if ((^{dut.amp_on, dut.charge, dut.mute, ready}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 5)
                    $display("  FAIL  unknown output at %0.3f ns: amp_on %b charge %b mute %b ready %b", $realtime,
                             dut.amp_on, dut.charge, dut.mute, ready);
            end
            if ((^{reset_dut.amp_on, reset_dut.charge, reset_dut.mute, reset_ready}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 5)
                    $display("  FAIL  reset test unknown output at %0.3f ns: amp_on %b charge %b mute %b ready %b",
                             $realtime, reset_dut.amp_on, reset_dut.charge, reset_dut.mute, reset_ready);
            end
            reset_samples++;
            #0.1;
        end
    end

    // Reset test stimulus
    // rst_n is held low from time zero while clk and en are unknown or toggle,
    // then released with en low, then en toggles faster than the clock.
    initial begin
        logic [15:0] pattern;

        pattern = 16'hace1;
        reset_rst_n = 1'b0;
        reset_clk = 1'bx;
        reset_en = 1'bx;

        // Toggle the clock with en unknown
        #50;
        repeat (10) begin
            reset_clk = 1'b1;
            #5 reset_clk = 1'b0;
            #5;
        end

        // Toggle en with the clock running
        repeat (15) begin
            reset_clk = 1'b1;
            reset_en = pattern[0];
            #3 reset_en = pattern[1];
            #2 reset_clk = 1'b0;
            #4 reset_en = pattern[2];
            #1 pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        end

        // Leave the clock unknown with en toggling
        reset_clk = 1'bx;
        repeat (10) begin
            reset_en = pattern[0];
            #5 pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        end

        // Release reset between clock edges with en low
        reset_en = 1'b0;
        reset_clk = 1'b0;
        fork
            forever #5 reset_clk = ~reset_clk;
        join_none
        #55 reset_rst_n = 1'b1;

        // Toggle en faster than the clock after the power-on charge
        #600;
        repeat (60) begin
            reset_en = pattern[0];
            #(3.7 + 2.0 * pattern[1]) pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        end
        reset_en = 1'b1;
    end

    // Checks
    task automatic check(string name, bit condition);
        if (condition) $display("  pass  %s", name);
        else begin
            failures++;
            $display("  FAIL  %s at %0.2f ns", name, $realtime);
        end
    endtask

    // Report a monitor whose misses count one each
    task automatic summary(string name, int misses);
        $display("  %s  %s (%0d misses)", misses == 0 ? "pass" : "FAIL", name, misses);
    endtask

    task automatic check_time(string name, realtime measured, realtime expected, realtime tolerance);
        realtime error = measured - expected;

        if (error < 0) error = -error;
        if (error <= tolerance) $display("  pass  %-46s %8.2f ns (expected %7.2f)", name, measured, expected);
        else begin
            failures++;
            $display("  FAIL  %-46s %8.2f ns (expected %7.2f)", name, measured, expected);
        end
    endtask

    task automatic check_range(string name, real measured, real low, real high, string unit);
        if (measured >= low && measured <= high)
            $display("  pass  %-46s %8.2f %s (from %0.2f to %0.2f)", name, measured, unit, low, high);
        else begin
            failures++;
            $display("  FAIL  %-46s %8.2f %s (from %0.2f to %0.2f)", name, measured, unit, low, high);
        end
    endtask

    task automatic check_outputs(string name, bit amp_on_value, bit charge_value, bit mute_value, bit ready_value);
        check($sformatf("%s: amp_on %b charge %b mute %b ready %b", name, amp_on_value, charge_value, mute_value,
                        ready_value),
              dut.amp_on === amp_on_value && dut.charge === charge_value && dut.mute === mute_value
              && ready === ready_value);
    endtask

    task automatic check_cleared(string name);
        check({name, ": synchroniser, state and bias cleared"},
              dut.sequencer.en_meta === 1'b0 && dut.sequencer.en_synced === 1'b0
              && dut.sequencer.state === 2'd0 && dut.sequencer.count === 6'd0 && dut.bias_on === 1'b0);
    endtask

    // Gain of the period that holds a time, once that period has closed
    function automatic real gain_at(realtime time_ns);
        int index = int'($floor(time_ns / PERIOD_NS));

        if (index < 0 || index >= periods_done) $fatal(1, "no closed period at %0.2f ns", time_ns);
        return period_gain[index];
    endfunction

    // End of the last period from start_ns to stop_ns outside the window
    function automatic realtime settle_end(realtime start_ns, realtime stop_ns);
        realtime last = start_ns;

        for (int i = int'($ceil(start_ns / PERIOD_NS)); (i + 1) * PERIOD_NS <= stop_ns; i++) begin
            if (i >= periods_done) $fatal(1, "period %0d has not closed", i);
            if (abs_real(period_gain[i] - settled) > WINDOW_DB) last = (i + 1) * PERIOD_NS;
        end
        return last;
    endfunction

    // Raise en 0.2 ns after a clock edge
    task automatic raise_en_after_edge();
        @(posedge clk);
        #0.2 en = 1'b1;
        en_rise = $realtime;
    endtask

    task automatic lower_en();
        en = 1'b0;
        en_fall = $realtime;
    endtask

    // Check the wake timing and the gain window against the last en rise
    task automatic check_wake(string name);
        check_time({name, ": amp_on rises"}, t_amp_on_rise - en_rise, 49.8, 0.05);
        check_time({name, ": charge rises"}, t_charge_rise - en_rise, 49.8, 0.05);
        check_time({name, ": charge falls"}, t_charge_fall - en_rise, 109.8, 0.05);
        check_time({name, ": mute falls"}, t_mute_fall - en_rise, 119.8, 0.05);
        check_time({name, ": ready rises"}, t_ready_rise - en_rise, 149.8, 0.05);
        check_ready_after_gain(name, en_rise);
    endtask

    // Check that ready rises within 150 ns, and only once the gain is in the window
    task automatic check_ready_after_gain(string name, realtime start_ns);
        realtime last_outside = settle_end(start_ns, t_ready_rise + 100.0);

        check_range({name, ": ready after en"}, t_ready_rise - start_ns, 0.0, READY_NS, "ns");
        check_range({name, ": ready after the last period outside 1 dB"}, t_ready_rise - last_outside, 0.0,
                    READY_NS, "ns");
    endtask

    // Check a disable against the last en fall
    task automatic check_disable(string name, bit was_charging);
        if (was_charging) begin
            check({name, ": mute stays high"}, dut.mute === 1'b1 && t_mute_fall < en_rise);
            check_time({name, ": charge falls with en"}, t_charge_fall - en_fall, 0.0, 0.001);
        end else begin
            check_time({name, ": mute rises with en"}, t_mute_rise - en_fall, 0.0, 0.001);
            check_time({name, ": ready falls with en"}, t_ready_fall - en_fall, 0.0, 0.001);
        end
        check_range({name, ": amp_on falls after en"}, t_amp_on_fall - en_fall, 0.001, PERIOD_NS, "ns");
        check_outputs(name, 0, 0, 1, 0);
    endtask

    initial begin
        realtime start_ns, last_outside, glitch_start;
        real spread, low, high, sum;
        int count;
        int rises;
        int falls;

        // Reset and power-on charge
        $display("reset and power-on charge");
        #25 rst_n = 1'b1;
        #1 check_outputs("just after reset", 0, 0, 1, 0);
        #40 check_outputs("power-on charge", 1, 1, 1, 0);
        wait (dut.amp_on === 1'b0);
        #0.01;
        check_time("power-on charge length", t_amp_on_fall - t_amp_on_rise, 480.0, 0.05);
        #100 check_outputs("off after the power-on charge", 0, 0, 1, 0);

        // Wake with the clock running
        $display("wake with the clock running");
        #40 raise_en_after_edge();
        #500;
        sum = 0.0;
        count = 0;
        low = 1.0e9;
        high = -1.0e9;
        for (realtime t = en_rise + 300.0; t < en_rise + 500.0; t += PERIOD_NS) begin
            sum += gain_at(t);
            low = gain_at(t) < low ? gain_at(t) : low;
            high = gain_at(t) > high ? gain_at(t) : high;
            count++;
        end
        settled = sum / count;
        $display("  settled gain %0.3f dB over %0d periods from %0.1f ns", settled, count, en_rise + 300.0);
        check_range("settled gain flat", high - low, 0.0, FLAT_DB, "dB");
        check_range("off before en, below settled", settled - gain_at(en_rise - 20.0), OFF_MARGIN_DB, 200.0, "dB");
        check_range("muted after amp_on, below settled", settled - gain_at(en_rise + 60.0), 3.0, 200.0, "dB");
        check_wake("wake");
        settled_known = 1'b1;
        check_outputs("running", 1, 0, 0, 1);

        // Disable with the clock running
        $display("disable with the clock running");
        @(posedge clk);
        #3.3 lower_en();
        #30 check_disable("disable running", 0);
        check("mute rises before amp_on falls", t_mute_rise < t_amp_on_fall);
        check_range("off after disable, below settled", settled - gain_at(en_fall + 20.0), OFF_MARGIN_DB, 200.0,
                    "dB");

        $display("disable during charging with the clock running");
        #100 raise_en_after_edge();
        #70 check_outputs("charging", 1, 1, 1, 0);
        lower_en();
        #30 check_disable("disable charging", 1);
        check_cleared("disable charging");

        // Disable with the clock stopped
        $display("disable with the clock stopped");
        #100 raise_en_after_edge();
        #250 check_outputs("running", 1, 0, 0, 1);
        clock_run = 1'b0;
        #50 lower_en();
        #30 check_disable("disable without clock", 0);
        check_cleared("disable without clock");
        check_range("off without clock, below settled", settled - gain_at(en_fall + 20.0), OFF_MARGIN_DB, 200.0,
                    "dB");

        $display("disable during charging with the clock stopped");
        clock_run = 1'b1;
        #57 raise_en_after_edge();
        #65 clock_run = 1'b0;
        #20 check_outputs("charging, clock stopped", 1, 1, 1, 0);
        lower_en();
        #30 check_disable("disable charging without clock", 1);
        check_cleared("disable charging without clock");
        clock_run = 1'b1;
        #100 raise_en_after_edge();
        #300 check_wake("wake after the stopped clock");

        // Re-enable during charging
        $display("re-enable during charging");
        lower_en();
        #100 raise_en_after_edge();
        #70 check_outputs("charging", 1, 1, 1, 0);
        lower_en();
        #20 en = 1'b1;
        en_rise = $realtime;
        #300 check_wake("re-enable 20 ns after a disable");
        check_outputs("running again", 1, 0, 0, 1);

        // Reset in the middle of a wake
        $display("reset in the middle of a wake");
        lower_en();
        #100 raise_en_after_edge();
        #80 check_outputs("charging", 1, 1, 1, 0);
        rst_n = 1'b0;
        #0.01 check_outputs("in reset", 0, 0, 1, 0);
        #15 rst_n = 1'b1;
        start_ns = $realtime;
        #35 check_outputs("power-on charge after reset", 1, 1, 1, 0);
        wait (ready === 1'b1);
        #200;
        check_range("ready after the reset's release", t_ready_rise - start_ns, 480.0, 560.0, "ns");
        last_outside = settle_end(start_ns, t_ready_rise + 100.0);
        check_range("ready after the last period outside 1 dB", t_ready_rise - last_outside, 0.0, READY_NS, "ns");
        check_outputs("running after reset", 1, 0, 0, 1);

        $display("reset while running");
        rst_n = 1'b0;
        #0.01 check_outputs("in reset", 0, 0, 1, 0);
        #5 rst_n = 1'b1;
        lower_en();
        #700 check_outputs("off after the power-on charge", 0, 0, 1, 0);

        // High glitches on en from the off state
        $display("en pulses shorter than a clock period from off");
        foreach (pulse_offsets[i]) begin
            rises = amp_on_rises;
            @(posedge clk);
            #(pulse_offsets[i]) en = 1'b1;
            glitch_start = $realtime;
            #(pulse_widths[i]) en = 1'b0;
            #100;
            check($sformatf("pulse of %0.1f ns at %0.1f ns after an edge: amp_on stays low", pulse_widths[i],
                            pulse_offsets[i]), amp_on_rises == rises);
            check_outputs($sformatf("pulse of %0.1f ns: outputs off", pulse_widths[i]), 0, 0, 1, 0);
            check_cleared($sformatf("pulse of %0.1f ns", pulse_widths[i]));
        end
        #100 raise_en_after_edge();
        #300 check_wake("wake after the pulses");

        // Low glitches on en while running
        $display("en drops shorter than a clock period while running");
        foreach (drop_widths[i]) begin
            falls = amp_on_falls;
            @(posedge clk);
            #4.0 lower_en();
            #(drop_widths[i]) en = 1'b1;
            en_rise = $realtime;
            #10;
            if (drop_widths[i] < 3.0) begin
                check($sformatf("drop of %0.1f ns: amp_on stays high", drop_widths[i]), amp_on_falls == falls);
                check_outputs($sformatf("drop of %0.1f ns: running", drop_widths[i]), 1, 0, 0, 1);
            end else begin
                check($sformatf("drop of %0.1f ns: amp_on falls", drop_widths[i]), amp_on_falls == falls + 1);
                check_outputs($sformatf("drop of %0.1f ns: off", drop_widths[i]), 0, 0, 1, 0);
                #290;
                check_ready_after_gain($sformatf("drop of %0.1f ns", drop_widths[i]), en_rise);
                check_outputs($sformatf("drop of %0.1f ns: running again", drop_widths[i]), 1, 0, 0, 1);
            end
            #100;
        end

        // Finish
        $display("whole run");
        #20;
        summary("amp_on with bias_on throughout", unbiased);
        summary("ready only through periods within 1 dB", ready_misses);
        summary("periods with amp_on low are off", off_misses);
        check($sformatf("reset test sampled the outputs %0d times", reset_samples), reset_samples > 10000);
        $display("failures = %0d", failures + unbiased + ready_misses + off_misses);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
