`timescale 1ns / 1ps

module sequencer #(
    parameter int WAIT_CYCLES = 12,
    parameter int QUIET_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic disc,
    input  logic long_pulse,
    input  logic ack,
    output logic ready,
    output logic pileup,
    output logic bleed_en,
    output logic hold_reset
);

    typedef enum logic [2:0] {
        RESET = 3'd0,
        IDLE  = 3'd1,
        WAIT  = 3'd2,
        READY = 3'd3,
        CLEAR = 3'd4
    } state_t;

    // reset: asserted at once, released on a falling clock edge
    // The state flops run on the gated clock, which lags clk by about the clock-to-q time of a
    // flop, so a release taken on the rising edge reached them inside their removal window. The
    // release is taken half a period away instead.
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_meta <= 1'b0;
        else        reset_meta <= 1'b1;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync_n <= 1'b0;
        else        reset_sync_n <= reset_meta;
    end

    // input synchronisers, clocked in every state
    logic disc_meta, disc_sync, disc_last;
    logic long_meta, long_sync, long_last;
    logic ack_meta, ack_sync;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            disc_meta <= 1'b0;
            disc_sync <= 1'b0;
            disc_last <= 1'b0;
            long_meta <= 1'b0;
            long_sync <= 1'b0;
            long_last <= 1'b0;
            ack_meta  <= 1'b0;
            ack_sync  <= 1'b0;
        end else begin
            disc_meta <= disc;
            disc_sync <= disc_meta;
            disc_last <= disc_sync;
            long_meta <= long_pulse;
            long_sync <= long_meta;
            long_last <= long_sync;
            ack_meta  <= ack;
            ack_sync  <= ack_meta;
        end
    end

    wire disc_rise = disc_sync & ~disc_last;

    // The pulse timer rises once disc has stayed high longer than a lone hit of up to 16 fC
    // keeps it, so a second hit under the same disc pulse sets pileup as a second edge would.
    wire long_rise = long_sync & ~long_last;

    // gated clock for the state machine
    // In idle the gate opens only once the synchronised disc is high. The
    // state machine enters idle only after disc has been low, so a high level
    // there is always a new hit.
    state_t state;
    logic   state_clk;
    wire    clock_enable = (state != IDLE) | disc_sync;

    sky130_fd_sc_hd__dlclkp_1 state_clock_gate (
        .CLK (clk),
        .GATE(clock_enable),
        .GCLK(state_clk)
    );

    // state machine
    localparam int COUNT_BITS = $clog2(WAIT_CYCLES + 1);

    logic [COUNT_BITS-1:0] count;
    wire quiet = ~disc_sync & ~ack_sync;

    always_ff @(posedge state_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state      <= RESET;
            count      <= '0;
            ready      <= 1'b0;
            pileup     <= 1'b0;
            bleed_en   <= 1'b0;
            hold_reset <= 1'b1;
        end else begin
            case (state)
                RESET, CLEAR: begin
                    if (!quiet) begin
                        count <= '0;
                    end else if (count != COUNT_BITS'(QUIET_CYCLES - 1)) begin
                        count <= count + 1'b1;
                    end else begin
                        state      <= IDLE;
                        count      <= '0;
                        pileup     <= 1'b0;
                        bleed_en   <= 1'b1;
                        hold_reset <= 1'b0;
                    end
                end

                IDLE: begin
                    if (disc_sync) begin
                        state    <= WAIT;
                        count    <= '0;
                        bleed_en <= 1'b0;
                    end
                end

                WAIT: begin
                    if (disc_rise | long_rise) pileup <= 1'b1;
                    if (count != COUNT_BITS'(WAIT_CYCLES - 1)) begin
                        count <= count + 1'b1;
                    end else if (!ack_sync) begin
                        state <= READY;
                        ready <= 1'b1;
                    end
                end

                READY: begin
                    if (disc_rise | long_rise) pileup <= 1'b1;
                    if (ack_sync) begin
                        state      <= CLEAR;
                        count      <= '0;
                        ready      <= 1'b0;
                        hold_reset <= 1'b1;
                    end
                end

                default: begin
                    state      <= RESET;
                    count      <= '0;
                    ready      <= 1'b0;
                    bleed_en   <= 1'b0;
                    hold_reset <= 1'b1;
                end
            endcase
        end
    end

endmodule
