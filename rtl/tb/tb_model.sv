// Self-checking testbench of the conversion controller, with the comparator tripped at the model's times.
`timescale 1ns / 1ps
module tb_model;
    localparam real TCLK = 250.0;
    localparam int SETTLE = 32;
    localparam int INT_CLOCKS = 256;
    localparam int MAX_CLOCKS = 400000;
    localparam real NEVER = 1.0e9;     // no trip in this conversion
    localparam int READY_SYNC = 2;     // clocks of RDY's synchroniser
    localparam int RESET_SYNC = 2;     // clocks of the reset synchroniser

    logic clk = 0, rst_n = 0, start = 0, comp = 0, ovl = 0;
    logic ready = 1, sum_high = 0;
    logic [5:0] gain = 6'd32;
    logic signed [6:0] offset = '0;
    logic ph_rst, ph_int, ph_deint, done, ovf, unf, busy;
    logic [5:0] gain_q;
    logic [7:0] code;

    adc_ctrl dut (.*);

    always #(TCLK / 2) clk = ~clk;

    // CHECKS
    int passed = 0, failed = 0;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin passed++; $display("PASS %s: %s", name, detail); end
        else    begin failed++; $display("FAIL %s: %s", name, detail); end
    endtask

    // COMPARATOR
    // Trips x clocks after PH_DEINT rises. Each drive carries the conversion it belongs to, so that a
    // trip left pending by RST_N never lands in a later conversion.
    real trip = NEVER;
    real trip_at;
    int  epoch = 0;
    int  owner;

    always @(posedge ph_deint) begin
        owner = epoch;
        trip_at = trip;
        if (trip_at < NEVER) begin
            #(trip_at * TCLK);
            if (owner == epoch && ph_deint) comp = 1'b1;
        end
    end

    always @(posedge ph_rst) comp = 1'b0;
    always @(negedge rst_n) epoch++;

    // READY HOLD
    // A conversion may leave its empty reset only once RDY has been high for READY_HOLD clocks behind
    // its synchroniser, and RST_N released for as long again behind the reset synchroniser. The hold
    // length comes from the case writer (+ready_hold).
    int  ready_hold;
    int  clock_index = 0;
    int  ready_edges = 0, release_edges = 0;
    bit  qualified = 0, qualified_prev = 0;

    always @(posedge clk) begin
        clock_index++;
        release_edges = rst_n ? release_edges + 1 : 0;
        ready_edges = (rst_n && ready) ? ready_edges + 1 : 0;
        qualified_prev = qualified;
        qualified = release_edges >= RESET_SYNC + READY_SYNC + ready_hold
                    && ready_edges >= READY_SYNC + ready_hold;
    end

    // EXPECTED CONVERSION
    // Set by the driver before the conversion starts, copied by the monitor when BUSY rises.
    string next_name;
    bit    next_abort;
    int    next_gain, next_n, next_code, next_empty;
    bit    next_ovf, next_unf, next_held;
    int    start_edges;

    // MONITOR
    // Samples every output 1 ns after each rising edge. A conversion's checks are made one clock after
    // BUSY falls, when the DONE pulse must have ended.
    string cur_name;
    bit    cur_abort, cur_held, recording = 0, finishing = 0;
    int    cur_gain, cur_n, cur_code, cur_empty;
    bit    cur_ovf, cur_unf;
    int    cur_start, cur_hold_end;
    byte   run_kind[0:15];
    int    run_len[0:15];
    int    runs, busy_clocks, gain_wrong, done_clocks, cur_idle_gap;
    int    idle_gap = 0, idle_wrong = 0, done_total = 0;
    bit    done_at_fall;
    logic [7:0] seen_code;
    logic  seen_ovf, seen_unf;
    logic  busy_prev = 0;

    function automatic byte phase_kind();
        case ({ph_rst, ph_int, ph_deint})
            3'b100:  return "R";
            3'b110:  return "S";
            3'b010:  return "I";
            3'b001:  return "D";
            default: return "?";
        endcase
    endfunction

    function automatic string runs_text();
        string s = "";
        for (int k = 0; k < runs; k++)
            s = {s, (k ? " " : ""), $sformatf("%s%0d", run_kind[k], run_len[k])};
        return s;
    endfunction

    task automatic finish_conversion();
        string expected, seen;
        int    busy_expected;
        int    empty;
        // The empty reset is counted from where the hold ran out, if that was after BUSY rose.
        empty = cur_empty + (cur_hold_end > cur_start ? cur_hold_end - cur_start : 0);
        expected = $sformatf("R%0d S%0d I%0d D%0d R1", empty, SETTLE, INT_CLOCKS, cur_n + 1);
        seen = runs_text();
        busy_expected = empty + SETTLE + INT_CLOCKS + cur_n + 2;
        if (cur_held)
            check({cur_name, ".start"}, cur_idle_gap == 1,
                  $sformatf("START held, %0d idle clock(s) before BUSY (1 expected)", cur_idle_gap));
        else
            check({cur_name, ".start"}, start_edges == 3,
                  $sformatf("BUSY after %0d rising edges of START (3 expected)", start_edges));
        check({cur_name, ".phases"}, seen == expected, $sformatf("%s (expected %s)", seen, expected));
        check({cur_name, ".busy"}, busy_clocks == busy_expected,
              $sformatf("BUSY %0d clocks (expected %0d)", busy_clocks, busy_expected));
        check({cur_name, ".gain_q"}, gain_wrong == 0,
              $sformatf("%0d clocks with GAIN_Q off the %0d latched at START", gain_wrong, cur_gain));
        check({cur_name, ".done"}, done_at_fall && done_clocks == 1,
              $sformatf("DONE %0d clock(s), high where BUSY fell %0b", done_clocks, done_at_fall));
        check({cur_name, ".result"}, seen_code === 8'(cur_code) && seen_ovf === cur_ovf && seen_unf === cur_unf,
              $sformatf("code %0d ovf %b unf %b (model: n %0d code %0d ovf %0b unf %0b)",
                        seen_code, seen_ovf, seen_unf, cur_n, cur_code, cur_ovf, cur_unf));
    endtask

    always @(posedge clk) begin : monitor
        byte kind;
        #1;
        if (done) done_total++;

        // End of the previous conversion
        if (finishing) begin
            finishing = 0;
            if (done) done_clocks++;
            if (!cur_abort) finish_conversion();
        end
        if (recording && !busy) begin
            recording = 0;
            finishing = 1;
            done_at_fall = done;
            if (done) done_clocks++;
            if (gain_q !== 6'(cur_gain)) gain_wrong++;
            seen_code = code;
            seen_ovf = ovf;
            seen_unf = unf;
        end

        // Start of a conversion
        if (busy && !busy_prev) begin
            recording = 1;
            cur_name = next_name;
            cur_abort = next_abort;
            cur_held = next_held;
            cur_gain = next_gain;
            cur_n = next_n;
            cur_code = next_code;
            cur_ovf = next_ovf;
            cur_unf = next_unf;
            cur_empty = next_empty;
            cur_idle_gap = idle_gap;
            cur_start = clock_index;
            cur_hold_end = qualified ? -1 : 1 << 30;
            runs = 0;
            busy_clocks = 0;
            gain_wrong = 0;
            done_clocks = 0;
            epoch++;
        end

        if (recording) begin
            kind = phase_kind();
            if (qualified && !qualified_prev && kind == "R" && runs <= 1) cur_hold_end = clock_index;
            busy_clocks++;
            if (done) done_clocks++;
            if (gain_q !== 6'(cur_gain)) gain_wrong++;
            if (runs > 0 && run_kind[runs - 1] == kind) run_len[runs - 1]++;
            else if (runs < 16) begin
                run_kind[runs] = kind;
                run_len[runs] = 1;
                runs++;
            end
        end else if (rst_n) begin
            if (!(ph_rst === 1'b1 && ph_int === 1'b0 && ph_deint === 1'b0 && busy === 1'b0)) idle_wrong++;
        end

        if (busy) idle_gap = 0;
        else idle_gap++;
        busy_prev = busy;
    end

    // DRIVER
    task automatic pulse_or_hold(input bit held_before, input bit hold);
        if (held_before) begin
            wait (busy);
        end else begin
            @(negedge clk) start = 1;
            start_edges = 0;
            while (!busy) begin
                @(posedge clk);
                #1 start_edges++;
            end
        end
        if (!hold) @(negedge clk) start = 0;
    endtask

    // SHI, OVL or RDY (low) pulsed for the given number of clocks, starting half a clock into the
    // given clock of a phase, counted from the edge that starts it.
    task automatic drive(input string signal, input bit level);
        if (signal == "shi") sum_high = level;
        else if (signal == "ovl") ovl = level;
        else if (signal == "rdy") ready = !level;
    endtask

    task automatic pulse_in_phase(input string signal, input string phase, input int clock, input int clocks);
        if (phase == "settle") @(posedge ph_int);
        else if (phase == "int") @(negedge ph_rst);
        else if (phase == "deint") @(posedge ph_deint);
        else if (phase != "busy") begin
            $display("ERROR unknown event phase %s", phase);
            $finish;
        end
        repeat (clock) @(posedge clk);
        @(negedge clk) drive(signal, 1);
        repeat (clocks) @(negedge clk);
        drive(signal, 0);
    endtask

    // The caller places RST_N 60 ns after a rising edge; it is held for three clocks.
    task automatic reset_pulse(input string name, input bit in_phase, input string phase);
        int done_before;
        check({name, ".reached"}, in_phase, $sformatf("RST_N asserted in %s", phase));
        done_before = done_total;
        rst_n = 0;
        #1 check({name, ".reset_outputs"},
                 ph_rst === 1'b1 && ph_int === 1'b0 && ph_deint === 1'b0 && busy === 1'b0 && done === 1'b0
                 && code === 8'd0 && ovf === 1'b0 && unf === 1'b0 && gain_q === 6'd32,
                 $sformatf("ph_rst %b ph_int %b ph_deint %b busy %b done %b code %0d ovf %b unf %b gain_q %0d",
                           ph_rst, ph_int, ph_deint, busy, done, code, ovf, unf, gain_q));
        repeat (3) @(posedge clk);
        #60 rst_n = 1;
        repeat (4) @(posedge clk);
        #2 check({name, ".no_done"}, done_total == done_before && !busy,
                 $sformatf("%0d DONE clocks after RST_N, busy %b", done_total - done_before, busy));
    endtask

    task automatic abort(input string name, input string phase, input int g, input int o, input real x);
        next_name = name;
        next_abort = 1;
        next_held = 0;
        next_gain = g;
        trip = x;
        @(negedge clk);
        gain = 6'(g);
        offset = 7'(o);
        if (phase == "idle") begin
            repeat (3) @(posedge clk);
            #60 reset_pulse(name, !busy && ph_rst && !ph_int, phase);
            return;
        end
        pulse_or_hold(0, 0);
        // Icarus compares a string with a literal of another length wrongly inside a case, hence the
        // chain of ifs.
        if (phase == "empty") begin
            repeat (3) @(posedge clk);
            #60 reset_pulse(name, busy && ph_rst && !ph_int, phase);
        end else if (phase == "settle") begin
            @(posedge ph_int);
            repeat (5) @(posedge clk);
            #60 reset_pulse(name, busy && ph_rst && ph_int, phase);
        end else if (phase == "int") begin
            @(negedge ph_rst);
            repeat (100) @(posedge clk);
            #60 reset_pulse(name, !ph_rst && ph_int, phase);
        end else if (phase == "deint") begin
            @(posedge ph_deint);
            repeat (5) @(posedge clk);
            #60 reset_pulse(name, ph_deint && !comp, phase);
        end else if (phase == "done") begin
            @(negedge ph_deint);
            #60 reset_pulse(name, busy && ph_rst && !ph_int && !done, phase);
        end else begin
            $display("ERROR unknown phase %s in case %s", phase, name);
            $finish;
        end
    endtask

    // CASES
    int    fd, fields, line_count = 0;
    string name, op;
    int    g, o, n, c, e, hold, change_after, new_gain, new_offset;
    string signal, phase;
    int    clock, clocks;
    int    ov, un;
    real   x;
    bit    held_before = 0;
    string case_file;

    initial begin
        if (!$value$plusargs("cases=%s", case_file)) case_file = "cases.txt";
        if (!$value$plusargs("ready_hold=%d", ready_hold)) begin
            $display("ERROR no +ready_hold");
            $finish;
        end
        fd = $fopen(case_file, "r");
        if (fd == 0) begin
            $display("ERROR cannot open %s", case_file);
            $finish;
        end

        #(3 * TCLK) rst_n = 1;

        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s %s %d %d %f %d %d %d %d %d %d %d %d %d %s %s %d %d\n",
                             name, op, g, o, x, n, c, ov, un, e, hold, change_after, new_gain, new_offset,
                             signal, phase, clock, clocks);
            if (fields != 18) begin
                $display("ERROR case file line %0d has %0d fields", line_count + 1, fields);
                $finish;
            end
            line_count++;

            if (op != "conv") begin
                abort(name, op, g, o, x);
                held_before = 0;
                continue;
            end

            if (!held_before) repeat (2) @(negedge clk);
            if (phase == "idle") begin
                if (signal != "none") begin
                    @(negedge clk) drive(signal, 1);
                    repeat (clocks) @(negedge clk);
                    drive(signal, 0);
                end
                repeat (clock) @(negedge clk);
            end
            next_name = name;
            next_abort = 0;
            next_held = held_before;
            next_gain = g;
            next_n = n;
            next_code = c;
            next_ovf = ov;
            next_unf = un;
            next_empty = e;
            trip = x;
            gain = 6'(g);
            offset = 7'(o);
            pulse_or_hold(held_before, hold);
            if (phase != "idle" && signal != "none")
                fork
                    pulse_in_phase(signal, phase, clock, clocks);
                join_none

            if (change_after >= 0) begin
                repeat (change_after) @(negedge clk);
                gain = 6'(new_gain);
                offset = 7'(new_offset);
            end

            @(negedge busy);
            @(negedge clk);
            held_before = hold;
        end
        $fclose(fd);

        repeat (3) @(posedge clk);
        #2;
        check("idle_phase_lines", idle_wrong == 0, $sformatf("%0d idle clocks off RESET-closed", idle_wrong));
        $display("%0d cases, %0d checks, %0d failed", line_count, passed + failed, failed);
        $finish;
    end

    // A bound by count
    initial begin
        repeat (MAX_CLOCKS) @(posedge clk);
        $display("ERROR bench did not finish within %0d clocks", MAX_CLOCKS);
        $finish;
    end
endmodule
