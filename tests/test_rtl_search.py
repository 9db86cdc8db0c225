# Search logic in Icarus

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lysdelta_cal.sv"

# The replica model draws more than the reference when the code is above TARGET.
# Its comparator decides only in a cycle with cen high and shows the result after
# the falling edge, as the quantizer latch does.
BENCH = r"""
`timescale 1ns/1ps
module bench;
  logic clk = 0, start = 0, cmp = 0;
  logic [5:0] code;
  logic done, ren, cen;
  integer target, edges, done_edge, strobes, errors, run;

  lysdelta_cal dut (.clk, .start, .cmp, .code, .done, .ren, .cen);

  always #20 clk = !clk;

  always @(negedge clk) if (cen) cmp <= (code > target);

  always @(posedge clk) begin
    edges <= edges + 1;
    if (cen) strobes <= strobes + 1;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors = errors + 1;
      $display("FAIL target=%0d %s (code=%b done=%b ren=%b cen=%b)",
               target, what, code, done, ren, cen);
    end
  endtask

  task automatic search(input integer value);
    target = value;
    start = 0;
    #25;
    check(code === 6'b100000 && done === 1'b0 && ren === 1'b1 && cen === 1'b0,
          "reset state");
    @(negedge clk);
    #0.5 start = 1;
    edges = 0;
    strobes = 0;
    done_edge = -1;
    while (done !== 1'b1 && edges < 80) begin
      @(posedge clk);
      #1;
      if (done === 1'b1) done_edge = edges;
    end
    check(done_edge == 58, $sformatf("done at edge %0d, not 58", done_edge));
    check(strobes == 6, $sformatf("%0d strobes, not 6", strobes));
    check(code == target, $sformatf("final code %0d", code));
    check(ren === 1'b0 && cen === 1'b0, "replica left on after done");
    repeat (20) begin
      @(posedge clk);
      #1 check(code == target && done === 1'b1 && cen === 1'b0, "code not frozen");
    end
    check(dut.gated_clk === 1'b0, "clock not gated");
    $display("target %0d: code %0d, done at edge %0d, %0d strobes",
             target, code, done_edge, strobes);
  endtask

  initial begin
    errors = 0;
    search(0);
    search(63);
    search(28);
    search(37);
    search(21);

    // Restart mid-search and check that the reset state comes back
    target = 10;
    start = 0;
    #100;
    start = 1;
    repeat (20) @(posedge clk);
    start = 0;
    #5 check(code === 6'b100000 && done === 1'b0 && cen === 1'b0, "mid-search reset");
    search(44);

    $display("errors = %0d", errors);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    work = tmp_path_factory.mktemp("rtl")
    (work / "bench.sv").write_text(BENCH)
    image = work / "bench.vvp"
    print(f"compiling {RTL.name}")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(work / "bench.sv")],
                   check=True)
    print("running the search bench")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            check=True)
    print(result.stdout)
    return result.stdout


def test_every_check_passes(bench_log):
    assert "errors = 0" in bench_log
    assert "FAIL" not in bench_log


def test_each_search_reports(bench_log):
    for target in (0, 63, 28, 37, 21, 44):
        assert f"target {target}: code {target}, done at edge 58, 6 strobes" in bench_log
