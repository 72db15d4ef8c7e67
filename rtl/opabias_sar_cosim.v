// opabias_sar_cosim: the SAR behind one input vector and one output vector, for
// ngspice's d_cosim through Verilator (vlnggen orders the ports of the top module
// its own way, so the top has exactly one of each). Simulation wrapper only: the
// flow routes opabias_sar itself.
//
//   din  = {cmp, rst_n, clk}                          din[0] = clk
//   dout = {range, done, half, cmp_clk, code[6:0]}    dout[6:0] = code
//
// In the d_cosim element the first node of each bracket list is the vector's most
// significant bit: [cmp rst_n clk] and [range done half cmp_clk d6 .. d0].

module opabias_sar_cosim (
    input  logic [2:0]  din,
    output logic [10:0] dout
);

  opabias_sar u_sar (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .cmp    (din[2]),
      .code   (dout[6:0]),
      .cmp_clk(dout[7]),
      .half   (dout[8]),
      .done   (dout[9]),
      .range  (dout[10])
  );

endmodule
