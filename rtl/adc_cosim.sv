// The controller as ngspice's d_cosim sees it, one input vector and one output vector.
`timescale 1ns / 1ps
module adc_cosim (
    input  logic [19:0] din,   // {sum_high, ready, ovl, gain[5:0], offset[6:0], comp, start, rst_n, clk}
    output logic [20:0] dout   // {gain_q[5:0], ph_rst_n, ph_int, ph_deint, busy, unf, ovf, done, code[7:0]}
);
    // PH_RST leaves inverted and the bench inverts it back: before the Verilog has run (the operating
    // point) d_cosim's outputs are all 0, and the reset switch is then closed, as after power-up.
    logic ph_rst;
    assign dout[14] = ~ph_rst;

    // The precision is 1 ps: the shim runs the Verilog in ticks of the finest precision, so an input
    // that comes after a clock edge is never taken by it.
    adc_ctrl u_ctrl (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .start   (din[2]),
        .comp    (din[3]),
        .offset  (din[10:4]),
        .gain    (din[16:11]),
        .ovl     (din[17]),
        .ready   (din[18]),
        .sum_high(din[19]),
        .ph_rst  (ph_rst),
        .ph_int  (dout[13]),
        .ph_deint(dout[12]),
        .busy    (dout[11]),
        .unf     (dout[10]),
        .ovf     (dout[9]),
        .done    (dout[8]),
        .code    (dout[7:0]),
        .gain_q  (dout[20:15])
    );
endmodule
