// Conversion controller of the unattended-rssi-adc dual-slope ADC.
`timescale 1ns / 1ns
module adc_ctrl #(
    parameter int RESET_SHORT   = 8,
    parameter int RESET_LONG    = 64,
    parameter int SETTLE_CLOCKS = 32,
    parameter int INT_CLOCKS    = 256,
    parameter int DEINT_MAX     = 320,
    parameter int READY_HOLD    = 192
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              comp,      // OUT above SUM plus the pedestal, asynchronous
    input  logic              ovl,       // SUM clamp conducting, asynchronous
    input  logic              sum_high,  // SUM above VCM by the detector's pedestal, asynchronous
    input  logic              ready,     // reference up (start-up detector), asynchronous
    input  logic [5:0]        gain,
    input  logic signed [6:0] offset,    // two's complement
    output logic              ph_rst,    // reset switch closed
    output logic              ph_int,    // photodiode steered to SUM
    output logic              ph_deint,  // reference steered to SUM
    output logic [5:0]        gain_q,    // to the reference array
    output logic [7:0]        code,
    output logic              done,      // one-clock pulse with each new code
    output logic              ovf,
    output logic              unf,
    output logic              busy
);
    localparam int LATENCY = 1;

    typedef enum logic [2:0] {S_IDLE, S_RESET, S_INT, S_DEINT, S_DONE} state_t;
    state_t state, state_next;

    logic [8:0] cnt, cnt_next;
    logic       long_rst;
    logic       timed_out;
    logic       comp_s1, comp_s2;
    logic       start_s1, start_s2;
    logic       ovl_s1, ovl_s2;
    logic       high_s1, high_s2;
    logic       ready_s1, ready_s2;
    logic       overload;   // over-range seen earlier in this conversion
    logic       overload_now;
    logic       flagged;
    logic       sum_judged;
    logic [8:0] ready_cnt;  // clocks since RDY rose or RST_N was released, up to READY_HOLD
    logic       ref_ok;
    logic signed [6:0] offset_q;
    logic [8:0] empty_last;
    logic [8:0] reset_last;

    assign empty_last = 9'(long_rst ? RESET_LONG - 1 : RESET_SHORT - 1);
    assign reset_last = empty_last + 9'(SETTLE_CLOCKS);

    // RESET SYNCHRONISER
    // RST_N clears every register at once but is released through two flops, so that all of them
    // leave reset on the same clock edge.
    logic reset_s1, reset_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_s1 <= 1'b0;
            reset_n  <= 1'b0;
        end else begin
            reset_s1 <= 1'b1;
            reset_n  <= reset_s1;
        end
    end

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            comp_s1  <= 1'b0;
            comp_s2  <= 1'b0;
            start_s1 <= 1'b0;
            start_s2 <= 1'b0;
            ovl_s1   <= 1'b0;
            ovl_s2   <= 1'b0;
            high_s1  <= 1'b0;
            high_s2  <= 1'b0;
            ready_s1 <= 1'b0;
            ready_s2 <= 1'b0;
        end else begin
            comp_s1  <= comp;
            comp_s2  <= comp_s1;
            start_s1 <= start;
            start_s2 <= start_s1;
            ovl_s1   <= ovl;
            ovl_s2   <= ovl_s1;
            high_s1  <= sum_high;
            high_s2  <= high_s1;
            ready_s1 <= ready;
            ready_s2 <= ready_s1;
        end
    end

    // REFERENCE READY
    // The reference settles with a time constant of about 16 us once the start-up boost lets go, so
    // RDY must have held for READY_HOLD clocks before a conversion may leave the empty reset. RST_N
    // clears the synchroniser and the count as a fall of RDY would, so that a host can requalify the part.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) ready_cnt <= '0;
        else if (!ready_s2) ready_cnt <= '0;
        else if (!ref_ok) ready_cnt <= ready_cnt + 9'd1;
    end
    assign ref_ok = ready_s2 && ready_cnt == 9'(READY_HOLD);

    // NEXT STATE
    always_comb begin
        state_next = state;
        cnt_next   = cnt + 9'd1;
        case (state)
            S_IDLE: begin
                cnt_next = '0;
                if (start_s2) state_next = S_RESET;
            end
            S_RESET:
                if (!ref_ok) begin
                    cnt_next = '0;
                end else if (cnt == reset_last) begin
                    cnt_next   = '0;
                    state_next = S_INT;
                end
            S_INT:
                if (cnt == 9'(INT_CLOCKS - 1)) begin
                    cnt_next   = '0;
                    state_next = S_DEINT;
                end
            S_DEINT:
                if (comp_s2 || cnt == 9'(DEINT_MAX)) begin
                    cnt_next   = cnt;
                    state_next = S_DONE;
                end
            S_DONE: begin
                cnt_next   = '0;
                state_next = S_IDLE;
            end
            default: begin
                cnt_next   = '0;
                state_next = S_IDLE;
            end
        endcase
    end

    // Result of the count, used only in DONE.
    logic signed [10:0] diff;
    assign diff = $signed({2'b00, cnt}) - $signed({{4{offset_q[6]}}, offset_q});

    // OVER-RANGE
    // SUM displaced counts where charge is gained or lost: through the settling window, where the
    // photodiode's capacitance takes SUM's level, and at the end of INT. It does not count in the middle
    // of INT or in DEINT, because there SUM rides about 10 mV above VCM at full scale and a supply step
    // moves it by tens of mV while the charge is conserved. A burst in the settling window must be seen
    // while SUM is high, because SUM undershoots VCM as it recovers. high_s2 lags SHI by two edges:
    // through the window it holds SHI from the last edge of the empty reset on, in the first two clocks
    // of INT SHI from the last edge of the window and the edge that starts INT, and in the first two
    // clocks of DEINT SHI from the last edge of INT and the edge that starts DEINT (in DONE with cnt 0
    // when DEINT lasted one clock).
    assign sum_judged = (state == S_RESET && ph_int)
                     || ((state == S_INT || state == S_DEINT) && cnt <= 9'd1)
                     || (state == S_DONE && cnt == '0);

    // The clamp and a lost reference count from the settling window to DONE, DONE included, so that an
    // event the synchronisers report after the trip still reaches the result.
    always_comb begin
        overload_now = sum_judged && high_s2;
        if ((ph_int || state == S_DEINT || state == S_DONE) && ovl_s2) overload_now = 1'b1;
        if ((state == S_INT || state == S_DEINT || state == S_DONE) && !ref_ok) overload_now = 1'b1;
    end
    assign flagged = overload || overload_now;

    // SEQUENCER AND RESULT
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= S_IDLE;
            cnt       <= '0;
            long_rst  <= 1'b1;
            timed_out <= 1'b0;
            overload  <= 1'b0;
            gain_q    <= 6'd32;
            offset_q  <= '0;
            code      <= '0;
            done      <= 1'b0;
            ovf       <= 1'b0;
            unf       <= 1'b0;
        end else begin
            state <= state_next;
            cnt   <= cnt_next;
            done  <= 1'b0;
            if (state == S_IDLE && start_s2) begin
                gain_q   <= gain;
                offset_q <= offset;
                overload <= 1'b0;
            end
            if (overload_now) overload <= 1'b1;
            if (state == S_RESET && state_next == S_INT) long_rst <= 1'b0;
            if (state == S_DEINT) timed_out <= !comp_s2 && cnt == 9'(DEINT_MAX);
            if (state == S_DONE) begin
                done <= 1'b1;
                if (timed_out || flagged || diff > 11'sd256) begin
                    code <= 8'd255;
                    ovf  <= 1'b1;
                end else begin
                    code <= (diff < 0) ? 8'd0 : (diff > 11'sd255) ? 8'd255 : diff[7:0];
                    ovf  <= 1'b0;
                end
                unf <= !timed_out && (cnt <= 9'(LATENCY + 3));
                if (timed_out || flagged || diff > 11'sd256 || cnt <= 9'(LATENCY + 3)) long_rst <= 1'b1;
            end
        end
    end

    // PHASE LINES
    // Registered from the next state so that no decode glitch reaches a switch. The photodiode is
    // on SUM only where the OTA bounds SUM: the last SETTLE_CLOCKS of RESET and INT.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ph_rst   <= 1'b1;
            ph_int   <= 1'b0;
            ph_deint <= 1'b0;
        end else begin
            ph_rst   <= state_next == S_IDLE || state_next == S_RESET || state_next == S_DONE;
            ph_int   <= state_next == S_INT || (state_next == S_RESET && cnt_next > empty_last);
            ph_deint <= state_next == S_DEINT;
        end
    end

    assign busy = state != S_IDLE;
endmodule
