`timescale 1ns / 1ps

// one vector each way, as d_cosim wants: din = {rst_n, clk, c, f}
module encoder_cosim (
    input  logic [20:0] din,
    output logic [5:0]  dout
);

  encoder core (
      .clk  (din[19]),
      .rst_n(din[20]),
      .f    (din[15:0]),
      .c    (din[18:16]),
      .dout (dout)
  );

endmodule
