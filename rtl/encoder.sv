`timescale 1ns / 1ps

module encoder #(
    parameter int READY_CLOCKS = 38
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [15:0] f,
    input  logic [2:0]  c,
    output logic [5:0]  dout,
    output logic        ovr,
    output logic        ready
);

  // The first gated edge after wake-up registers a code decoded from the samples held through power-down,
  // so DOUT is right from the second one on.
  if (READY_CLOCKS < 2) begin : ready_clocks_check
    $error("READY_CLOCKS must be at least 2");
  end

  // power-down synchroniser, on the free-running clock
  logic pd_meta;
  logic pd_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_meta <= 1'b0;
      pd_sync <= 1'b0;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end
  end

  // everything else stops in power-down and is cleared by it
  logic gclk;
  logic clear_n;

  clock_gate gate (.clk(clk), .enable(!pd_sync), .gclk(gclk));
  assign clear_n = rst_n && !pd_sync;

  // wake-up count
  localparam int COUNT_BITS = $clog2(READY_CLOCKS + 1);
  logic [COUNT_BITS-1:0] count_up;

  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      count_up <= '0;
      ready    <= 1'b0;
    end else if (!ready) begin
      count_up <= count_up + 1'b1;
      ready    <= (count_up == COUNT_BITS'(READY_CLOCKS - 1));
    end
  end

  logic [15:0] fine;
  logic [2:0]  coarse;

  // the latches resolve after the rising edge and hold through the low phase
  always_ff @(negedge gclk or negedge rst_n) begin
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
  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      dout <= '0;
      ovr  <= 1'b0;
    end else begin
      ovr <= (code < 0) || (code > 63);
      if (code < 0) dout <= 6'd0;
      else if (code > 63) dout <= 6'd63;
      else dout <= code[5:0];
    end
  end

endmodule

// latch-based gate, open while the clock is low, so that gclk never glitches
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
  // the kit's integrated gate, the same latch and AND in one cell with no clock skew between them
  sky130_fd_sc_hd__dlclkp_1 latch_and (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gclk = clk && enable_latched;
`endif

endmodule
