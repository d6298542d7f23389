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
    localparam int MAX_PERIODS = 5000;
    localparam real WINDOW_DB = 1.0;
    localparam real OFF_MARGIN_DB = 20.0;
    localparam real FLAT_DB = 0.05;
    localparam real READY_NS = 150.0;
    localparam real PARAMETER_DB = 0.5;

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

    // Gain pins
    // The fixed IP ties them to code 0. The variant's code cases drive them, and
    // the reset test starts them unknown.
`ifdef TAVBUF_CODE_CASES
    logic [1:0] gain = 2'd0;
    logic [1:0] reset_gain = 2'bxx;
`else
    wire [1:0] gain = 2'd0;
    wire [1:0] reset_gain = 2'd0;
`endif

    // Reset test
    real reset_rf_in = 0.0;
    real reset_rf_out;
    logic reset_clk;
    logic reset_rst_n;
    logic reset_en;
    logic reset_ready;

    int failures = 0;
    int checks = 0;
    int cases = 0;
    int code_cases = 0;
    int unknowns = 0;
    int reset_samples = 0;
    int reset_codes = 0;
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
    logic [1:0] period_code[MAX_PERIODS];
    bit period_code_whole[MAX_PERIODS];
    bit period_deferred[MAX_PERIODS];
    int periods_done = 0;
    real settled[4] = '{0.0, 0.0, 0.0, 0.0};
    bit settled_known[4] = '{1'b0, 1'b0, 1'b0, 1'b0};
    bit judging = 1'b0;
    bit print_periods = $test$plusargs("periods");

    // Record of applied codes and control edges since the last clear
    string applied = "";
    realtime gain_edge, t_code, t_first_code;
    int clock_edges = 0;
    int edges_at_code, edges_at_charge_fall, edges_at_ready_rise;
    int charge_rises = 0;
    int charge_falls = 0;
    int mute_rises = 0;
    int ready_rises = 0;
    int ready_falls = 0;
    int amp_on_falls_before = 0;

    // Case groups
    string group_name;
    int group_cases, group_checks, group_failures;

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
        .gain,
        .ready
    );

    tavbuf_model #(`TAVBUF_MODEL_PARAMS) reset_dut (
        .rf_in(reset_rf_in),
        .rf_out(reset_rf_out),
        .en(reset_en),
        .clk(reset_clk),
        .rst_n(reset_rst_n),
        .gain(reset_gain),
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
    always @(posedge dut.charge) begin
        t_charge_rise = $realtime;
        charge_rises++;
    end
    always @(negedge dut.charge) begin
        t_charge_fall = $realtime;
        edges_at_charge_fall = clock_edges;
        charge_falls++;
    end
    always @(posedge dut.mute) begin
        t_mute_rise = $realtime;
        mute_rises++;
    end
    always @(negedge dut.mute) t_mute_fall = $realtime;
    always @(posedge ready) begin
        t_ready_rise = $realtime;
        edges_at_ready_rise = clock_edges;
        ready_rises++;
    end
    always @(negedge ready) begin
        t_ready_fall = $realtime;
        ready_falls++;
    end

    always @(reset_dut.code) reset_codes++;

    // Record each applied code and the clock edge that applied it
    // The code changes in the flops' update after the edge, so the edge count
    // is already up to date.
    always @(posedge clk) clock_edges++;
    always @(dut.code) begin
        if (applied == "") t_first_code = $realtime;
        t_code = $realtime;
        edges_at_code = clock_edges;
        applied = {applied, $sformatf("%0d", dut.code)};
    end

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
        bit ready_whole, off_whole, code_whole;
        logic [1:0] first_code;

        tick = 0;
        in_cosine = 0.0;
        in_sine = 0.0;
        out_cosine = 0.0;
        out_sine = 0.0;
        ready_whole = 1'b1;
        off_whole = 1'b1;
        code_whole = 1'b1;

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
            if (tick % TICKS_PER_PERIOD == 0) first_code = dut.code;
            else if (dut.code !== first_code) code_whole = 1'b0;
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
                period_code[periods_done] = first_code;
                period_code_whole[periods_done] = code_whole;
                if (print_periods)
                    $display("period ending %0.1f ns: gain %0.3f dB, code %b, ready %b", (periods_done + 1) * PERIOD_NS,
                             period_gain[periods_done], first_code, ready_whole);
                judge_period(periods_done);
                periods_done++;
                in_cosine = 0.0;
                in_sine = 0.0;
                out_cosine = 0.0;
                out_sine = 0.0;
                ready_whole = 1'b1;
                off_whole = 1'b1;
                code_whole = 1'b1;
            end

            #(DRIVE_NS / 2.0);
        end
    end

    // Judge each period against its code's settled gain
    // Ready must never be high through a period outside the 1 dB window or
    // across a code change, and a period with amp_on low throughout must be
    // off. A period at a code whose settled gain is not measured yet waits for
    // the end of the run.
    function automatic void judge_period(int index);
        logic [1:0] code_value = period_code[index];

        if (!judging) return;
        if ($isunknown(code_value) || !settled_known[code_value]) period_deferred[index] = 1'b1;
        else judge(index);
    endfunction

    function automatic void judge(int index);
        logic [1:0] code_value = period_code[index];
        real end_ns = (index + 1) * PERIOD_NS;
        real distance = period_gain[index] - settled[code_value];

        if (period_ready[index] && !period_code_whole[index]) begin
            ready_misses++;
            $display("  FAIL  ready high through a code change in the period ending %0.1f ns", end_ns);
        end
        if (period_ready[index] && abs_real(distance) > WINDOW_DB) begin
            ready_misses++;
            $display("  FAIL  ready high through the period ending %0.1f ns at %0.2f dB from code %0d's settled gain",
                     end_ns, distance, code_value);
        end
        if (period_off[index] && distance > -OFF_MARGIN_DB) begin
            off_misses++;
            $display("  FAIL  amp_on low through the period ending %0.1f ns at %0.2f dB from code %0d's settled gain",
                     end_ns, distance, code_value);
        end
    endfunction

    // Judge the periods left for the end
    task automatic judge_deferred();
        for (int i = 0; i < periods_done; i++) begin
            if (!period_deferred[i]) continue;
            if (!$isunknown(period_code[i]) && settled_known[period_code[i]]) judge(i);
            else begin
                ready_misses++;
                $display("  FAIL  no settled gain for code %b of the period ending %0.1f ns", period_code[i],
                         (i + 1) * PERIOD_NS);
            end
        end
    endtask

    function automatic real abs_real(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Count unknown outputs from just after time zero
    // Test the reduction of the outputs for x, because Icarus 13 reports known
    // bits as unknown under $isunknown of a concatenation.
    initial begin
        #0.001;
        forever begin
            if ((^{dut.amp_on, dut.charge, dut.mute, ready, dut.code}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 5)
                    $display("  FAIL  unknown output at %0.3f ns: amp_on %b charge %b mute %b ready %b code %b",
                             $realtime, dut.amp_on, dut.charge, dut.mute, ready, dut.code);
            end
            if ((^{reset_dut.amp_on, reset_dut.charge, reset_dut.mute, reset_ready, reset_dut.code}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 5)
                    $display("  FAIL  reset test unknown output at %0.3f ns: amp_on %b charge %b mute %b ready %b code %b",
                             $realtime, reset_dut.amp_on, reset_dut.charge, reset_dut.mute, reset_ready,
                             reset_dut.code);
            end
            reset_samples++;
            #0.1;
        end
    end

    // Reset test stimulus
    // rst_n is held low from time zero while clk and en are unknown or toggle,
    // then released with en low, then en toggles faster than the clock. The
    // variant's gain pins stay unknown until the power-on charge has begun, and
    // then toggle with en, unknown now and then.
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

`ifdef TAVBUF_CODE_CASES
        #200 reset_gain = 2'd2;
        #400;
`else
        #600;
`endif

        // Toggle en faster than the clock after the power-on charge
        repeat (60) begin
            reset_en = pattern[0];
`ifdef TAVBUF_CODE_CASES
            reset_gain = pattern[4] && pattern[5] ? 2'bxx : pattern[3:2];
`endif
            #(3.7 + 2.0 * pattern[1]) pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        end
        reset_en = 1'b1;
    end

    // Checks
    task automatic check(string name, bit condition);
        checks++;
        if (condition) $display("  pass  %s", name);
        else begin
            failures++;
            $display("  FAIL  %s at %0.2f ns", name, $realtime);
        end
    endtask

    // Report a monitor whose misses count one each
    task automatic summary(string name, int misses);
        checks++;
        $display("  %s  %s (%0d misses)", misses == 0 ? "pass" : "FAIL", name, misses);
    endtask

    task automatic check_time(string name, realtime measured, realtime expected, realtime tolerance);
        realtime error = measured - expected;

        checks++;
        if (error < 0) error = -error;
        if (error <= tolerance) $display("  pass  %-46s %8.2f ns (expected %7.2f)", name, measured, expected);
        else begin
            failures++;
            $display("  FAIL  %-46s %8.2f ns (expected %7.2f)", name, measured, expected);
        end
    endtask

    task automatic check_range(string name, real measured, real low, real high, string unit);
        checks++;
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

    // End of the last period from start_ns to stop_ns outside a code's window
    function automatic realtime settle_end(realtime start_ns, realtime stop_ns, logic [1:0] code_value);
        realtime last = start_ns;

        if ($isunknown(code_value) || !settled_known[code_value]) $fatal(1, "no settled gain for code %b", code_value);
        for (int i = int'($ceil(start_ns / PERIOD_NS)); (i + 1) * PERIOD_NS <= stop_ns; i++) begin
            if (i >= periods_done) $fatal(1, "period %0d has not closed", i);
            if (abs_real(period_gain[i] - settled[code_value]) > WINDOW_DB) last = (i + 1) * PERIOD_NS;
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
        realtime last_outside = settle_end(start_ns, t_ready_rise + 100.0, dut.code);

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

    // Case groups
    function automatic int all_failures();
        return failures + unbiased + ready_misses + off_misses;
    endfunction

    task automatic begin_group(string name);
        group_name = name;
        group_cases = 0;
        group_checks = checks;
        group_failures = all_failures();
        $display("group %s", name);
    endtask

    task automatic begin_case(string name);
        group_cases++;
        cases++;
        $display("%s", name);
    endtask

    task automatic end_group();
        $display("group %s: %0d cases, %0d checks, %0d failures", group_name, group_cases, checks - group_checks,
                 all_failures() - group_failures);
    endtask

    task automatic check_count(string name, int measured, int expected);
        checks++;
        if (measured == expected) $display("  pass  %-58s %4d (expected %0d)", name, measured, expected);
        else begin
            failures++;
            $display("  FAIL  %-58s %4d (expected %0d)", name, measured, expected);
        end
    endtask

`ifdef TAVBUF_CODE_CASES
    // Code cases
    task automatic begin_code_case(string name);
        begin_case(name);
        code_cases++;
    endtask

    // Clear the record of applied codes and control edges
    task automatic clear_record();
        applied = "";
        charge_rises = 0;
        charge_falls = 0;
        mute_rises = 0;
        ready_rises = 0;
        ready_falls = 0;
        amp_on_falls_before = amp_on_falls;
    endtask

    // Change the gain pins 0.2 ns after the given clock edge from now
    task automatic change_gain(int edges, logic [1:0] value);
        repeat (edges) @(posedge clk);
        #0.2 gain = value;
        gain_edge = $realtime;
    endtask

    // Gain on the tone that a code's parameters give
    // The tone periods read the load's tone against the source's open-circuit
    // tone, through both port dividers and the code's two poles.
    function automatic real parameter_gain_db(logic [1:0] code_value);
        real gain_value, natural_hz, q, input_ohms, output_ohms, x, poles;

        case (code_value)
            2'd1: begin
                gain_value = dut.GAIN_1;
                natural_hz = dut.NATURAL_HZ_1;
                q = dut.Q_1;
                input_ohms = dut.INPUT_OHMS_1;
                output_ohms = dut.OUTPUT_OHMS_1;
            end
            2'd2: begin
                gain_value = dut.GAIN_2;
                natural_hz = dut.NATURAL_HZ_2;
                q = dut.Q_2;
                input_ohms = dut.INPUT_OHMS_2;
                output_ohms = dut.OUTPUT_OHMS_2;
            end
            2'd3: begin
                gain_value = dut.GAIN_3;
                natural_hz = dut.NATURAL_HZ_3;
                q = dut.Q_3;
                input_ohms = dut.INPUT_OHMS_3;
                output_ohms = dut.OUTPUT_OHMS_3;
            end
            default: begin
                gain_value = dut.GAIN;
                natural_hz = dut.NATURAL_HZ;
                q = dut.Q;
                input_ohms = dut.INPUT_OHMS;
                output_ohms = dut.OUTPUT_OHMS;
            end
        endcase
        x = TONE_HZ / natural_hz;
        poles = 1.0 / $sqrt((1.0 - x * x) ** 2 + (x / q) ** 2);
        return 20.0 * $log10(2.0 * input_ohms / (dut.SOURCE_OHMS + input_ohms) * gain_value * poles
                             * dut.LOAD_OHMS / (output_ohms + dut.LOAD_OHMS));
    endfunction

    task automatic check_parameter_gain(logic [1:0] code_value);
        real expected = parameter_gain_db(code_value);

        check_range($sformatf("code %0d settled gain less its parameters' %0.2f dB", code_value, expected),
                    settled[code_value] - expected, -PARAMETER_DB, PARAMETER_DB, "dB");
    endtask

    // Measure a code's settled gain over whole periods
    task automatic measure_settled(logic [1:0] code_value, realtime start_ns, realtime stop_ns);
        real sum = 0.0;
        real low = 1.0e9;
        real high = -1.0e9;
        int count = 0;
        bit steady = 1'b1;

        for (realtime t = start_ns; t < stop_ns; t += PERIOD_NS) begin
            int index = int'($floor(t / PERIOD_NS));

            sum += gain_at(t);
            low = gain_at(t) < low ? gain_at(t) : low;
            high = gain_at(t) > high ? gain_at(t) : high;
            if (period_code[index] !== code_value || !period_ready[index] || !period_code_whole[index]) steady = 1'b0;
            count++;
        end
        settled[code_value] = sum / count;
        settled_known[code_value] = 1'b1;
        $display("  settled gain at code %0d %0.3f dB over %0d periods from %0.1f ns", code_value, settled[code_value],
                 count, start_ns);
        check($sformatf("code %0d applied with ready high through the measurement", code_value), steady);
        check_range($sformatf("code %0d settled gain flat", code_value), high - low, 0.0, FLAT_DB, "dB");
        check_parameter_gain(code_value);
    endtask

    task automatic check_applied(string name, string expected);
        check($sformatf("%s: codes applied \"%s\" (expected \"%s\")", name, applied, expected), applied == expected);
    endtask

    // Check a charge window restarted by the last applied code
    task automatic check_restart(string name);
        check_count({name, ": clock edges from the last code to the charge release"},
                    edges_at_charge_fall - edges_at_code, 4);
        check_count({name, ": clock edges from the charge release to ready"}, edges_at_ready_rise - edges_at_charge_fall,
                    2);
    endtask

    // Check ready against the applied code's gain from a change's start
    // Ready must stay low until the tone is within 1 dB of the applied code's
    // settled gain, and rise within 150 ns of the start.
    task automatic check_change_ready(string name, realtime start_ns);
        realtime last_outside = settle_end(start_ns, t_ready_rise + 100.0, dut.code);

        check_range({name, ": ready after the change's start"}, t_ready_rise - start_ns, 0.0, READY_NS, "ns");
        check_range({name, ": ready after the last period outside 1 dB"}, t_ready_rise - last_outside, 0.0, READY_NS,
                    "ns");
        check_count({name, ": ready rises"}, ready_rises, 1);
    endtask

    // Check a change that the running amplifier takes
    // Ready must fall with the first applied code, and charge rise with it or,
    // in a second window, with the last code.
    task automatic check_running_change(string name, realtime pin_ns, real first_delay, realtime start_ns,
                                        string expected, int windows);
        check_applied(name, expected);
        check_time({name, ": first code applied after the pin edge"}, t_first_code - pin_ns, first_delay, 0.05);
        check_time({name, ": ready falls with the first code"}, t_ready_fall - t_first_code, 0.0, 0.001);
        if (windows == 1)
            check_time({name, ": charge rises with the first code"}, t_charge_rise - t_first_code, 0.0, 0.001);
        else check_time({name, ": charge rises again with the last code"}, t_charge_rise - t_code, 0.0, 0.001);
        check_count({name, ": charge windows"}, charge_rises, windows);
        check_count({name, ": ready drops"}, ready_falls, 1);
        check_restart(name);
        check({name, ": amp_on stays high and mute low"}, amp_on_falls == amp_on_falls_before && mute_rises == 0);
        check_change_ready(name, start_ns);
        check_outputs({name, ": running"}, 1, 0, 0, 1);
    endtask

    // Change the running code with one pin edge
    task automatic running_change(logic [1:0] to_code);
        logic [1:0] from_code = dut.code;
        string name = $sformatf("running change from %0d to %0d", from_code, to_code);

        begin_code_case(name);
        clear_record();
        change_gain(1, to_code);
        #30 check({name, ": old code held inside the synchroniser with ready high"},
                  dut.code === from_code && ready === 1'b1);
        #20 check_outputs({name, ": charge window"}, 1, 1, 0, 0);
        #450;
        if (!settled_known[to_code]) measure_settled(to_code, gain_edge + 200.0, gain_edge + 450.0);
        check_time({name, ": code applied after the pin edge"}, t_code - gain_edge, 39.8, 0.05);
        check_running_change(name, gain_edge, 39.8, gain_edge, $sformatf("%0d", to_code), 1);
    endtask

    // Change the pins inside a wake's charge window
    // Pins that change three edges after en reach the code at count 3 and
    // leave the wake's window as it is. From count 4 the code restarts the
    // window, and after the release it opens a second window with the output
    // already unmuted.
    task automatic wake_change(int edges, logic [1:0] to_code);
        string name = $sformatf("code %0d at the pins %0d clock edges after en", to_code, edges);
        bit restarts = edges >= 4;

        begin_code_case(name);
        lower_en();
        #100 clear_record();
        raise_en_after_edge();
        change_gain(edges, to_code);
        #600;
        check_applied(name, $sformatf("%0d", to_code));
        check_time({name, ": code applied after the pin edge"}, t_code - gain_edge, 39.8, 0.05);
        check_time({name, ": amp_on rises"}, t_amp_on_rise - en_rise, 49.8, 0.05);
        check_time({name, ": mute falls"}, t_mute_fall - en_rise, edges == 4 ? 129.8 : edges == 7 ? 159.8 : 119.8, 0.05);
        check_count({name, ": charge windows"}, charge_rises, edges >= 9 ? 2 : 1);
        if (restarts) check_restart(name);
        else begin
            check_time({name, ": charge falls"}, t_charge_fall - en_rise, 109.8, 0.05);
            check_time({name, ": ready rises"}, t_ready_rise - en_rise, 149.8, 0.05);
        end
        check_change_ready(name, gain_edge > en_rise ? gain_edge : en_rise);
        check({name, ": ready low from en"}, ready_falls == 0 && mute_rises == 0);
        check_outputs({name, ": running"}, 1, 0, 0, 1);
    endtask

    // Change the pins twice inside a running change
    // The second edge follows the first by the given clock edges.
    task automatic change_twice(logic [1:0] first_code, int edges, logic [1:0] second_code, int windows);
        string name = $sformatf("code %0d, then %0d at the pins %0d clock edges later", first_code, second_code, edges);
        realtime first_edge;

        begin_code_case(name);
        clear_record();
        change_gain(1, first_code);
        first_edge = gain_edge;
        change_gain(edges, second_code);
        #600;
        check_time({name, ": second code applied after its pin edge"}, t_code - gain_edge, 39.8, 0.05);
        check_running_change(name, first_edge, 39.8, first_edge, $sformatf("%0d%0d", first_code, second_code),
                             windows);
    endtask

    // Check a code from power-down at the next wake
    task automatic check_code_at_wake(string name, logic [1:0] to_code, realtime after_en);
        check_applied(name, $sformatf("%0d", to_code));
        check_time({name, ": code applied after en"}, t_code - en_rise, after_en, 0.05);
        check({name, ": code applied before amp_on"}, t_code < t_amp_on_rise && t_amp_on_rise > en_rise);
        check_count({name, ": charge windows"}, charge_rises, 1);
        check_wake(name);
        check_outputs({name, ": running"}, 1, 0, 0, 1);
    endtask

    // Pulse the pins to another code and back
    task automatic pin_pulse(logic [1:0] pulse_code, real offset, real width);
        logic [1:0] held = dut.code;
        string name = $sformatf("code %0d for %0.1f ns from %0.1f ns after a clock edge", pulse_code, width, offset);

        begin_code_case(name);
        clear_record();
        @(posedge clk);
        #(offset) gain = pulse_code;
        #(width) gain = held;
        #200;
        check_applied(name, "");
        check({name, ": no charge window and ready held"}, charge_rises == 0 && ready_falls == 0 && ready === 1'b1);
        check_outputs({name, ": running"}, 1, 0, 0, 1);
    endtask

    // Change both bits on different edges
    task automatic skewed_change(logic [1:0] to_code, int first_bit, real offset, real skew);
        logic [1:0] third = dut.code;
        string name;
        realtime first_edge;
        realtime fourth_edge;

        third[first_bit] = to_code[first_bit];
        name = $sformatf("%0d to %0d through %0d, %0.1f ns apart", dut.code, to_code, third, skew);
        begin_code_case(name);
        clear_record();
        @(posedge clk);
        #(offset) gain = third;
        first_edge = $realtime;
        #(skew) gain = to_code;
        gain_edge = $realtime;
        fourth_edge = PERIOD_NS * ($floor(gain_edge / PERIOD_NS) + 4.0);
        #600;
        check_time({name, ": code applied on the fourth clock edge after the second bit"}, t_code - gain_edge,
                   fourth_edge - gain_edge, 0.05);
        check_running_change(name, first_edge, fourth_edge - first_edge, first_edge, $sformatf("%0d", to_code), 1);
    endtask

    // Stop the clock low just after a rising edge
    task automatic stop_clock();
        @(posedge clk);
        #2 clock_run = 1'b0;
    endtask

    // Restart the clock and return its first rising edge
    task automatic start_clock(output realtime first_ns, output int first_edge);
        clock_run = 1'b1;
        @(posedge clk);
        first_ns = $realtime;
        #0.1 first_edge = clock_edges;
    endtask

    // Run every code case
    task automatic code_cases_run();
        realtime restart_ns;
        int restart_edge;
        logic [1:0] held;
        real offsets[5] = '{9.5, 6.0, 2.0, 9.9, 0.5};
        real skews[5] = '{1.0, 8.0, 5.0, 0.2, 9.8};

        // Running changes
        begin_group("running code changes");
        check_parameter_gain(0);
        running_change(2);
        running_change(0);
        running_change(1);
        running_change(3);
        running_change(1);
        end_group();

        // Wake's charge window
        begin_group("code changes in a wake's charge window");
        wake_change(3, 2);
        wake_change(4, 0);
        wake_change(7, 3);
        wake_change(9, 1);
        end_group();

        // Change's charge window
        begin_group("code changes in a running change's charge window");
        change_twice(2, 2, 3, 1);
        change_twice(0, 5, 2, 2);
        change_twice(1, 2, 2, 1);
        end_group();

        // Power-down
        begin_group("code changes in power-down");
        begin_code_case("code 3 at the pins in power-down");
        lower_en();
        #100 clear_record();
        gain = 2'd3;
        #100 check("no code applied in power-down", applied == "");
        raise_en_after_edge();
        #600 check_code_at_wake("code 3 from power-down", 3, 39.8);

        begin_code_case("codes 0 and then 1 at the pins in power-down");
        lower_en();
        #100 clear_record();
        gain = 2'd0;
        #100 gain = 2'd1;
        #100 check("no code applied in power-down", applied == "");
        raise_en_after_edge();
        #600 check_code_at_wake("last code from power-down", 1, 39.8);

        begin_code_case("disable inside a change's synchroniser");
        clear_record();
        change_gain(1, 2'd2);
        @(posedge clk);
        #3 lower_en();
        #100 check("no code applied after the disable", applied == "" && dut.code === 2'd1);
        check_outputs("disable inside a change's synchroniser: off", 0, 0, 1, 0);
        raise_en_after_edge();
        #600 check_code_at_wake("code 2 after the disable", 2, 29.8);

        begin_code_case("disable inside a change's charge window");
        clear_record();
        change_gain(1, 2'd0);
        #50 check_outputs("change charge window", 1, 1, 0, 0);
        lower_en();
        #30 check_time("charge falls with en", t_charge_fall - en_fall, 0.0, 0.001);
        check_time("mute rises with en", t_mute_rise - en_fall, 0.0, 0.001);
        check_range("amp_on falls after en", t_amp_on_fall - en_fall, 0.001, PERIOD_NS, "ns");
        check_outputs("disable inside a change's charge window", 0, 0, 1, 0);
        check("code 0 stays applied", applied == "0" && dut.code === 2'd0);
        #100 clear_record();
        raise_en_after_edge();
        #600 check_applied("wake after the disable", "");
        check_wake("wake after the disable");
        check_outputs("wake after the disable: running", 1, 0, 0, 1);
        end_group();

        // Synchroniser
        begin_group("codes changing twice within the synchroniser");
        pin_pulse(2'd3, 9.9, 0.2);
        pin_pulse(2'd2, 0.5, 9.0);
        pin_pulse(2'd1, 6.0, 8.0);
        begin_code_case("code 2 for one sample, then code 3");
        clear_record();
        change_gain(1, 2'd2);
        change_gain(1, 2'd3);
        #600;
        check_time("code 3 applied after its pin edge", t_code - gain_edge, 39.8, 0.05);
        check_running_change("code 2 for one sample, then code 3", gain_edge - PERIOD_NS, 49.8, gain_edge - PERIOD_NS,
                             "3", 1);
        end_group();

        // Skewed bits
        begin_group("gain bits changing on different edges");
        running_change(1);
        skewed_change(2'd2, 1, offsets[0], skews[0]);
        skewed_change(2'd1, 1, offsets[1], skews[1]);
        skewed_change(2'd2, 0, offsets[2], skews[2]);
        skewed_change(2'd1, 0, offsets[3], skews[3]);
        running_change(0);
        skewed_change(2'd3, 0, offsets[4], skews[4]);
        skewed_change(2'd0, 0, offsets[0], skews[0]);
        skewed_change(2'd3, 1, offsets[1], skews[1]);
        skewed_change(2'd0, 1, offsets[3], skews[3]);
        end_group();

        // Stopped clock
        begin_group("code changes with the clock stopped");
        begin_code_case("code 2 at the pins with the clock stopped");
        clear_record();
        stop_clock();
        #20 gain = 2'd2;
        #100 check("no code applied without the clock", applied == "");
        check_outputs("still running at code 0", 1, 0, 0, 1);
        start_clock(restart_ns, restart_edge);
        #600;
        check_count("clock edges from the restart to the code", edges_at_code - restart_edge, 3);
        check_running_change("code 2 with the clock stopped", restart_ns, 30.0, restart_ns, "2", 1);

        begin_code_case("clock stopped inside a change's charge window");
        clear_record();
        change_gain(1, 2'd3);
        #45 stop_clock();
        #100 check_outputs("charge window held without the clock", 1, 1, 0, 0);
        check("code 3 applied", applied == "3");
        start_clock(restart_ns, restart_edge);
        #600;
        check_running_change("clock stopped inside a change's charge window", gain_edge, 39.8, restart_ns, "3", 1);

        begin_code_case("code 1 at the pins with the clock stopped, then a disable");
        clear_record();
        stop_clock();
        #20 gain = 2'd1;
        #50 lower_en();
        #30 check_disable("disable without the clock", 0);
        check("no code applied without the clock", applied == "");
        start_clock(restart_ns, restart_edge);
        #57 raise_en_after_edge();
        #600 check_code_at_wake("code 1 at the next wake", 1, 39.8);
        end_group();

        // Unknown pins
        begin_group("unknown gain inputs");
        begin_code_case("both pins unknown while running");
        held = dut.code;
        clear_record();
        change_gain(1, 2'bxx);
        #150 check("no code applied from unknown pins", applied == "" && dut.code === held);
        check("both pins unknown: ready held without a charge window",
              ready_falls == 0 && charge_rises == 0 && ready === 1'b1);
        change_gain(1, 2'd2);
        #600 check_time("code 2 applied after its pin edge", t_code - gain_edge, 39.8, 0.05);
        check_running_change("code 2 after unknown pins", gain_edge, 39.8, gain_edge, "2", 1);

        begin_code_case("one pin unknown while running");
        clear_record();
        change_gain(1, 2'bx0);
        #150 gain = 2'd2;
        #200 check_applied("one pin unknown", "");
        check("one pin unknown: ready held without a charge window",
              ready_falls == 0 && charge_rises == 0 && ready === 1'b1);

        begin_code_case("both pins unknown through power-down and a wake");
        lower_en();
        #100 clear_record();
        gain = 2'bxx;
        #100 raise_en_after_edge();
        #600 check_applied("wake with unknown pins", "");
        check_wake("wake with unknown pins");
        check_outputs("wake with unknown pins: running", 1, 0, 0, 1);
        clear_record();
        change_gain(1, 2'd3);
        #600 check_time("code 3 applied after its pin edge", t_code - gain_edge, 39.8, 0.05);
        check_running_change("code 3 after the wake", gain_edge, 39.8, gain_edge, "3", 1);
        end_group();
    endtask
`endif

    initial begin
        realtime start_ns, last_outside, glitch_start;
        real spread, low, high, sum;
        int count;
        int rises;
        int falls;

        // Reset and power-on charge
        begin_group("reset");
        begin_case("reset and power-on charge");
        #25 rst_n = 1'b1;
        #1 check_outputs("just after reset", 0, 0, 1, 0);
        #40 check_outputs("power-on charge", 1, 1, 1, 0);
        wait (dut.amp_on === 1'b0);
        #0.01;
        check_time("power-on charge length", t_amp_on_fall - t_amp_on_rise, 480.0, 0.05);
        #100 check_outputs("off after the power-on charge", 0, 0, 1, 0);

        end_group();

        // Wake with the clock running
        begin_group("wakes and disables");
        begin_case("wake with the clock running");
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
        settled[0] = sum / count;
        settled_known[0] = 1'b1;
        $display("  settled gain %0.3f dB over %0d periods from %0.1f ns", settled[0], count, en_rise + 300.0);
        check_range("settled gain flat", high - low, 0.0, FLAT_DB, "dB");
        check_range("off before en, below settled", settled[0] - gain_at(en_rise - 20.0), OFF_MARGIN_DB, 200.0, "dB");
        check_range("muted after amp_on, below settled", settled[0] - gain_at(en_rise + 60.0), 3.0, 200.0, "dB");
        check_wake("wake");
        judging = 1'b1;
        check_outputs("running", 1, 0, 0, 1);

        // Disable with the clock running
        begin_case("disable with the clock running");
        @(posedge clk);
        #3.3 lower_en();
        #30 check_disable("disable running", 0);
        check("mute rises before amp_on falls", t_mute_rise < t_amp_on_fall);
        check_range("off after disable, below settled", settled[0] - gain_at(en_fall + 20.0), OFF_MARGIN_DB, 200.0,
                    "dB");

        begin_case("disable during charging with the clock running");
        #100 raise_en_after_edge();
        #70 check_outputs("charging", 1, 1, 1, 0);
        lower_en();
        #30 check_disable("disable charging", 1);
        check_cleared("disable charging");

        // Disable with the clock stopped
        begin_case("disable with the clock stopped");
        #100 raise_en_after_edge();
        #250 check_outputs("running", 1, 0, 0, 1);
        clock_run = 1'b0;
        #50 lower_en();
        #30 check_disable("disable without clock", 0);
        check_cleared("disable without clock");
        check_range("off without clock, below settled", settled[0] - gain_at(en_fall + 20.0), OFF_MARGIN_DB, 200.0,
                    "dB");

        begin_case("disable during charging with the clock stopped");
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
        begin_case("re-enable during charging");
        lower_en();
        #100 raise_en_after_edge();
        #70 check_outputs("charging", 1, 1, 1, 0);
        lower_en();
        #20 en = 1'b1;
        en_rise = $realtime;
        #300 check_wake("re-enable 20 ns after a disable");
        check_outputs("running again", 1, 0, 0, 1);

        end_group();

        // Reset in the middle of a wake
        begin_group("resets while enabled");
        begin_case("reset in the middle of a wake");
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
        last_outside = settle_end(start_ns, t_ready_rise + 100.0, dut.code);
        check_range("ready after the last period outside 1 dB", t_ready_rise - last_outside, 0.0, READY_NS, "ns");
        check_outputs("running after reset", 1, 0, 0, 1);

        begin_case("reset while running");
        rst_n = 1'b0;
        #0.01 check_outputs("in reset", 0, 0, 1, 0);
        #5 rst_n = 1'b1;
        lower_en();
        #700 check_outputs("off after the power-on charge", 0, 0, 1, 0);

        end_group();

        // High glitches on en from the off state
        begin_group("en glitches shorter than a clock period");
        foreach (pulse_offsets[i]) begin
            begin_case($sformatf("pulse of %0.1f ns at %0.1f ns after an edge from off", pulse_widths[i],
                                 pulse_offsets[i]));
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
        begin_case("wake after the pulses");
        #100 raise_en_after_edge();
        #300 check_wake("wake after the pulses");

        // Low glitches on en while running
        foreach (drop_widths[i]) begin
            begin_case($sformatf("drop of %0.1f ns while running", drop_widths[i]));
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

        end_group();

`ifdef TAVBUF_CODE_CASES
        code_cases_run();
`endif

        // Finish
        begin_group("whole run");
        #20;
        judge_deferred();
        summary("amp_on with bias_on throughout", unbiased);
        summary("ready only through periods within 1 dB of the applied code", ready_misses);
        summary("periods with amp_on low are off", off_misses);
        check($sformatf("reset test sampled the outputs %0d times", reset_samples), reset_samples > 10000);
`ifdef TAVBUF_CODE_CASES
        check($sformatf("reset test applied %0d codes", reset_codes), reset_codes > 2);
`endif
        end_group();
        $display("cases = %0d", cases);
`ifdef TAVBUF_CODE_CASES
        $display("code_cases = %0d", code_cases);
`endif
        $display("checks = %0d", checks);
        $display("failures = %0d", all_failures());
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
