`timescale 1ns / 1ps

module encoder_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] f = 'x;
  logic [2:0]  c = 'x;
  logic [5:0]  dout;

  encoder dut (.clk(clk), .rst_n(rst_n), .f(f), .c(c), .dout(dout));

  always #10 clk = ~clk;

  int unknowns = 0;

  task automatic count_unknowns();
    for (int i = 0; i < 6; i++)
      if (dout[i] !== 1'b0 && dout[i] !== 1'b1) unknowns++;
  endtask

  initial begin
    // asserted between edges, with the inputs still unknown
    #3 rst_n = 1'b0;
    #1 count_unknowns();
    repeat (2) @(posedge clk);
    #1 count_unknowns();
    f = '0;
    c = '0;
    rst_n = 1'b1;

    // released, before the first valid conversion
    repeat (3) begin
      @(posedge clk);
      #1 count_unknowns();
    end

    // first valid inputs: code 20
    f = 16'hfffe;
    c = 3'b001;
    repeat (3) begin
      @(posedge clk);
      #1 count_unknowns();
    end
    if (dout !== 6'd20) unknowns++;

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
