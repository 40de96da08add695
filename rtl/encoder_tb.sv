`timescale 1ns / 1ps

module encoder_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] f = '0;
  logic [2:0]  c = '0;
  logic [5:0]  dout;

  encoder dut (.clk(clk), .rst_n(rst_n), .f(f), .c(c), .dout(dout));

  always #10 clk = ~clk;

  int failures = 0;
  int reported = 0;
  bit pending = 1'b0;
  int expected_low, expected_high;
  string pending_case;

  // fine signal j crosses at t_k with (k - 4) mod 16 = j, rising where (k - 4 - j) mod 32 = 0
  function automatic logic fine_bit(int j, real level);
    logic value;
    bit   first = 1'b1;
    for (int k = 0; k <= 64; k++) begin
      if ((k - 4 - j + 64) % 16 == 0) begin
        logic rising = ((k - 4 - j + 64) % 32 == 0);
        if (first) value = !rising;
        first = 1'b0;
        if (real'(k) < level) value = rising;
      end
    end
    return value;
  endfunction

  function automatic logic [15:0] fine_code(real level);
    logic [15:0] bits;
    for (int j = 0; j < 16; j++) bits[j] = fine_bit(j, level);
    return bits;
  endfunction

  // coarse latch k crosses at t_(16 k + 16) plus its shift
  function automatic logic [2:0] coarse_code(real level, int shift0, int shift1, int shift2);
    return {level > real'(48 + shift2), level > real'(32 + shift1), level > real'(16 + shift0)};
  endfunction

  function automatic int ideal(real level);
    int code = $floor(level);
    if (code < 0) return 0;
    if (code > 63) return 63;
    return code;
  endfunction

  // one vector a clock, checked at the next rising edge
  task automatic apply(logic [15:0] bits, logic [2:0] thermometer, int low, int high, string name);
    @(posedge clk);
    #1;
    if (pending && (dout < expected_low || dout > expected_high)) begin
      failures++;
      if (reported < 10) begin
        reported++;
        $display("mismatch %s: dout %0d, expected %0d..%0d", pending_case, dout, expected_low, expected_high);
      end
    end
    f = bits;
    c = thermometer;
    expected_low = low;
    expected_high = high;
    pending_case = name;
    pending = 1'b1;
  endtask

  task automatic flush();
    apply(f, c, 0, 63, "flush");
    pending = 1'b0;
  endtask

  real levels[$];
  real level;
  int want;
  logic [15:0] bits;
  logic [2:0] thermometer;
  logic [7:0] seen;

  initial begin
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;

    // in range and beyond it; the shifts only matter through the thermometer they give
    for (int n = 0; n < 64; n++) levels.push_back(n + 0.5);
    levels.push_back(-12.5);
    levels.push_back(-3.5);
    levels.push_back(-0.5);
    levels.push_back(64.5);
    levels.push_back(67.5);
    levels.push_back(80.5);
    foreach (levels[i]) begin
      level = levels[i];
      want = ideal(level);
      seen = '0;
      for (int s0 = -7; s0 <= 7; s0++)
        for (int s1 = -7; s1 <= 7; s1++)
          for (int s2 = -7; s2 <= 7; s2++) seen[coarse_code(level, s0, s1, s2)] = 1'b1;
      for (int t = 0; t < 8; t++) begin
        if (!seen[t]) continue;
        bits = fine_code(level);
        thermometer = 3'(t);
        apply(bits, thermometer, want, want, $sformatf("level %0.1f coarse %b", level, thermometer));
        // the edge bit floats beyond full scale
        if (level < 0.0 || level > 64.0) begin
          bits[12] = !bits[12];
          apply(bits, thermometer, want, want, $sformatf("level %0.1f coarse %b, edge bit flipped", level, thermometer));
        end
      end
    end

    // every single wrong fine bit with every coarse code that the shifts allow
    for (int n = 0; n < 64; n++) begin
      level = n + 0.5;
      seen = '0;
      for (int s0 = -7; s0 <= 7; s0++)
        for (int s1 = -7; s1 <= 7; s1++)
          for (int s2 = -7; s2 <= 7; s2++) seen[coarse_code(level, s0, s1, s2)] = 1'b1;
      for (int j = 0; j < 16; j++)
        for (int t = 0; t < 8; t++) begin
          if (!seen[t]) continue;
          bits = fine_code(level);
          bits[j] = !bits[j];
          apply(bits, 3'(t), (n > 0) ? n - 1 : 0, (n < 63) ? n + 1 : 63,
                $sformatf("code %0d bit %0d wrong, coarse %b", n, j, 3'(t)));
        end
    end

    flush();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
