`timescale 1ns / 1ps

module encoder_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'bx;
  logic [15:0] f = 'x;
  logic [2:0]  c = 'x;
  logic [5:0]  dout;
  logic        ovr;
  logic        ready;

  encoder dut (.clk(clk), .rst_n(rst_n), .pd(pd), .f(f), .c(c), .dout(dout), .ovr(ovr), .ready(ready));

  always #10 clk = ~clk;

  int unknowns = 0;
  int last_edge;

  task automatic count_unknowns();
    for (int i = 0; i < 6; i++)
      if (dout[i] !== 1'b0 && dout[i] !== 1'b1) unknowns++;
    if (ovr !== 1'b0 && ovr !== 1'b1) unknowns++;
    if (ready !== 1'b0 && ready !== 1'b1) unknowns++;
  endtask

  initial begin
    // asserted between edges, with the inputs still unknown
    #3 rst_n = 1'b0;
    #1 count_unknowns();
    if (ready !== 1'b0) unknowns++;
    repeat (2) @(posedge clk);
    #1 count_unknowns();
    f = '0;
    c = '0;
    pd = 1'b0;
    rst_n = 1'b1;

    // released: READY rises at the READY_CLOCKS-th edge
    last_edge = (dut.READY_CLOCKS > 4) ? dut.READY_CLOCKS + 2 : 6;
    for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
      @(posedge clk);
      #1 count_unknowns();
      if (ready !== (edge_count >= dut.READY_CLOCKS)) unknowns++;
      if (edge_count == 3) begin
        // first valid inputs: code 20
        f = 16'hfffe;
        c = 3'b001;
      end
    end
    if (dout !== 6'd20 || ovr !== 1'b0) unknowns++;

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
