// Reset test of the conversion controller: no output may be unknown once RST_N has been asserted.
`timescale 1ns / 1ps
module tb_reset;
    localparam real TCLK = 250.0;

    logic clk = 0, rst_n = 1, start = 0, comp = 0, ovl = 0;
    logic ready = 1, sum_high = 0;
    logic [5:0] gain = 6'd45;
    logic signed [6:0] offset = -7'sd3;
    logic ph_rst, ph_int, ph_deint, done, ovf, unf, busy;
    logic [5:0] gain_q;
    logic [7:0] code;

    adc_ctrl dut (.*);

    always #(TCLK / 2) clk = ~clk;

    int samples = 0, unknown = 0;
    int clocks;

    // Every output port, X or Z in any bit
    task automatic sample(input string at, input bit count);
        int bad = 0;
        string which = "";
        if ($isunknown(ph_rst))   begin bad++; which = {which, $sformatf(" ph_rst=%b", ph_rst)}; end
        if ($isunknown(ph_int))   begin bad++; which = {which, $sformatf(" ph_int=%b", ph_int)}; end
        if ($isunknown(ph_deint)) begin bad++; which = {which, $sformatf(" ph_deint=%b", ph_deint)}; end
        if ($isunknown(gain_q))   begin bad++; which = {which, $sformatf(" gain_q=%b", gain_q)}; end
        if ($isunknown(code))     begin bad++; which = {which, $sformatf(" code=%b", code)}; end
        if ($isunknown(done))     begin bad++; which = {which, $sformatf(" done=%b", done)}; end
        if ($isunknown(ovf))      begin bad++; which = {which, $sformatf(" ovf=%b", ovf)}; end
        if ($isunknown(unf))      begin bad++; which = {which, $sformatf(" unf=%b", unf)}; end
        if ($isunknown(busy))     begin bad++; which = {which, $sformatf(" busy=%b", busy)}; end
        if (!count) begin
            $display("before RST_N: %0d of 9 outputs unknown", bad);
            return;
        end
        samples++;
        unknown += bad;
        if (bad) $display("UNKNOWN %s:%s", at, which);
    endtask

    initial begin
        // Power-up before RST_N: the flops are still unknown
        #10 sample("power-up", 0);

        // Asynchronous reset, before any clock edge
        #10 rst_n = 0;
        #1 sample("RST_N asserted, no clock edge yet", 1);

        // Held in reset with the clock running
        for (int k = 1; k <= 6; k++) begin
            @(negedge clk) sample($sformatf("RST_N held, clock %0d", k), 1);
        end

        // Released, START low
        @(posedge clk) #60 rst_n = 1;
        #1 sample("RST_N released", 1);
        for (int k = 1; k <= 10; k++) begin
            @(negedge clk) sample($sformatf("released, idle clock %0d", k), 1);
        end

        // A whole conversion after the reset, the comparator tripping 100.3 clocks into DEINT
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        fork
            begin
                @(posedge ph_deint);
                #(100.3 * TCLK) comp = 1;
                @(posedge ph_rst) comp = 0;
            end
            begin
                clocks = 0;
                do begin
                    @(negedge clk) sample($sformatf("conversion, clock %0d", ++clocks), 1);
                end while (!done && clocks < 2200);
                repeat (3) @(negedge clk) sample($sformatf("conversion, clock %0d", ++clocks), 1);
            end
        join

        // RST_N again in the middle of integration
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        @(negedge ph_rst);
        repeat (50) @(posedge clk);
        #60 rst_n = 0;
        #1 sample("RST_N in INT", 1);
        repeat (2) @(negedge clk) sample("RST_N held after INT", 1);
        @(posedge clk) #60 rst_n = 1;
        for (int k = 1; k <= 4; k++) begin
            @(negedge clk) sample($sformatf("released after INT, clock %0d", k), 1);
        end

        $display("%0d samples, %0d unknown outputs", samples, unknown);
        $finish;
    end
endmodule
