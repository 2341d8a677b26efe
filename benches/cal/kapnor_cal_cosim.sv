`timescale 1ns / 1ps

// kapnor_cal as ngspice's d_cosim sees it: one input vector and one output vector, each
// listed most significant bit first in the deck's A-device
module kapnor_cal_cosim (
    input  logic [14:0] in,   // clk, if_clk, rst_n, cal, auto, pd, tx_blank, ready, pins[6:0]
    output logic [10:0] out   // code[6:0], osc_en, busy, done, status
);

  kapnor_cal cal_logic (
      .clk(in[14]), .if_clk(in[13]), .rst_n(in[12]), .cal(in[11]), .auto(in[10]), .pd(in[9]),
      .tx_blank(in[8]), .ready(in[7]), .pins(in[6:0]),
      .code(out[10:4]), .osc_en(out[3]), .busy(out[2]), .done(out[1]), .status(out[0]));

endmodule
