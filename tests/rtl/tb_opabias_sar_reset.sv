// tb_opabias_sar_reset: the SAR's outputs are known while RST_N is low, from any state.
//
// Built against the RTL (rtl/opabias_sar.sv) or the routed netlist with the kit's cell
// models: the same module name, opabias_sar, in both. Nothing is initialised: every flop
// starts unknown, and clk, cmp and rst_n start at X. RST_N then goes low, and the eleven
// output bits (code[6:0], half, cmp_clk, done, range) are looked at:
//   1. 10 ns after RST_N falls, with clk and cmp still X;
//   2. in each half of four clock cycles with cmp X (the clock running under reset);
//   3. in each half of four more cycles with cmp toggling between 0, 1, X and Z;
//   4. with clk stopped at X again.
// An output bit counts once if it is X or Z, or differs from its reset value (code 64,
// the rest 0), at any of those instants.
//
// Output: one line for each output bit that failed, then "reset_unknown = N" (bits X
// or Z), "reset_wrong = N" (known but not the reset value) and "P passed, F failed" (output bits).

`timescale 1ns / 1ps

module tb_opabias_sar_reset;

  localparam int Period = 200;   // ns, 5 MHz

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;

  `include "sar_dut.svh"

  // The eleven output bits and their reset values, {range, done, cmp_clk, half, code}.
  localparam logic [10:0] ResetValue = {1'b0, 1'b0, 1'b0, 1'b0, 7'd64};
  logic [10:0] outs;
  assign outs = {range, done, cmp_clk, half, code};

  function automatic string bit_name(input int i);
    if (i < 7) return $sformatf("code[%0d]", i);
    case (i)
      7:       return "half";
      8:       return "cmp_clk";
      9:       return "done";
      default: return "range";
    endcase
  endfunction

  logic [10:0] unknown = '0;   // bits seen X or Z
  logic [10:0] wrong = '0;     // bits seen known but not at the reset value
  int          looks = 0;

  task automatic look(input string when);
    looks++;
    for (int i = 0; i < 11; i++) begin
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        if (!unknown[i]) $display("FAIL %s is %b %s", bit_name(i), outs[i], when);
        unknown[i] = 1'b1;
      end else if (outs[i] !== ResetValue[i]) begin
        if (!wrong[i]) $display("FAIL %s is %b, reset value %b, %s", bit_name(i), outs[i],
                                ResetValue[i], when);
        wrong[i] = 1'b1;
      end
    end
  endtask

  initial begin
    int n_unknown, n_wrong, n_bad;
    logic cmp_seq[4];

    // 1. everything unknown, then RST_N low
    #50;
    rst_n = 1'b0;
    #10;
    look("10 ns after RST_N fell, clk and cmp X");

    // 2. the clock runs under reset, cmp X
    for (int c = 0; c < 4; c++) begin
      clk = 1'b0;
      #(Period / 2);
      look($sformatf("with clk low in cycle %0d of the reset, cmp X", c));
      clk = 1'b1;
      #(Period / 2);
      look($sformatf("with clk high in cycle %0d of the reset, cmp X", c));
    end

    // 3. cmp moves through every value, one each cycle, the clock still running
    cmp_seq = '{1'b0, 1'b1, 1'bx, 1'bz};
    for (int c = 0; c < 4; c++) begin
      clk = 1'b0;
      #(Period / 4);
      cmp = cmp_seq[c];
      #(Period / 4);
      look($sformatf("with clk low in cycle %0d of the reset, cmp %b", c, cmp));
      clk = 1'b1;
      #(Period / 2);
      look($sformatf("with clk high in cycle %0d of the reset, cmp %b", c, cmp));
    end

    // 4. the clock unknown again
    clk = 1'bx;
    cmp = 1'bx;
    #(Period);
    look("with clk and cmp X after the clock ran");

    n_unknown = 0;
    n_wrong = 0;
    n_bad = 0;
    for (int i = 0; i < 11; i++) begin
      n_unknown += int'(unknown[i]);
      n_wrong += int'(wrong[i]);
      n_bad += int'(unknown[i] | wrong[i]);
    end
    $display("looks = %0d", looks);
    $display("reset_unknown = %0d", n_unknown);
    $display("reset_wrong = %0d", n_wrong);
    $display("%0d passed, %0d failed", 11 - n_bad, n_bad);
    $finish;
  end

endmodule
