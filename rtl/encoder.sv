`timescale 1ns / 1ps

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] f,
    input  logic [2:0]  c,
    output logic [5:0]  dout
);

  logic [15:0] fine;
  logic [2:0]  coarse;

  // the latches resolve after the rising edge and hold through the low phase
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine   <= '0;
      coarse <= '0;
    end else begin
      fine   <= f;
      coarse <= c;
    end
  end

  // circular code and its complement
  logic [31:0] ring;
  logic [31:0] smooth;

  assign ring = {~fine, fine};

  // bubble filter
  always_comb begin
    for (int k = 0; k < 32; k++) begin
      smooth[k] = (ring[(k + 31) % 32] & ring[k]) | (ring[k] & ring[(k + 1) % 32])
                | (ring[(k + 31) % 32] & ring[(k + 1) % 32]);
    end
  end

  // top of the window of ones
  logic [4:0] position;

  always_comb begin
    position = 5'd0;
    for (int k = 31; k >= 0; k--) begin
      if (smooth[(k + 31) % 32] && !smooth[k]) position = 5'(k + 3);
    end
  end

  // fold index from the coarse thermometer, aligned to the fine parity
  logic signed [3:0] count;
  logic signed [3:0] fold;
  logic signed [7:0] code;

  assign count = 4'(coarse[0]) + 4'(coarse[1]) + 4'(coarse[2]);
  assign fold  = (count[0] == position[4]) ? count : position[3] ? count - 4'sd1 : count + 4'sd1;
  assign code  = {fold, position[3:0]};

  // clamp over-range and under-range
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dout <= '0;
    else if (code < 0) dout <= 6'd0;
    else if (code > 63) dout <= 6'd63;
    else dout <= code[5:0];
  end

endmodule
