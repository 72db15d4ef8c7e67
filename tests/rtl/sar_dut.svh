// sar_dut.svh: the SAR under test (rtl/opabias_sar.sv) and its outputs, for the Icarus
// benches tests/rtl/tb_opabias_sar.sv, tests/rtl/tb_opabias_sar_reset.sv and
// tests/model/tb_model_rule.sv. Each bench declares clk, rst_n and cmp itself (their
// start values differ: the reset test starts them unknown) and includes this after them;
// iverilog finds it with -I tests/rtl.
//
// The search's timing as the benches check it, in cycles from E1 (the first rising edge
// after the release), from the architecture's calibration sequence: the benches' one
// statement of it. Written out here, not read from the DUT: the benches also run on the
// routed netlist, which has no localparams, and a wrong count in the RTL must fail them.
  localparam int SarWait = 16;                       // code 64 held: cycles 0 .. 15
  localparam int SarBitCycles = 17;                  // cycles a bit
  localparam int SarStrobe = 16;                     // cmp_clk high in cycle 16 of a bit
  localparam int SarDecide = 16;                     // cmp taken at the end of cycle 16
  localparam int SarDone = SarWait + 7 * SarBitCycles;  // DONE from cycle 135

  logic [6:0] code;
  logic       half, cmp_clk, done, range;

  opabias_sar dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp),
      .code(code), .half(half), .cmp_clk(cmp_clk), .done(done), .range(range)
  );
