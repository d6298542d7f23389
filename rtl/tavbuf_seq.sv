// Tavbuf wake sequencer

`timescale 1ns / 1ps

module tavbuf_seq (
    input  clk,
    input  rst_n,
    input  en,
    input  [1:0] gain,
    output bias_on,
    output amp_on,
    output charge,
    output mute,
    output ready,
    output [1:0] code
);

    // Wake counts in 10 ns cycles from entry into charging
    // The bias starts with the synchronised en, three cycles before the
    // amplifier, because the stage-1 source (MP1) is off until the bias has
    // settled, and the output then steps as RDD2 comes up with M3 still off.
    localparam logic [5:0] AMP_ON_AT = 6'd2;
    localparam logic [5:0] CHARGE_END = 6'd8;
    localparam logic [5:0] MUTE_END = 6'd9;
    localparam logic [5:0] READY_AT = 6'd12;

    // Gain change counts
    // A running change charges for CHANGE_CHARGE cycles and raises ready
    // CHANGE_READY cycles after the charge release. The gain-change bench reads
    // the tone within 1 dB from the first period after the release at every
    // corner, and ready waits one period more. CHANGE_CHARGE must stay at most
    // CHARGE_END - AMP_ON_AT, or a change would read as the bias warm-up.
    localparam logic [5:0] CHANGE_CHARGE = 6'd4;
    localparam logic [5:0] CHANGE_READY = 6'd2;
    localparam logic [5:0] CHANGE_START = CHARGE_END - CHANGE_CHARGE;

    // Charge both port capacitors for 500 ns after reset
    localparam logic [5:0] INIT_CYCLES = 6'd50;

    localparam logic [1:0] OFF = 2'd0;
    localparam logic [1:0] CHARGING = 2'd1;
    localparam logic [1:0] SETTLING = 2'd2;
    localparam logic [1:0] RUNNING = 2'd3;

    logic en_fast;
    logic en_slow;
    logic gated_clock;
    logic clock_enable;
    logic sync_clear_n;
    logic state_clear_n;
    logic en_meta;
    logic en_synced;
    logic init_done;
    logic init_end;
    logic [1:0] state;
    logic [1:0] state_next;
    logic [5:0] count;
    logic [5:0] count_next;
    logic warming;
    logic bias_on_reg;
    logic amp_on_reg;
    logic charge_reg;
    logic unmute_reg;
    logic ready_reg;
    logic [1:0] gain_meta;
    logic [1:0] gain_synced;
    logic [1:0] gain_last;
    logic [1:0] code_reg;
    logic code_take;
    logic code_restart;
    logic changing;
    logic [5:0] ready_at;

    // Delay en through kit cells
    // The fast copy frees the synchroniser, the slow one the state and amp_on,
    // so mute and the charge release always reach the core before amp_on falls.
    // Use clkdlybuf4s50_1, never dlygate4sd3_1, whose W 0.42 um, L 0.5 um pfets
    // leak 1.7 uA each in the kit's slow models at 1.98 V and 85 C.
`ifdef SYNTHESIS
    logic [5:0] chain;

    sky130_fd_sc_hd__clkdlybuf4s50_1 delay_fast (.A(en), .X(en_fast));

    sky130_fd_sc_hd__clkdlybuf4s50_1 delay_0 (.A(en), .X(chain[0]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay_1 (.A(chain[0]), .X(chain[1]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay_2 (.A(chain[1]), .X(chain[2]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay_3 (.A(chain[2]), .X(chain[3]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay_4 (.A(chain[3]), .X(chain[4]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay_5 (.A(chain[4]), .X(chain[5]));
    assign en_slow = chain[5];
`else
    assign #0.5 en_fast = en;
    assign #3.0 en_slow = en;
`endif

    // Clear asynchronously while en is low
    // The power-on charge runs with en low, so it is exempt until init_done.
    assign sync_clear_n = rst_n & (en_fast | ~init_done);
    assign state_clear_n = rst_n & (en_slow | ~init_done);

    // Gate the clock when off and in reset
    // Raw en opens the gate, so only the first synchroniser flop sees an
    // asynchronous data change on the first gated edge. Release rst_n away
    // from a rising clock edge, as for any asynchronous reset.
    // In reset the gate follows init_done, which is low in hardware. In
    // simulation an unknown init_done lets edges through until the reset
    // lands, because a reset held low from time zero has no edge to act on.
    assign clock_enable = rst_n ? (en | ~init_done | en_meta | en_synced | (state != OFF) | bias_on_reg) : init_done;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gated_clock));
`else
    logic gate_latched;

    always_latch begin
        if (!clk) gate_latched = clock_enable;
    end

    assign gated_clock = clk & gate_latched;
`endif

    // Synchronise en
    always_ff @(posedge gated_clock or negedge sync_clear_n) begin
        if (!sync_clear_n) begin
            en_meta <= 1'b0;
            en_synced <= 1'b0;
        end else begin
            en_meta <= en;
            en_synced <= en_meta;
        end
    end

    // Synchronise the gain code
    // These flops keep their samples through power-down, and the gated clock
    // brings the pins in again at the next wake.
    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            gain_meta <= 2'd0;
            gain_synced <= 2'd0;
            gain_last <= 2'd0;
        end else begin
            gain_meta <= gain;
            gain_synced <= gain_meta;
            gain_last <= gain_synced;
        end
    end

    // Take a code after two equal samples
    // A skewed change of both bits shows a third code for at most one sample,
    // which this never applies.
    assign code_take = gain_synced == gain_last && gain_synced != code_reg;

    // Restart the charge window for a code taken with the amplifier on
    // A code taken early in a wake's charge window leaves it as it is.
    assign code_restart = code_take && init_done
                          && (state == SETTLING || state == RUNNING || (state == CHARGING && count >= CHANGE_START));

    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) code_reg <= 2'd0;
        else if (code_take) code_reg <= gain_synced;
    end

    // Mark the power-on charge done
    assign init_end = state == CHARGING && !init_done && count == INIT_CYCLES - 6'd1;

    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) init_done <= 1'b0;
        else if (init_end) init_done <= 1'b1;
    end

    // Count ready from the wake's or the change's charge release
    assign ready_at = changing ? CHARGE_END + CHANGE_READY : READY_AT;

    // Step the state and counter
    always_comb begin
        state_next = state;
        count_next = count;

        case (state)
            OFF: begin
                if (!init_done || en_synced) state_next = CHARGING;
                count_next = '0;
            end

            CHARGING: begin
                count_next = count + 1'b1;

                // Leave the power-on charge as if charge had just ended
                if (init_end) begin
                    state_next = en_synced ? SETTLING : OFF;
                    count_next = en_synced ? CHARGE_END : '0;
                end else if (init_done && count_next == CHARGE_END) begin
                    state_next = SETTLING;
                end
            end

            SETTLING: begin
                count_next = count + 1'b1;
                if (count_next >= ready_at) state_next = RUNNING;
            end

            default: ;
        endcase

        // Charge again for a running code change
        if (code_restart) begin
            state_next = CHARGING;
            count_next = CHANGE_START;
        end
    end

    // Hold the amplifier off while the bias warms up
    assign warming = state_next == CHARGING && count_next < AMP_ON_AT;

    always_ff @(posedge gated_clock or negedge state_clear_n) begin
        if (!state_clear_n) begin
            state <= OFF;
            count <= '0;
            bias_on_reg <= 1'b0;
            amp_on_reg <= 1'b0;
            charge_reg <= 1'b0;
            unmute_reg <= 1'b0;
            ready_reg <= 1'b0;
            changing <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            bias_on_reg <= state_next != OFF;
            amp_on_reg <= state_next != OFF && !warming;
            charge_reg <= state_next == CHARGING && !warming;
            ready_reg <= state_next == RUNNING;

            // Keep the output unmuted through a running change
            unmute_reg <= state_next != OFF
                          && (unmute_reg || (state_next != CHARGING && count_next >= MUTE_END));

            if (code_restart) changing <= 1'b1;
            else if (state_next == RUNNING || state_next == OFF) changing <= 1'b0;
        end
    end

    // Drive outputs
    // Mute, the charge release and ready follow a falling en at once.
    assign bias_on = bias_on_reg | en_synced;
    assign amp_on = amp_on_reg;
    assign charge = charge_reg & (en | ~init_done);
    assign mute = ~(unmute_reg & en);
    assign ready = ready_reg & en;
    assign code = code_reg;

endmodule
