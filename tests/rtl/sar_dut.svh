// sar_dut.svh: the SAR under test (rtl/opabias_sar.sv) and its outputs, for the Icarus
// benches tests/rtl/tb_opabias_sar.sv, tests/rtl/tb_opabias_sar_reset.sv and
// tests/model/tb_model_rule.sv. Each bench declares clk, rst_n and cmp itself (their
// start values differ: the reset test starts them unknown) and includes this after them;
// iverilog finds it with -I tests/rtl.
  logic [6:0] code;
  logic       half, cmp_clk, done, range;

  opabias_sar dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp),
      .code(code), .half(half), .cmp_clk(cmp_clk), .done(done), .range(range)
  );
