* cal_top: the whole circuit calibrating itself at power-up, as the cal bench and the model
* bench's whole-top run simulate it (included by benches/cal.sp and benches/model_top.sp; their
* headers say what each measures). opabias_analog with the SAR in d_cosim; REXT an ideal
* 100 kOhm with 5 pF, VREF an ideal 1.0 V, the clock at {fclk} (5 MHz), the columns at 1.0 V;
* VDD ramps from 0 to {vdd} in {tramp}; RST_N released at t0 + {trel}, or, with {vrel} > 0,
* early, when the rising VDD reaches {vrel}; with {phase} = 1 just after a clock edge;
* breakpoints every 0.2 ns around each of the SAR's strobes. The code reaches the top from the
* SAR, or, with Vforce at 1, from a forced code (the cal bench's operating points and trip
* trials after the transient).
.include ../blocks/opabias_analog.sp
.include sar_dcosim.sp
.include codebits.sp

.param tramp = 1u
.param trel = 0
.param vrel = 0
.param phase = 0
.param fclk = 5e6
.param rext = 100k
.param t0 = {0.999 * 1.62 / vdd * tramp}
* the release: at t0 + trel, or where the ramp reaches vrel
.param trls={vrel>0?vrel/vdd*tramp:t0+trel}
.param tstop = {max(t0 + 40u, trls + 33u)}
* tcp: the clock's period; wait: the SAR's wait before its first bit (WaitCycles in
* rtl/opabias_sar.sv; the run checks the 0.2 ns steps at every strobe, so a wrong value here
* fails it)
.param tcp={1/fclk}
.param wait = 16
* tck: the clock's first rising edge (0.1 us, or with phase = 1 so that an edge lands 2 ns
* before the release); e1: E1, the SAR's first rising clock edge after the release
.param tck = {phase > 0.5 ? trls - 2n - floor((trls - 2n)/tcp)*tcp : 0.1u}
.param e1 = {tck + (floor((trls - tck)/tcp) + 1)*tcp}

* supply ramp; RST_N and CLK follow VDD (a 0/1 V level times VDD)
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vrel rel 0 PWL(0 0 {trls} 0 {trls + 1n} 1)
Brst rst_n 0 v = v(vdd) * v(rel)
* the clock, rising edges at tck + k x tcp; held low until about 1 us before the release
* (the SAR's reset is asynchronous and RST_N holds it until then, so earlier edges only
* cost time steps in the 100 us ramp)
.param tck1 = {tck + max(0, floor((trls - 1u - tck)/tcp))*tcp}
Vck ck1 0 PULSE(0 1 {tck1} 1n 1n {tcp/2 - 1n} {tcp})
Bclk clk 0 v = v(vdd) * v(ck1)

* breakpoints every 0.2 ns from 10 ns before each strobe's clock edge (cycle 16 of bit k,
* E1 + (wait + 16 + 17 k) clock periods) for 125.6 ns: 157 pulses of 0.8 ns, each with four
* corners. CMP_CLK rises about 3 ns after the edge and the latch decides within 37 to 68 ns
* of it (design notes, comparator), so the window holds the decision's first 100 ns
Vw0 w0 0 PULSE(0 1 {e1 + (wait + 16)*tcp - 10n} 0.2n 0.2n 0.2n 0.8n 157)
Vw1 w1 0 PULSE(0 1 {e1 + (wait + 33)*tcp - 10n} 0.2n 0.2n 0.2n 0.8n 157)
Vw2 w2 0 PULSE(0 1 {e1 + (wait + 50)*tcp - 10n} 0.2n 0.2n 0.2n 0.8n 157)
Vw3 w3 0 PULSE(0 1 {e1 + (wait + 67)*tcp - 10n} 0.2n 0.2n 0.2n 0.8n 157)
Vw4 w4 0 PULSE(0 1 {e1 + (wait + 84)*tcp - 10n} 0.2n 0.2n 0.2n 0.8n 157)
Vw5 w5 0 PULSE(0 1 {e1 + (wait + 101)*tcp - 10n} 0.2n 0.2n 0.2n 0.8n 157)
Vw6 w6 0 PULSE(0 1 {e1 + (wait + 118)*tcp - 10n} 0.2n 0.2n 0.2n 0.8n 157)

* pin and reference; the resistor's far end is a source at 0 V but for the trip point
Rext rext rsrc {rext}
Vsrc rsrc 0 0
Cext rext 0 5p
Vref vref 0 1.0
* columns at 1.0 V
Vc0 col0 0 1.0
Vc1 col1 0 1.0
Vc2 col2 0 1.0
Vc3 col3 0 1.0
Vc4 col4 0 1.0
Vc5 col5 0 1.0
Vc6 col6 0 1.0
Vc7 col7 0 1.0

Xdut vdd 0 rext vref ack a0 a1 a2 a3 a4 a5 a6 ahalf cmp_out
+ col0 col1 col2 col3 col4 col5 col6 col7 opabias_analog
Xsar vdd 0 clk rst_n cmp_out d0 d1 d2 d3 d4 d5 d6 half cmp_clk done range opabias_sar_ng

* The code reaches the analog top from the SAR, or, after the transient, from a forced
* code (fcode, fhin) for the operating points that give each strobe's settled REXT.
Vforce force 0 0
Vfcode fcode 0 0
Vfhin fhin 0 0
Xforce vdd 0 fcode fhin f0 f1 f2 f3 f4 f5 f6 fhalf codebits
Ba0 a0 0 v = v(force) > 0.5 ? v(f0) : v(d0)
Ba1 a1 0 v = v(force) > 0.5 ? v(f1) : v(d1)
Ba2 a2 0 v = v(force) > 0.5 ? v(f2) : v(d2)
Ba3 a3 0 v = v(force) > 0.5 ? v(f3) : v(d3)
Ba4 a4 0 v = v(force) > 0.5 ? v(f4) : v(d4)
Ba5 a5 0 v = v(force) > 0.5 ? v(f5) : v(d5)
Ba6 a6 0 v = v(force) > 0.5 ? v(f6) : v(d6)
Bah ahalf 0 v = v(force) > 0.5 ? v(fhalf) : v(half)
* the strobe: from the SAR, or, for the trip point, one 200 ns strobe from 20 ns (the trials
* step at 0.2 ns throughout)
Vfck fck 0 PULSE(0 1 20n 1n 1n 199n 10u)
Bck ack 0 v = v(force) > 0.5 ? v(vdd) * v(fck) : v(cmp_clk)
* the comparator's SR latch starts at OUT = 0 (its operating point with both inputs high is
* metastable)
.ic v(cmp_out)=0
* steer the operating points after the transient (the reference's lines; every point is
* solved from scratch under signoff's HSPICE compatibility)
.nodeset v(xdut.vbp)={vdd-0.8} v(xdut.vbpc)={vdd-1.0} v(xdut.vbpr)={vdd-0.7}
