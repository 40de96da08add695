`timescale 1ns / 1ps

// one vector each way, as d_cosim wants: din = {pd, rst_n, clk, c, f}, dout = {ready, ovr, code}
module encoder_cosim (
    input  logic [21:0] din,
    output logic [7:0]  dout
);

  encoder core (
      .clk  (din[19]),
      .rst_n(din[20]),
      .pd   (din[21]),
      .f    (din[15:0]),
      .c    (din[18:16]),
      .dout (dout[5:0]),
      .ovr  (dout[6]),
      .ready(dout[7])
  );

endmodule
