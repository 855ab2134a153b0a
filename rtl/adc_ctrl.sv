// adc_ctrl: conversion controller of the unattended-rssi-adc dual-slope ADC.
//
// Sequence (architecture, "Conversion sequence"), one state per phase:
//   IDLE   reset switch closed, photodiode to SUM, reference to VDUM; waits for START
//   RESET  8 clocks, or 64 after OVF, a time-out, RST_N or power-up (review R6); as in IDLE
//   INT    exactly 256 clocks: reset switch open, photodiode to SUM
//   DEINT  reference to SUM, photodiode to VDUM; counts clocks until the synchronised comparator
//          trips, at most 320
//   DONE   one clock: reset switch closed, photodiode back to SUM; CODE, OVF, UNF updated, DONE pulses
// The photodiode leaves SUM only during DEINT (ph_int is "photodiode to SUM"). Outside DEINT its current
// flows through the closed reset switch into the OTA's output, and its capacitance sits at SUM's level
// (VCM plus the OTA's offset) long before integration starts, so it carries no offset charge onto
// Cint whatever its size (second review, case 1). The OTA follower needs microseconds to settle that
// capacitance through the reset switch; a START after an idle of 10 us or more has it settled.
//
// Counting: DEINT starts at clock edge E0. The comparator is sampled by a two-flop synchroniser, and
// the count N stops at the first edge that sees the synchronised trip. A comparator crossing x clocks
// after E0 (0 < x) gives N = ceil(x) + LATENCY with LATENCY = 1: the first flop takes it at edge
// ceil(x), the second at ceil(x)+1, and the sequencer reads it at ceil(x)+2 with N incremented at
// every edge before. LATENCY is the "known latency L" of the trim procedure (review L1).
//
//   CODE = clamp(N - OFFSET, 0, 255)
//   OVF  = N - OFFSET > 256, or the 320-clock window ended with no trip (time-out)
//   UNF  = the trip came within the first 3 DEINT clocks (N - LATENCY <= 3), review R8
//
// START is sampled in IDLE; START held high converts back to back. START while BUSY is ignored.
// RST_N is asynchronous and forces IDLE (reset switch closed) at once.
`timescale 1ns / 1ns
module adc_ctrl #(
    parameter int RESET_SHORT = 8,
    parameter int RESET_LONG  = 64,
    parameter int INT_CLOCKS  = 256,
    parameter int DEINT_MAX   = 320
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             comp,      // 1 when OUT is above SUM plus the pedestal (asynchronous)
    input  logic signed [6:0] offset,   // static trim, two's complement
    output logic             ph_rst,    // reset switch closed
    output logic             ph_int,    // photodiode steered to SUM (every phase but DEINT)
    output logic             ph_deint,  // reference steered to SUM
    output logic [7:0]       code,
    output logic             done,      // one-clock pulse with each new code
    output logic             ovf,
    output logic             unf,
    output logic             busy
);
    localparam int LATENCY = 1;

    typedef enum logic [2:0] {S_IDLE, S_RESET, S_INT, S_DEINT, S_DONE} state_t;
    state_t state;

    logic [8:0] cnt;          // clocks in the present phase (up to 320)
    logic       long_rst;     // the next RESET lasts RESET_LONG clocks
    logic       sync1, sync2; // two-flop synchroniser on COMP
    logic       timed_out;
    logic [8:0] reset_last;   // last count of the present RESET

    // Result of the count, combinational from cnt (used only at the trip).
    logic signed [10:0] diff;
    assign diff = $signed({2'b00, cnt}) - $signed({{4{offset[6]}}, offset});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= comp;
            sync2 <= sync1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_IDLE;
            cnt       <= '0;
            long_rst  <= 1'b1;   // power-up and RST_N: the next reset is long
            timed_out <= 1'b0;
            code      <= '0;
            done      <= 1'b0;
            ovf       <= 1'b0;
            unf       <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                S_IDLE: begin
                    cnt <= '0;
                    if (start) state <= S_RESET;
                end
                S_RESET: begin
                    if (cnt == reset_last) begin
                        cnt      <= '0;
                        long_rst <= 1'b0;
                        state    <= S_INT;
                    end else begin
                        cnt <= cnt + 9'd1;
                    end
                end
                S_INT: begin
                    if (cnt == 9'(INT_CLOCKS - 1)) begin
                        cnt       <= '0;
                        timed_out <= 1'b0;
                        state     <= S_DEINT;
                    end else begin
                        cnt <= cnt + 9'd1;
                    end
                end
                S_DEINT: begin
                    if (sync2) begin
                        state <= S_DONE;
                    end else if (cnt == 9'(DEINT_MAX)) begin
                        timed_out <= 1'b1;
                        state     <= S_DONE;
                    end else begin
                        cnt <= cnt + 9'd1;
                    end
                end
                S_DONE: begin
                    done <= 1'b1;
                    if (timed_out || diff > 11'sd256) begin
                        code     <= 8'd255;
                        ovf      <= 1'b1;
                        long_rst <= 1'b1;
                    end else begin
                        code     <= (diff < 0) ? 8'd0 : (diff > 11'sd255) ? 8'd255 : diff[7:0];
                        ovf      <= 1'b0;
                    end
                    unf   <= !timed_out && (cnt <= 9'(LATENCY + 3));
                    cnt   <= '0;
                    state <= S_IDLE;
                end
                default: state <= S_IDLE;
            endcase
        end
    end

    // Phase outputs: registered state decoded; RST_N low gives IDLE at once.
    assign ph_rst   = (state == S_IDLE) || (state == S_RESET) || (state == S_DONE);
    assign reset_last = 9'(long_rst ? RESET_LONG - 1 : RESET_SHORT - 1);
    assign ph_int   = (state != S_DEINT);
    assign ph_deint = (state == S_DEINT);
    assign busy     = (state != S_IDLE);
endmodule
