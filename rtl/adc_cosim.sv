// adc_cosim: the controller as ngspice's d_cosim sees it, one input vector and one output vector
// (signoff-notes: Icarus through d_cosim wants a single vector each way).
//   din  = {offset[6:0], comp, start, rst_n, clk}             (11 bits, din[0] = clk)
//   dout = {ph_rst_n, ph_int, ph_deint, busy, unf, ovf, done, code[7:0]}  (15 bits, dout[0] = code[0])
// ph_rst leaves inverted (ph_rst_n) and the bench inverts it back with an XSPICE inverter: before the
// Verilog has run (the operating point), d_cosim's outputs are all 0, and the inverter then holds the
// reset switch closed, as the controller does from power-up.
// Time unit and precision 1 ns (adc_ctrl.sv too): the shim lets ngspice step back by up to one
// Verilog tick without complaint, and with 1 ps ticks every sub-ns step-back of the analog solver
// was reported as a "time reversal" (docs/failures.md). The controller has no delays of its own.
`timescale 1ns / 1ns
module adc_cosim (
    input  logic [10:0] din,
    output logic [14:0] dout
);
    logic ph_rst;
    assign dout[14] = ~ph_rst;
    adc_ctrl u_ctrl (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .start   (din[2]),
        .comp    (din[3]),
        .offset  (din[10:4]),
        .ph_rst  (ph_rst),
        .ph_int  (dout[13]),
        .ph_deint(dout[12]),
        .busy    (dout[11]),
        .unf     (dout[10]),
        .ovf     (dout[9]),
        .done    (dout[8]),
        .code    (dout[7:0])
    );
endmodule
