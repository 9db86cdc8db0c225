// lysdelta_cal reset test
`timescale 1ns/1ps

module reset_bench;

  localparam real Period = 40.0;
  localparam int LowCycles = 4;
  localparam int HighCycles = 80;
  localparam int Target = 37;

  logic clk = 1'b0;
  logic start = 1'b0;
  logic cmp = 1'b0;
  logic [5:0] code;
  logic done, ren, cen;

  lysdelta_cal dut (.clk, .start, .cmp, .code, .done, .ren, .cen);

  always #(Period / 2) clk = !clk;

  // Strobe a comparator that sees more current above Target.
  always @(negedge clk) if (cen === 1'b1) #2 cmp = (code > Target);

  // Flag every output bit that is ever X or Z at a sampled edge.
  logic [8:0] unknown = '0;
  int samples = 0;

  string names[9] = '{"cen", "ren", "done", "code[0]", "code[1]", "code[2]", "code[3]", "code[4]",
                      "code[5]"};

  task automatic sample(input string phase);
    logic [8:0] outputs;
    outputs = {code, done, ren, cen};
    samples++;
    for (int index = 0; index < 9; index++)
      if ($isunknown(outputs[index]) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("UNKNOWN %s is %b %s at %.1f ns", names[index], outputs[index], phase,
                 $realtime);
      end
  endtask

  initial begin
    $display("reset test: START low from power-up, outputs before the first CLK edge: %b",
             {code, done, ren, cen});

    // The reset acts on the first rising CLK edge with START low, so sampling starts there.
    @(posedge clk);
    #1 sample("after the first rising edge");
    repeat (2 * LowCycles - 1) begin
      @(clk);
      #1 sample("while START is low");
    end

    // release START halfway through a period and sample every edge
    @(negedge clk);
    #1 start = 1'b1;
    repeat (2 * HighCycles) begin
      @(clk);
      #1 sample(done === 1'b1 ? "after DONE" : "while the search runs");
    end

    if (code !== 6'(Target) || done !== 1'b1)
      $display("reset test: note that the search ended at code %b, DONE %b", code, done);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
