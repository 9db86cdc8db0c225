// lysdelta_cal search testbench
`timescale 1ns/1ps

module search_bench;

  localparam real Period = 40.0;
  localparam int Codes = 64;
  localparam int DoneEdge = 58;
  localparam int SettleCycles = 7;
  localparam int VerifyCycles = 8;
  localparam int FrozenCycles = 20;
  localparam int RandomRuns = 16;

  // The replica settles to 0.1% within 7 cycles, a time constant of one cycle.
  localparam real ReplicaTau = Period;

  // The comparator's output latch passes the decision after P1E falls, 1.4 ns after CLK falls.
  localparam real DecisionDelay = 2.0;

  logic clk = 1'b0;
  logic start = 1'b0;
  logic cmp = 1'b0;
  logic [5:0] code;
  logic done, ren, cen;

  lysdelta_cal dut (.clk, .start, .cmp, .code, .done, .ren, .cen);

  always #(Period / 2) clk = !clk;

  // replica and comparator model
  real iref_ua = 5.0;
  real offset_ua = 0.0;
  real replica_ua = 0.0;
  bit disturb = 1'b0;

  // Binary-weighted header devices with a few percent of weight error, above an always-on device.
  function automatic real header_ua(input logic [5:0] value);
    real weight[6] = '{0.0727, 0.1411, 0.2923, 0.5702, 1.1750, 2.2694};
    real current = 2.2 + 0.0004 * value * value;
    for (int index = 0; index < 6; index++)
      if (value[index] === 1'b1) current += weight[index];
    return current;
  endfunction

  always #1 begin
    real target;
    target = (ren === 1'b1) ? header_ua(code) : 0.0;
    replica_ua += (target - replica_ua) * (1.0 - $exp(-1.0 / ReplicaTau));
  end

  always @(negedge clk) begin
    if ($isunknown(cen) || (cen === 1'b1 && $isunknown(ren)))
      #(DecisionDelay) cmp = 1'bx;
    else if (cen === 1'b1 && ren === 1'b1)
      #(DecisionDelay) cmp = (replica_ua + offset_ua > iref_ua);
  end

  // Toggle cmp after DONE, where the frozen code must ignore it.
  always @(posedge clk) if (disturb) #5 cmp = !cmp;

  // checks
  int tests = 0;
  int failures = 0;
  string label = "";

  task automatic check(input bit ok, input string what);
    tests++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (code=%b done=%b ren=%b cen=%b at %.1f ns)", label, what, code, done, ren,
               cen, $realtime);
    end
  endtask

  // watch the outputs after DONE
  bit frozen = 1'b0;
  int moves_after_done = 0;
  int clocks_after_done = 0;

  always @(code or cen or ren or done) if (frozen) moves_after_done++;
  always @(posedge dut.gated_clk) if (frozen) clocks_after_done++;

  // A clock gate without its latch cuts the last pulse short when DONE rises.
  realtime gated_rise = 0.0;
  int short_pulses = 0;

  always @(posedge dut.gated_clk) gated_rise = $realtime;
  always @(negedge dut.gated_clk) if ($realtime - gated_rise < Period / 2 - 1.0) short_pulses++;

  // The search keeps a bit while the replica draws no more than the reference.
  function automatic int expected_code(input real reference, input real offset);
    int best = 0;
    for (int value = 0; value < Codes; value++)
      if (!(header_ua(value) + offset > reference)) best = value;
    return best;
  endfunction

  function automatic bit is_reset_state();
    return code === 6'b100000 && done === 1'b0 && ren === 1'b1 && cen === 1'b0;
  endfunction

  // Run one search from START low. A stop_edge above 0 takes START low stop_ns after that edge and
  // ends the search there, or with pulse_ns above 0 raises it again after pulse_ns and goes on.
  task automatic search(input real reference, input real offset, input string name,
                        input int stop_edge = 0, input real stop_ns = 10.0,
                        input real pulse_ns = 0.0);
    int edges = 0;
    int done_at = -1;
    int last_change = 0;
    int strobes = 0;
    int short_settle = 0;
    int long_strobes = 0;
    logic [5:0] previous;
    logic previous_cen = 1'b0;

    label = name;
    iref_ua = reference;
    offset_ua = offset;
    frozen = 1'b0;
    disturb = 1'b0;
    moves_after_done = 0;
    clocks_after_done = 0;
    short_pulses = 0;

    // hold START low
    @(negedge clk);
    start = 1'b0;
    #(3.0 * Period);
    check(is_reset_state(), "reset state while START is low");

    // release START halfway through a period
    @(negedge clk);
    #1 start = 1'b1;
    previous = code;

    while (done !== 1'b1 && edges < DoneEdge + 10) begin
      @(posedge clk);
      edges++;
      if (edges == stop_edge) begin
        #(stop_ns) start = 1'b0;
        #1 check(is_reset_state(), $sformatf("reset state at once after START fell at edge %0d",
                                             stop_edge));
        if (pulse_ns <= 0.0) return;

        // count again from the end of the pulse
        #(pulse_ns - 1.0) start = 1'b1;
        stop_edge = 0;
        edges = 0;
        last_change = 0;
        strobes = 0;
        short_settle = 0;
        long_strobes = 0;
        previous = code;
        previous_cen = 1'b0;
        continue;
      end
      #1;
      if (code !== previous) begin
        last_change = edges;
        previous = code;
      end
      if (cen === 1'b1) begin
        strobes++;
        if (edges - last_change < SettleCycles) short_settle++;
        if (previous_cen === 1'b1) long_strobes++;
      end
      previous_cen = cen;
      if (done === 1'b1) done_at = edges;
    end

    // check the search and its verify step
    check(done_at > 0 && done_at <= DoneEdge, $sformatf("DONE at edge %0d, by %0d", done_at, DoneEdge));
    check(strobes == 6, $sformatf("%0d strobes, not 6", strobes));
    check(short_settle == 0, $sformatf("%0d strobes less than %0d cycles after a code change",
                                       short_settle, SettleCycles));
    check(long_strobes == 0, "a strobe longer than one cycle");
    check(done_at - last_change >= VerifyCycles,
          $sformatf("final code held %0d cycles before DONE, verify needs %0d",
                    done_at - last_change, VerifyCycles));
    check(code === expected_code(reference, offset),
          $sformatf("final code %0d, expected %0d", code, expected_code(reference, offset)));
    check(ren === 1'b0 && cen === 1'b0, "replica or strobe left on after DONE");

    // check that the clock stops and the code holds
    frozen = 1'b1;
    disturb = 1'b1;
    repeat (FrozenCycles) @(posedge clk);
    #1;
    frozen = 1'b0;
    disturb = 1'b0;
    check(moves_after_done == 0, $sformatf("%0d output changes after DONE", moves_after_done));
    check(clocks_after_done == 0, $sformatf("%0d search clock edges after DONE", clocks_after_done));
    check(done === 1'b1 && ren === 1'b0, "DONE or REN moved after DONE");
    check(short_pulses == 0, $sformatf("%0d search clock pulses shorter than half a period",
                                       short_pulses));
  endtask

  // The reference lies halfway between a code's current and the next code's.
  function automatic real threshold_at(input int value);
    if (value < Codes - 1) return (header_ua(value) + header_ua(value + 1)) / 2.0;
    return header_ua(value) + 0.05;
  endfunction

  int seed = 20250;
  real reference;
  real offset;
  real step_ua;

  initial begin
    $display("search bench: lysdelta_cal against the replica and comparator model");

    // check the model itself
    for (int value = 1; value < Codes; value++)
      check(header_ua(value) > header_ua(value - 1), $sformatf("model not monotonic at %0d", value));
    for (int value = 0; value < Codes; value++)
      check(expected_code(threshold_at(value), 0.0) == value,
            $sformatf("model threshold misplaced at %0d", value));

    // reach every code
    for (int value = 0; value < Codes; value++)
      search(threshold_at(value), 0.0, $sformatf("code %0d", value));
    search(header_ua(0) - 0.1, 0.0, "reference below every code");
    $display("search bench: every code searched");

    // comparator offsets at random references
    for (int run = 0; run < RandomRuns; run++) begin
      reference = 2.0 + 6.6 * $urandom(seed) / 4294967295.0;
      offset = -0.3 + 0.6 * $urandom(seed) / 4294967295.0;
      seed++;
      search(reference, offset, $sformatf("reference %.3f uA, offset %.3f uA", reference, offset));
    end

    // A comparator offset of just under half a code still lands on the threshold's code.
    for (int value = 8; value < Codes; value += 16) begin
      step_ua = header_ua(value + 1) - header_ua(value);
      search(threshold_at(value), 0.45 * step_ua, $sformatf("code %0d, offset +0.45 code", value));
      search(threshold_at(value), -0.45 * step_ua, $sformatf("code %0d, offset -0.45 code", value));
    end
    $display("search bench: offsets searched");

    // restart from every phase of the search
    for (int stop = 1; stop <= DoneEdge; stop += 3) begin
      search(threshold_at(12), 0.0, $sformatf("stopped at edge %0d", stop), stop);
      search(threshold_at(51), 0.0, $sformatf("restart after edge %0d", stop));
    end
    search(threshold_at(40), 0.0, "a 5 ns START pulse at edge 30", 30, 8.0, 5.0);
    search(threshold_at(3), 0.0, "a 5 ns START pulse at edge 9", 9, 30.0, 5.0);
    $display("search bench: restarts searched");

    $display("tests = %0d", tests);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a run that hangs
  initial begin
    #(2_000_000 * Period);
    $display("search bench: watchdog expired");
    $fatal(1, "watchdog");
  end

endmodule
