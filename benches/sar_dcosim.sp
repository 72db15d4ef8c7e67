* opabias_sar_ng: the SAR trim logic (rtl/opabias_sar.sv) in ngspice, through d_cosim
* and the Verilator library that `make sar-lib` builds (build/sar/opabias_sar_cosim.so).
* Bench-side model of the digital block for the whole-circuit benches: the routed
* standard cells are not simulated here, and the logic's supply current is not modelled
* (it comes from the flow's power analysis).
*
* Ports: supply, the three inputs, the seven code bits (D6 the MSB), HALF, CMP_CLK, DONE,
* RANGE. The outputs swing from VSS to the block's own VDD, so they follow VDD while
* it ramps at power-up; the inputs switch at 0.9 V (mid-rail of the 1.8 V supply).
*
* The wrapper opabias_sar_cosim has one input vector din = {cmp, rst_n, clk} and one
* output vector dout = {range, done, half, cmp_clk, code[6:0]}. In a d_cosim bracket
* list the first node is the vector's most significant bit.
*
* $ROOT is replaced with the project's root by signoff. Keep the path in double quotes:
* ngspice 45 keeps the case of a quoted string (seen with the project under a path with
* capitals), but lowers the case of an unquoted one and then fails to parse it.

.subckt opabias_sar_ng VDD VSS CLK RST_N CMP D0 D1 D2 D3 D4 D5 D6 HALF CMP_CLK DONE RANGE

* inputs: threshold 0.9 V against VSS, 1 ns (a gate's delay, far below the 200 ns cycle)
abr_in [%vd(CMP VSS) %vd(RST_N VSS) %vd(CLK VSS)] [dcmp drst dclk] sar_ng_adc
.model sar_ng_adc adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)

* the logic: Verilator model of opabias_sar behind the one-vector wrapper
asar [dcmp drst dclk] [drange ddone dhalf dcmpclk dd6 dd5 dd4 dd3 dd2 dd1 dd0] sar_ng_rtl
.model sar_ng_rtl d_cosim (simulation="$ROOT/build/sar/opabias_sar_cosim.so" delay=1n)

* outputs: to a 0/1 V logic level with 1 ns edges, then scaled to the block's supply
abr_out [drange ddone dhalf dcmpclk dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [xrange xdone xhalf xcmpclk xd6 xd5 xd4 xd3 xd2 xd1 xd0] sar_ng_dac
.model sar_ng_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)

bd0 D0 VSS v = v(VDD,VSS) * v(xd0)
bd1 D1 VSS v = v(VDD,VSS) * v(xd1)
bd2 D2 VSS v = v(VDD,VSS) * v(xd2)
bd3 D3 VSS v = v(VDD,VSS) * v(xd3)
bd4 D4 VSS v = v(VDD,VSS) * v(xd4)
bd5 D5 VSS v = v(VDD,VSS) * v(xd5)
bd6 D6 VSS v = v(VDD,VSS) * v(xd6)
bhalf HALF VSS v = v(VDD,VSS) * v(xhalf)
bcmpclk CMP_CLK VSS v = v(VDD,VSS) * v(xcmpclk)
bdone DONE VSS v = v(VDD,VSS) * v(xdone)
brange RANGE VSS v = v(VDD,VSS) * v(xrange)

.ends opabias_sar_ng
