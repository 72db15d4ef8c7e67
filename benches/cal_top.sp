* cal_top: the whole circuit calibrating itself at power-up, as the cal bench and the model
* bench's whole-top run simulate it (included by benches/cal.sp and benches/model_top.sp; their
* headers say what each measures). opabias_analog with the SAR in d_cosim; REXT an ideal
* 100 kOhm with 5 pF, VREF an ideal 1.0 V, the 5 MHz clock, the columns at 1.0 V; VDD ramps
* from 0 to {vdd} in {tramp}; RST_N released at t0 + {trel}, with {phase} = 1 just after a
* clock edge; breakpoints every 0.2 ns around each strobe. The code reaches the top from the
* SAR, or, with Vforce at 1, from a forced code (the cal bench's operating points after the
* transient).
.include ../blocks/opabias_analog.sp
.include sar_dcosim.sp
.include codebits.sp

.param tramp = 1u
.param trel = 0
.param phase = 0
.param rext = 100k
.param t0 = {0.999 * 1.62 / vdd * tramp}
.param tstop = {t0 + max(40u, trel + 33u)}
* tck: the clock's first rising edge (0.1 us, or with phase = 1 so that an edge lands 2 ns
* before the release); e1: E1, the SAR's first rising clock edge after the release
.param tck = {phase > 0.5 ? t0 + trel - 2n - floor((t0 + trel - 2n)/0.2u)*0.2u : 0.1u}
.param e1 = {tck + (floor((t0 + trel - tck)/0.2u) + 1)*0.2u}

* supply ramp; RST_N and CLK follow VDD (a 0/1 V level times VDD)
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vrel rel 0 PWL(0 0 {t0 + trel} 0 {t0 + trel + 1n} 1)
Brst rst_n 0 v = v(vdd) * v(rel)
* 5 MHz, rising edges at tck + k x 0.2 us; held low until about 1 us before t0 (the SAR's
* reset is asynchronous and RST_N holds it until t0, so earlier edges only cost time steps
* in the 100 us ramp)
.param tck1 = {tck + max(0, floor((t0 - 1u - tck)/0.2u))*0.2u}
Vck ck1 0 PULSE(0 1 {tck1} 1n 1n 99n 200n)
Bclk clk 0 v = v(vdd) * v(ck1)

* breakpoints every 0.2 ns from 10 ns before each strobe (cycle 14 of bit k, E1 + (46 +
* 16 k) x 0.2 us) for 260 ns: 325 pulses of 0.8 ns, each with four corners
Vw0 w0 0 PULSE(0 1 {e1 + 46*0.2u - 10n} 0.2n 0.2n 0.2n 0.8n 325)
Vw1 w1 0 PULSE(0 1 {e1 + 62*0.2u - 10n} 0.2n 0.2n 0.2n 0.8n 325)
Vw2 w2 0 PULSE(0 1 {e1 + 78*0.2u - 10n} 0.2n 0.2n 0.2n 0.8n 325)
Vw3 w3 0 PULSE(0 1 {e1 + 94*0.2u - 10n} 0.2n 0.2n 0.2n 0.8n 325)
Vw4 w4 0 PULSE(0 1 {e1 + 110*0.2u - 10n} 0.2n 0.2n 0.2n 0.8n 325)
Vw5 w5 0 PULSE(0 1 {e1 + 126*0.2u - 10n} 0.2n 0.2n 0.2n 0.8n 325)
Vw6 w6 0 PULSE(0 1 {e1 + 142*0.2u - 10n} 0.2n 0.2n 0.2n 0.8n 325)
* and from 190 ns for 260 ns: the trip point's one-strobe trials (strobe at 200 ns)
Vw7 w7 0 PULSE(0 1 190n 0.2n 0.2n 0.2n 0.8n 325)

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
* the strobe: from the SAR, or, for the trip point, one 200 ns strobe at 200 ns
Vfck fck 0 PULSE(0 1 200n 1n 1n 199n 10u)
Bck ack 0 v = v(force) > 0.5 ? v(vdd) * v(fck) : v(cmp_clk)
* the comparator's SR latch starts at OUT = 0 (its operating point with both inputs high is
* metastable)
.ic v(cmp_out)=0
