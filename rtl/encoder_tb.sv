`timescale 1ns / 1ps

module encoder_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic [15:0] f = '0;
  logic [2:0]  c = '0;
  logic [5:0]  dout;
  logic        ovr;
  logic        ready;

  encoder dut (.clk(clk), .rst_n(rst_n), .pd(pd), .f(f), .c(c), .dout(dout), .ovr(ovr), .ready(ready));

  always #10 clk = ~clk;

  // rising edges from PD to the gated logic
  localparam int SYNC_CLOCKS = 2;

  int failures = 0;
  int reported = 0;
  bit pending = 1'b0;
  int expected_low, expected_high;
  bit [1:0] ovr_allowed;
  bit expected_ready;
  string pending_case;

  task automatic fail(string message);
    failures++;
    if (reported < 10) begin
      reported++;
      $display("mismatch %s", message);
    end
  endtask

  // The fine signals fold on past each end until fine signal 10 (below) or 14 (above) sits near its
  // crossing far beyond full scale, so the crossings run on to t-2 and t66.
  localparam int FIRST_CROSSING = -2;
  localparam int LAST_CROSSING = 66;

  // fine signal j crosses at t_k with (k - 4) mod 16 = j, rising where (k - 4 - j) mod 32 = 0
  function automatic logic fine_bit(int j, real level);
    logic value;
    bit   first = 1'b1;
    for (int k = FIRST_CROSSING; k <= LAST_CROSSING; k++) begin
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

  // every coarse code that shifts of up to 7 LSB give
  function automatic logic [7:0] coarse_codes(real level);
    logic [7:0] seen = '0;
    for (int s0 = -7; s0 <= 7; s0++)
      for (int s1 = -7; s1 <= 7; s1++)
        for (int s2 = -7; s2 <= 7; s2++) seen[coarse_code(level, s0, s1, s2)] = 1'b1;
    return seen;
  endfunction

  function automatic int ideal(real level);
    int code = $floor(level);
    if (code < 0) return 0;
    if (code > 63) return 63;
    return code;
  endfunction

  function automatic bit beyond(real level);
    return level < 0.0 || level >= 64.0;
  endfunction

  // the set of right OVR values, one bit for each
  function automatic bit [1:0] ovr_of(real level);
    return beyond(level) ? 2'b10 : 2'b01;
  endfunction

  // A single wrong fine bit is worth 1 LSB, so DOUT and OVR may be those of any level within 1 LSB.
  function automatic bit [1:0] ovr_near(real level);
    return ovr_of(level - 1.0) | ovr_of(level) | ovr_of(level + 1.0);
  endfunction

  // rising edges of the gated clock while the logic is held
  bit gate_closed = 1'b0;
  int gated_edges = 0;

  always @(posedge dut.gclk)
    if (gate_closed) gated_edges++;

  // checks the outputs of the vector applied before this edge, then applies the next
  task automatic apply(logic [15:0] bits, logic [2:0] thermometer, int low, int high, bit [1:0] ovr_right,
                       bit ready_right, string name);
    @(posedge clk);
    #1;
    if (pending) begin
      // Icarus's $isunknown misreads a concatenation
      if ((^{dout, ovr, ready}) === 1'bx)
        fail($sformatf("%s: dout %b, ovr %b, ready %b", pending_case, dout, ovr, ready));
      else if (dout < expected_low || dout > expected_high || !ovr_allowed[ovr] || ready != expected_ready)
        fail($sformatf("%s: dout %0d ovr %b ready %b, expected %0d..%0d ovr %s ready %b", pending_case, dout, ovr,
                       ready, expected_low, expected_high,
                       (ovr_allowed == 2'b11) ? "x" : (ovr_allowed[1] ? "1" : "0"), expected_ready));
    end
    f = bits;
    c = thermometer;
    expected_low = low;
    expected_high = high;
    ovr_allowed = ovr_right;
    expected_ready = ready_right;
    pending_case = name;
    pending = 1'b1;
  endtask

  task automatic convert(real level, string name);
    logic [7:0] seen = coarse_codes(level);
    int t = 0;
    while (!seen[t]) t++;
    apply(fine_code(level), 3'(t), ideal(level), ideal(level), ovr_of(level), 1'b1, name);
  endtask

  task automatic flush();
    apply(f, c, 0, 63, 2'b11, ready, "flush");
    pending = 1'b0;
  endtask

  // From an event between edges, READY rises at the edge delay + READY_CLOCKS after it. DOUT and OVR hold
  // their cleared values through the delay and are right once READY is high.
  task automatic wake_up(int delay, string name);
    int last = delay + dut.READY_CLOCKS;
    int checked;
    real level;
    logic [7:0] seen;
    int t;
    for (int edge_count = 1; edge_count <= last + 4; edge_count++) begin
      checked = edge_count + 1;
      level = 3.5 + (edge_count * 7) % 64;
      seen = coarse_codes(level);
      t = 0;
      while (!seen[t]) t++;
      if (checked <= delay)
        apply(fine_code(level), 3'(t), 0, 0, 2'b01, 1'b0, $sformatf("%s, edge %0d, held", name, checked));
      else if (checked < last)
        apply(fine_code(level), 3'(t), 0, 63, 2'b11, 1'b0, $sformatf("%s, edge %0d, counting", name, checked));
      else
        apply(fine_code(level), 3'(t), ideal(level), ideal(level), ovr_of(level), 1'b1,
              $sformatf("%s, edge %0d, level %0.1f", name, checked, level));
      if (edge_count == delay) gate_closed = 1'b0;
    end
  endtask

  real levels[$];
  real ends[] = '{-80.5, -16.5, -12.5, -3.5, -2.5, -1.5, -1.25, -0.75, -0.5, -0.25, 0.25, 0.75, 1.25,
                  62.75, 63.25, 63.75, 64.25, 64.5, 64.75, 65.25, 65.5, 66.5, 67.5, 80.5, 144.5};
  real level;
  logic [15:0] bits;
  logic [7:0] seen;

  initial begin
    // the first edge after release is the first one counted
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    expected_low = 0;
    expected_high = 63;
    ovr_allowed = 2'b11;
    expected_ready = (dut.READY_CLOCKS <= 1);
    pending_case = "after reset, edge 1";
    pending = 1'b1;
    wake_up(0, "after reset");

    // in range, and around both ends of full scale
    for (int n = 0; n < 64; n++) levels.push_back(n + 0.5);
    foreach (ends[i]) levels.push_back(ends[i]);

    // every coarse code that the shifts allow, then every single wrong fine bit with it; bit 12 is the edge
    // bit, which crosses at t0 and t64
    foreach (levels[i]) begin
      level = levels[i];
      seen = coarse_codes(level);
      for (int t = 0; t < 8; t++) begin
        if (!seen[t]) continue;
        apply(fine_code(level), 3'(t), ideal(level), ideal(level), ovr_of(level), 1'b1,
              $sformatf("level %0.2f coarse %b", level, 3'(t)));
        for (int j = 0; j < 16; j++) begin
          bits = fine_code(level);
          bits[j] = !bits[j];
          apply(bits, 3'(t), ideal(level - 1.0), ideal(level + 1.0), ovr_near(level), 1'b1,
                $sformatf("level %0.2f bit %0d wrong, coarse %b", level, j, 3'(t)));
        end
      end
    end

    // power-down raised between edges while converting, inputs still changing
    for (int n = 0; n < 8; n++) convert(n * 9 - 4.5, $sformatf("before power-down, level %0.1f", n * 9 - 4.5));
    #6 pd = 1'b1;
    for (int edge_count = 1; edge_count <= 24; edge_count++) begin
      apply(16'($urandom), 3'($urandom), 0, 0, 2'b01, 1'b0, $sformatf("power-down, edge %0d", edge_count + 1));
      if (edge_count == SYNC_CLOCKS) gate_closed = 1'b1;
    end

    // released between edges
    #6 pd = 1'b0;
    wake_up(SYNC_CLOCKS, "wake-up");
    if (gated_edges != 0) fail($sformatf("power-down: %0d gated clock edges", gated_edges));

    // converting again, across full scale and beyond
    for (int n = -8; n < 72; n++) convert(n + 0.5, $sformatf("after wake-up, level %0.1f", n + 0.5));

    flush();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
