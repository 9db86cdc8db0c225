// lysdelta bias calibration search
`timescale 1ns/1ps

module lysdelta_cal (
  input  logic       clk,
  input  logic       start,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       done,
  output logic       ren,
  output logic       cen
);

  localparam logic [2:0] LastStep   = 3'd7;
  localparam logic [2:0] StrobeStep = 3'd6;
  localparam logic [2:0] VerifyBit  = 3'd7;

  logic [1:0] sync;
  logic       reset_n;
  logic       clock_enable;
  logic       gated_clk;
  logic [2:0] step;
  logic [2:0] bit_index;

  // Synchronise the release of START
  always_ff @(posedge clk or negedge start) begin
    if (!start) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign reset_n = sync[1];

  // Gate the clock once done
  always_latch begin
    if (!clk) clock_enable = !done;
  end

  assign gated_clk = clk & clock_enable;

  // Run the search
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      step      <= 3'd0;
      bit_index <= 3'd5;
      code      <= 6'b100000;
      cen       <= 1'b0;
      done      <= 1'b0;
    end else begin
      step <= step + 3'd1;
      cen  <= (step == StrobeStep) && (bit_index != VerifyBit);

      if (step == LastStep) begin
        if (bit_index == VerifyBit) begin
          done <= 1'b1;
        end else begin
          // Keep the bit only while the replica draws less than the reference
          if (cmp) code[bit_index] <= 1'b0;
          if (bit_index != 3'd0) begin
            code[bit_index - 3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
          end else begin
            bit_index <= VerifyBit;
          end
        end
      end
    end
  end

  assign ren = !done;

endmodule
