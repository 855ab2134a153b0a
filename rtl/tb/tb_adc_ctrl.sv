// RTL testbench of the conversion controller, with a behavioural comparator.
`timescale 1ns / 1ps
module tb_adc_ctrl;
    localparam real TCLK = 250.0;
    localparam int LATENCY = 1;
    localparam int SETTLE = 32;
    localparam int READY_HOLD = 192;

    logic clk = 0, rst_n = 0, start = 0, comp = 0, ovl = 0;
    logic ready = 1, sum_high = 0;
    logic [5:0] gain = 6'd32;
    logic signed [6:0] offset = 7'sd0;
    logic ph_rst, ph_int, ph_deint, done, ovf, unf, busy;
    logic [5:0] gain_q;
    logic [7:0] code;

    adc_ctrl #(.SETTLE_CLOCKS(SETTLE)) dut (.*);

    always #(TCLK / 2) clk = ~clk;

    int passed = 0, failed = 0;
    int settle_at;              // RESET clock at which the photodiode went to SUM (-1: never)
    bit pd_in_reset_empty;      // photodiode on SUM before the settling window
    real trip_clocks = 1.0e9;   // comparator trips this many clocks after DEINT starts
    bit  trip_at_start = 0;     // comparator already high when DEINT starts

    // BEHAVIOURAL COMPARATOR
    always @* begin
        if (trip_at_start) comp = 1'b1;
        else if (!ph_deint) comp = 1'b0;
    end
    always @(posedge ph_deint) begin
        if (!trip_at_start && trip_clocks < 1.0e8) begin
            #(trip_clocks * TCLK);
            if (ph_deint) comp = 1'b1;
        end
    end

    // PHASE LINE MONITOR
    // Every phase line must change only just after a rising clock edge or at RST_N.
    realtime last_edge = -1000.0;
    int phase_glitches = 0;
    always @(posedge clk) last_edge = $realtime;
    always @(ph_rst or ph_int or ph_deint)
        if (rst_n && $realtime > 0 && $realtime - last_edge > 2.0) phase_glitches++;

    // Photodiode steering against the phases
    int pd_wrong = 0;
    always @(posedge clk) begin
        #1;
        if (ph_deint && ph_int) pd_wrong++;
        if (!busy && ph_int) pd_wrong++;
        if (!ph_rst && !ph_deint && !ph_int) pd_wrong++;
    end

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin passed++; $display("PASS %s: %s", name, detail); end
        else    begin failed++; $display("FAIL %s: %s", name, detail); end
    endtask

    task automatic pulse_start;
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
    endtask

    // One conversion: the clocks of RESET, the clock the settling window began, and the result.
    task automatic convert(input real x, output int reset_clocks, output logic [7:0] c,
                           output logic o, output logic u);
        int n;
        settle_at = -1;
        pd_in_reset_empty = 0;
        trip_clocks = x;
        pulse_start();
        wait (busy);
        n = 0;
        while (ph_rst) begin
            @(posedge clk); #1; n++;
            if (ph_int && settle_at < 0) settle_at = n;
        end
        reset_clocks = n;
        wait (done);
        c = code; o = ovf; u = unf;
        @(negedge clk);
    endtask

    function automatic int expect_code(input real x, input int off);
        int n;
        n = $ceil(x) + LATENCY - off;
        return n < 0 ? 0 : n > 255 ? 255 : n;
    endfunction

    // Rising edges from now until INT starts (PH_RST falls)
    task automatic clocks_to_int(output int n);
        n = 0;
        do begin @(posedge clk); #1 n++; end while (ph_rst);
    endtask

    // Waits out the hold that follows RST_N, so that the next START converts at once.
    task automatic wait_ready_hold;
        repeat (READY_HOLD + 4) @(posedge clk);
    endtask

    // PULSED FLAGS
    // One conversion with SHI, OVL or RDY (low) pulsed in one phase: the pulse starts half a clock
    // into the given clock of the phase, counted from the edge that starts it, and lasts the given
    // number of clocks, so the synchroniser samples it on the edges clock + 1 to clock + clocks.
    localparam int PULSE_SHI = 0, PULSE_OVL = 1, PULSE_RDY = 2;
    localparam int IN_SETTLE = 0, IN_INT = 1, IN_DEINT = 2;

    task automatic drive(input int which, input bit level);
        if (which == PULSE_SHI) sum_high = level;
        else if (which == PULSE_OVL) ovl = level;
        else ready = !level;
    endtask

    task automatic pulse_case(input string name, input int which, input int phase, input int clock,
                              input int clocks, input bit flag_expected);
        int e;
        e = expect_code(50.4, 11);
        trip_clocks = 50.4;
        pulse_start();
        if (phase == IN_SETTLE) wait (ph_int);
        else if (phase == IN_INT) wait (!ph_rst);
        else wait (ph_deint);
        repeat (clock) @(posedge clk);
        @(negedge clk) drive(which, 1);
        repeat (clocks) @(negedge clk);
        drive(which, 0);
        wait (done);
        #1 if (flag_expected)
            check(name, code == 255 && ovf, $sformatf("code %0d ovf %0b (flag expected)", code, ovf));
        else
            check(name, code == e && !ovf, $sformatf("code %0d (expected %0d) ovf %0b", code, e, ovf));
        @(negedge clk);
    endtask

    int rc; logic [7:0] c; logic o, u;
    logic [7:0] c_first;
    int edges_to_busy;

    initial begin
        #(3 * TCLK) rst_n = 1;
        wait_ready_hold();

        // 1. Power-up: the first conversion gets the long reset, then the settling window.
        offset = 7'sd11;
        convert(128.0 + 10.3, rc, c, o, u);
        check("power_up_long_reset", rc == 64 + SETTLE, $sformatf("reset clocks %0d (%0d expected)", rc, 64 + SETTLE));
        check("settle_window", settle_at == 64, $sformatf("photodiode to SUM at RESET clock %0d (64 expected)", settle_at));
        check("normal_128", c == expect_code(138.3, 11) && !o && !u,
              $sformatf("code %0d (expected %0d) ovf %0b unf %0b", c, expect_code(138.3, 11), o, u));

        // 1b. Photodiode on VDUM in IDLE, DEINT and DONE; on SUM in INT.
        trip_clocks = 40.5;
        check("photodiode_off_sum_in_idle", !ph_int && ph_rst && !busy, $sformatf("ph_int %0b in IDLE", ph_int));
        pulse_start();
        wait (!ph_rst);
        #1 check("photodiode_at_sum_in_int", ph_int && !ph_deint, $sformatf("ph_int %0b ph_deint %0b in INT", ph_int, ph_deint));
        wait (ph_deint);
        #1 check("photodiode_off_sum_in_deint", !ph_int && !ph_rst, $sformatf("ph_int %0b ph_rst %0b in DEINT", ph_int, ph_rst));
        wait (done);
        #1 check("photodiode_off_sum_at_done", !ph_int && ph_rst, $sformatf("ph_int %0b ph_rst %0b after DONE", ph_int, ph_rst));
        @(negedge clk);

        // 2. Normal codes, short reset.
        for (int k = 0; k < 5; k++) begin
            real x; int e;
            x = (k * 51) + 10.6 + 0.13 * k;
            e = expect_code(x, 11);
            convert(x, rc, c, o, u);
            check($sformatf("normal_%0d", k), c == e && !o && rc == 8 + SETTLE && settle_at == 8,
                  $sformatf("x %.2f code %0d expected %0d ovf %0b reset %0d settle at %0d", x, c, e, o, rc, settle_at));
        end

        // 3. Full scale: N - OFFSET = 256 is the ideal value of 200 nA; it reads 255 without OVF.
        convert(256.0 + 11.0 - LATENCY - 0.5, rc, c, o, u);
        check("full_scale_no_ovf", c == 255 && !o, $sformatf("code %0d ovf %0b", c, o));

        // 4. Over range: N - OFFSET > 256 gives OVF, code 255, and a long reset next.
        convert(262.0 + 11.0, rc, c, o, u);
        check("ovf_over_range", c == 255 && o, $sformatf("code %0d ovf %0b", c, o));
        convert(100.2, rc, c, o, u);
        check("long_reset_after_ovf", rc == 64 + SETTLE && !o, $sformatf("reset clocks %0d ovf %0b", rc, o));

        // 5. Time-out: no trip within 320 clocks.
        convert(1.0e9, rc, c, o, u);
        check("timeout_ovf", c == 255 && o && !u, $sformatf("code %0d ovf %0b unf %0b", c, o, u));
        convert(50.5, rc, c, o, u);
        check("long_reset_after_timeout", rc == 64 + SETTLE && c == expect_code(50.5, 11),
              $sformatf("reset clocks %0d code %0d", rc, c));

        // 6. Under range: the comparator is already tripped, or trips within 3 clocks; UNF also
        //    sets the long reset.
        trip_at_start = 1;
        convert(0.0, rc, c, o, u);
        trip_at_start = 0;
        check("unf_at_start", u && c == 0 && !o, $sformatf("code %0d unf %0b", c, u));
        convert(2.7, rc, c, o, u);
        check("unf_within_3", u && rc == 64 + SETTLE, $sformatf("x 2.7 unf %0b code %0d reset clocks %0d", u, c, rc));
        convert(3.2, rc, c, o, u);
        check("long_reset_after_unf", !u && rc == 64 + SETTLE, $sformatf("x 3.2 unf %0b code %0d reset clocks %0d", u, c, rc));
        convert(3.2, rc, c, o, u);
        check("short_reset_after_clean", rc == 8 + SETTLE, $sformatf("reset clocks %0d", rc));

        // 7. Negative offset and the clamp at 0.
        offset = -7'sd5;
        convert(20.4, rc, c, o, u);
        check("negative_offset", c == expect_code(20.4, -5), $sformatf("code %0d expected %0d", c, expect_code(20.4, -5)));
        offset = 7'sd40;
        convert(12.2, rc, c, o, u);
        check("clamp_zero", c == 0 && !o, $sformatf("code %0d", c));
        offset = 7'sd11;

        // 8. START while BUSY is ignored: a pulse during INT changes nothing.
        trip_clocks = 80.4;
        pulse_start();
        wait (!ph_rst);
        repeat (20) @(negedge clk);
        start = 1; @(negedge clk) start = 0;
        wait (done);
        c_first = code;
        repeat (3) @(negedge clk);
        check("start_while_busy", c_first == expect_code(80.4, 11) && !busy,
              $sformatf("code %0d, busy after done %0b", c_first, busy));

        // 9. GAIN and OFFSET written during BUSY: the conversion keeps the values latched at START.
        gain = 6'd17;
        trip_clocks = 70.2;
        pulse_start();
        wait (!ph_rst);
        repeat (30) @(negedge clk);
        offset = -7'sd20;
        gain = 6'd50;
        #1 check("gain_latched", gain_q == 6'd17, $sformatf("gain_q %0d during INT after a write of 50", gain_q));
        wait (done);
        #1 check("offset_latched", code == expect_code(70.2, 11), $sformatf("code %0d expected %0d", code, expect_code(70.2, 11)));
        @(negedge clk);
        convert(70.2, rc, c, o, u);
        check("new_values_at_next_start", gain_q == 6'd50 && c == expect_code(70.2, -20),
              $sformatf("gain_q %0d code %0d expected %0d", gain_q, c, expect_code(70.2, -20)));
        offset = 7'sd11;
        gain = 6'd32;

        // 10. START is synchronised: taken two clocks after it is first sampled.
        @(negedge clk) start = 1;
        edges_to_busy = 0;
        while (!busy) begin @(posedge clk); #1; edges_to_busy++; end
        @(negedge clk) start = 0;
        check("start_synchronised", edges_to_busy == 3, $sformatf("busy after %0d edges (3 expected)", edges_to_busy));
        wait (done); @(negedge clk);

        // 11. RST_N in the middle of integration: the outputs go to IDLE at once, and the next
        //     conversion has the long reset and a right code.
        trip_clocks = 60.3;
        pulse_start();
        wait (!ph_rst);
        repeat (200) @(negedge clk);
        #30 rst_n = 0;
        #1 check("rst_n_async", ph_rst && !ph_int && !ph_deint && !busy,
                 $sformatf("ph_rst %0b ph_int %0b busy %0b", ph_rst, ph_int, busy));
        #(2 * TCLK) rst_n = 1;
        wait_ready_hold();
        convert(60.3, rc, c, o, u);
        check("long_reset_after_rst_n", rc == 64 + SETTLE && c == expect_code(60.3, 11),
              $sformatf("reset clocks %0d code %0d", rc, c));

        // 12. START held high converts back to back with short resets.
        trip_clocks = 30.5;
        @(negedge clk) start = 1;
        wait (done); @(negedge clk);
        rc = 0;
        while (ph_rst) begin @(posedge clk); #1; rc++; end
        start = 0;
        wait (done);
        check("back_to_back", rc == 1 + 8 + SETTLE && code == expect_code(30.5, 11),
              $sformatf("clocks from done to INT %0d, code %0d", rc, code));
        @(negedge clk);

        // 13. The SUM clamp: seen in IDLE it changes nothing; seen in the settling window it flags the
        //     conversion (OVF, code 255) and the next reset is long.
        trip_clocks = 50.4;
        @(negedge clk) ovl = 1;
        repeat (4) @(negedge clk);
        ovl = 0;
        convert(50.4, rc, c, o, u);
        check("clamp_in_idle_ignored", c == expect_code(50.4, 11) && !o, $sformatf("code %0d ovf %0b", c, o));
        trip_clocks = 50.4;
        pulse_start();
        wait (ph_int);
        repeat (3) @(negedge clk);
        ovl = 1;
        repeat (4) @(negedge clk);
        ovl = 0;
        wait (done);
        #1 check("clamp_in_settling_flagged", code == 255 && ovf, $sformatf("code %0d ovf %0b", code, ovf));
        @(negedge clk);
        convert(50.4, rc, c, o, u);
        check("long_reset_after_clamp", rc == 64 + SETTLE && c == expect_code(50.4, 11) && !o,
              $sformatf("reset clocks %0d code %0d ovf %0b", rc, c, o));

        // 14. The SUM clamp only in the last clock, and only in the last two clocks, of INT: the
        //     synchronisers report it after ph_int has dropped, and it still flags the conversion.
        for (int last = 1; last <= 2; last++) begin
            trip_clocks = 50.4;
            pulse_start();
            wait (!ph_rst);
            repeat (256 - last) @(posedge clk);
            @(negedge clk) ovl = 1;
            repeat (last) @(negedge clk);
            ovl = 0;
            wait (done);
            #1 check($sformatf("clamp_in_last_%0d_of_int_flagged", last), code == 255 && ovf,
                     $sformatf("code %0d ovf %0b", code, ovf));
            @(negedge clk);
        end
        convert(50.4, rc, c, o, u);
        check("long_reset_after_late_clamp", rc == 64 + SETTLE && c == expect_code(50.4, 11) && !o,
              $sformatf("reset clocks %0d code %0d ovf %0b", rc, c, o));

        // 15. SUM displaced from VCM: ignored in IDLE and in the empty reset.
        @(negedge clk) sum_high = 1;
        repeat (6) @(negedge clk);
        sum_high = 0;
        convert(50.4, rc, c, o, u);
        check("sum_high_in_idle_ignored", c == expect_code(50.4, 11) && !o, $sformatf("code %0d ovf %0b", c, o));
        trip_clocks = 50.4;
        pulse_start();
        wait (busy);
        repeat (3) @(negedge clk);
        sum_high = 1;
        repeat (3) @(negedge clk);
        sum_high = 0;
        wait (done);
        #1 check("sum_high_in_empty_reset_ignored", code == expect_code(50.4, 11) && !ovf,
                 $sformatf("code %0d ovf %0b", code, ovf));
        @(negedge clk);

        // 15b. SUM displaced is judged through the settling window up to the edge that starts INT, and
        //      on the last edge of INT and the edge that starts DEINT.
        pulse_case("sum_high_in_middle_of_settling_flagged", PULSE_SHI, IN_SETTLE, 5, 20, 1);
        pulse_case("sum_high_two_edges_before_int_flagged", PULSE_SHI, IN_SETTLE, SETTLE - 3, 1, 1);
        pulse_case("sum_high_in_first_clock_of_settling_flagged", PULSE_SHI, IN_SETTLE, 0, 1, 1);
        pulse_case("sum_high_at_last_edge_of_settling_flagged", PULSE_SHI, IN_SETTLE, SETTLE - 2, 1, 1);
        pulse_case("sum_high_at_start_of_int_flagged", PULSE_SHI, IN_SETTLE, SETTLE - 1, 1, 1);
        pulse_case("sum_high_in_first_clock_of_int_ignored", PULSE_SHI, IN_INT, 0, 1, 0);
        pulse_case("sum_high_in_middle_of_int_ignored", PULSE_SHI, IN_INT, 50, 150, 0);
        pulse_case("sum_high_through_int_ignored", PULSE_SHI, IN_INT, 1, 252, 0);
        pulse_case("sum_high_two_edges_before_deint_ignored", PULSE_SHI, IN_INT, 253, 1, 0);
        pulse_case("sum_high_in_last_but_one_clock_of_int_flagged", PULSE_SHI, IN_INT, 254, 1, 1);
        pulse_case("sum_high_in_last_clock_of_int_flagged", PULSE_SHI, IN_INT, 255, 1, 1);
        pulse_case("sum_high_in_first_clock_of_deint_ignored", PULSE_SHI, IN_DEINT, 0, 1, 0);
        pulse_case("sum_high_in_deint_after_second_clock_ignored", PULSE_SHI, IN_DEINT, 2, 50, 0);

        // 15c. The clamp counts anywhere from the settling window to DONE.
        pulse_case("clamp_at_start_of_settling_flagged", PULSE_OVL, IN_SETTLE, 0, 1, 1);
        pulse_case("clamp_in_middle_of_int_flagged", PULSE_OVL, IN_INT, 120, 1, 1);
        pulse_case("clamp_in_middle_of_deint_flagged", PULSE_OVL, IN_DEINT, 25, 1, 1);
        pulse_case("clamp_at_trip_flagged", PULSE_OVL, IN_DEINT, 50, 1, 1);

        // 15d. A DEINT of one clock (comparator already tripped) still reports the clamp in the last
        //      clock of INT, in DONE.
        trip_at_start = 1;
        pulse_start();
        wait (!ph_rst);
        repeat (255) @(posedge clk);
        @(negedge clk) ovl = 1;
        @(negedge clk) ovl = 0;
        wait (done);
        trip_at_start = 0;
        #1 check("clamp_in_last_clock_of_int_one_clock_deint_flagged", code == 255 && ovf && unf,
                 $sformatf("code %0d ovf %0b unf %0b", code, ovf, unf));
        @(negedge clk);

        // 16. Reference not ready: a START is taken (BUSY) but the conversion waits in the empty
        //     reset, with the photodiode parked, until READY has held READY_HOLD clocks.
        ready = 0;
        @(negedge clk) rst_n = 0;
        @(negedge clk) rst_n = 1;
        repeat (4) @(posedge clk);
        trip_clocks = 70.2;
        pulse_start();
        repeat (300) @(posedge clk);
        #1 check("held_until_ready", busy && ph_rst && !ph_int && !ph_deint,
                 $sformatf("busy %0b ph_rst %0b ph_int %0b after 300 clocks without READY", busy, ph_rst, ph_int));
        @(negedge clk) ready = 1;
        clocks_to_int(rc);
        wait (done);
        #1 check("converts_after_ready", rc == 2 + READY_HOLD + 64 + SETTLE && code == expect_code(70.2, 11) && !ovf,
                 $sformatf("clocks from READY to INT %0d (%0d expected), code %0d ovf %0b",
                           rc, 2 + READY_HOLD + 64 + SETTLE, code, ovf));
        @(negedge clk);

        // 17. READY lost during INT flags the conversion; a short drop restarts the hold.
        trip_clocks = 70.2;
        pulse_start();
        wait (!ph_rst);
        repeat (100) @(negedge clk);
        ready = 0;
        repeat (2) @(negedge clk);
        ready = 1;
        wait (done);
        #1 check("ready_lost_in_int_flagged", code == 255 && ovf, $sformatf("code %0d ovf %0b", code, ovf));
        @(negedge clk);
        convert(70.2, rc, c, o, u);
        check("hold_again_after_ready_drop", rc >= 64 + SETTLE && c == expect_code(70.2, 11) && !o,
              $sformatf("reset clocks %0d code %0d ovf %0b", rc, c, o));

        // 18. RST_N restarts the hold: a START just after it is taken, and INT starts once READY has
        //     held READY_HOLD clocks behind the reset and READY synchronisers (2 clocks each).
        trip_clocks = 60.3;
        @(negedge clk) rst_n = 0;
        @(negedge clk) rst_n = 1;
        fork
            clocks_to_int(rc);
            begin
                repeat (2) @(posedge clk);
                pulse_start();
                repeat (150) @(posedge clk);
                #1 check("held_after_rst_n", busy && ph_rst && !ph_int,
                         $sformatf("busy %0b ph_rst %0b ph_int %0b 150 clocks after START", busy, ph_rst, ph_int));
            end
        join
        wait (done);
        #1 check("hold_after_rst_n", rc == 4 + READY_HOLD + 64 + SETTLE && code == expect_code(60.3, 11) && !ovf,
                 $sformatf("clocks from RST_N to INT %0d (%0d expected), code %0d ovf %0b",
                           rc, 4 + READY_HOLD + 64 + SETTLE, code, ovf));
        @(negedge clk);

        // 19. READY falling between conversions restarts the hold: the next START waits it.
        trip_clocks = 60.3;
        @(negedge clk) ready = 0;
        repeat (2) @(negedge clk);
        ready = 1;
        fork
            clocks_to_int(rc);
            pulse_start();
        join
        wait (done);
        #1 check("hold_after_ready_drop_in_idle", rc == 2 + READY_HOLD + 8 + SETTLE && code == expect_code(60.3, 11) && !ovf,
                 $sformatf("clocks from READY to INT %0d (%0d expected), code %0d ovf %0b",
                           rc, 2 + READY_HOLD + 8 + SETTLE, code, ovf));
        @(negedge clk);

        // 20. READY low in the settling window parks the photodiode again, in the empty reset, until
        //     the hold has run out; the conversion then reads right.
        trip_clocks = 60.3;
        pulse_start();
        wait (ph_int);
        repeat (10) @(negedge clk);
        ready = 0;
        repeat (3) @(posedge clk);
        #1 check("ready_low_in_settling_parks", busy && ph_rst && !ph_int,
                 $sformatf("busy %0b ph_rst %0b ph_int %0b", busy, ph_rst, ph_int));
        @(negedge clk) ready = 1;
        clocks_to_int(rc);
        wait (done);
        #1 check("converts_after_ready_low_in_settling",
                 rc == 2 + READY_HOLD + 8 + SETTLE && code == expect_code(60.3, 11) && !ovf,
                 $sformatf("clocks from READY to INT %0d (%0d expected), code %0d ovf %0b",
                           rc, 2 + READY_HOLD + 8 + SETTLE, code, ovf));
        @(negedge clk);

        // 21. READY lost in DEINT, and lost as the comparator trips, flags the conversion.
        pulse_case("ready_lost_in_deint_flagged", PULSE_RDY, IN_DEINT, 20, 2, 1);
        wait_ready_hold();
        trip_clocks = 50.4;
        pulse_start();
        wait (comp);
        ready = 0;
        repeat (2) @(negedge clk);
        ready = 1;
        wait (done);
        #1 check("ready_lost_at_trip_flagged", code == 255 && ovf, $sformatf("code %0d ovf %0b", code, ovf));
        @(negedge clk);
        wait_ready_hold();
        convert(50.4, rc, c, o, u);
        check("long_reset_after_ready_lost", rc == 64 + SETTLE && c == expect_code(50.4, 11) && !o,
              $sformatf("reset clocks %0d code %0d ovf %0b", rc, c, o));

        check("phase_lines_from_flops", phase_glitches == 0, $sformatf("%0d phase-line changes away from a clock edge", phase_glitches));
        check("photodiode_steering", pd_wrong == 0, $sformatf("%0d clocks with the photodiode steered against the phase", pd_wrong));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // A bound by count: the bench stops itself after 100,000 clocks.
    initial begin
        repeat (100000) @(posedge clk);
        $display("FAIL bench did not finish within 100000 clocks");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end
endmodule
