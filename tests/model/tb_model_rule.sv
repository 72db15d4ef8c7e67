// tb_model_rule: rtl/opabias_sar.sv under an ideal DAC and comparator, printed for the
// model's tests (tests/model/test_model.py compares them with model/opabias_model.py).
//
// The comparator is the architecture's: cmp = 1 when REXT is above the trip point, here
// code > T with T in LSB (HALF is off during the search), resolved 30 ns into the strobe
// and held through precharge. For each T: reset, release between clock edges, run to
// DONE, print "T = <T> code = <code> range = <range>". The first run also prints the
// cycle (0 from E1, the first rising edge after the release) in which cmp_clk is high:
// "strobe_cycles = ...".

`timescale 1ns / 1ps

module tb_model_rule;

  localparam int Period = 200;  // ns, 5 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  real        thr = 0.0;
  int         edges = 0;        // rising edges since the release: 1 at E1
  string      strobes = "";

  `include "sar_dut.svh"

  always #(Period / 2) clk = ~clk;

  always @(posedge clk) if (rst_n) edges <= edges + 1;

  always @(posedge cmp_clk) begin
    strobes = {strobes, $sformatf(" %0d", edges - 1)};  // cmp_clk rose at E(edges)
    #30;
    cmp = real'(code) > thr;
  end

  task automatic run(input real t, input bit show_strobes);
    thr = t;
    rst_n = 1'b0;
    cmp = 1'b0;
    #(3 * Period + 37);
    edges = 0;
    strobes = "";
    rst_n = 1'b1;
    wait (done);
    #(2 * Period);
    if (show_strobes) $display("strobe_cycles =%s", strobes);
    $display("T = %0.3f code = %0d range = %0d", t, code, range);
  endtask

  initial begin
    run(65.37, 1'b1);
    for (int k = 0; k < 128; k++) run(real'(k) + 0.37, 1'b0);
    run(-0.5, 1'b0);
    run(200.0, 1'b0);
    $display("tb_model_rule: end");
    $finish;
  end

endmodule
