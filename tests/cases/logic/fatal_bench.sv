// bench that stops with a fatal error
`timescale 1ns/1ps

module fatal_bench;
  initial begin
    #10;
    $fatal(1, "stopped");
  end
endmodule
