opabias sar_smoke: the SAR in d_cosim against a behavioural DAC and comparator
* A check that the d_cosim model of opabias_sar loads and searches: ideal 5 MHz clock,
* RST_N released at 1 us, a behavioural DAC v(dac) = code + HALF/2 (in LSB) and a
* comparator that gives CMP = VDD when the DAC exceeds 45.3 LSB. The search must end
* at code 45, with DONE at E1 + 135 cycles, E1 being the first rising clock edge after
* the release (here 100 ns after it: DONE 27.1 us after the release, at 28.1 us).
* Figures: code (final), code_reset (held in reset), code_wait (in the 16-cycle wait, E1
* to E1 + 3.2 us: read at 3 us), done_us (DONE rising, from the release), half and range
* (both in V/VDD, 0 or 1).

.include sar_dcosim.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* 5 MHz, rising edges at 0.1 us + k x 0.2 us: none falls on the release at 1 us
Vclk clk 0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
Vrst rst_n 0 PULSE(0 {vdd} 1u 1n 1n 1 2)

xsar vdd vss clk rst_n cmp d0 d1 d2 d3 d4 d5 d6 half cmp_clk done range opabias_sar_ng

* behavioural DAC in LSB and comparator (threshold 45.3 LSB), 10 mLSB wide transition
bdac dac 0 v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6)
+ + 0.5*v(half)) / v(vdd)
bcmp cmp 0 v = v(vdd) * 0.5 * (1 + tanh((v(dac) - 45.3) / 0.01))

.save v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(half) v(done) v(range) v(dac)
+ v(cmp_clk) v(cmp)

.control
tran 5n 40u
* every measure starts from a sentinel (a meas that does not fire leaves the vector as it
* was): one left over stops the run with no figures
let nofire = 1e30
let dac_reset = nofire
let dac_wait = nofire
let dac_end = nofire
let half_end = nofire
let range_end = nofire
let t_done = nofire
let vdd_end = nofire
let t_strobe7 = nofire
meas tran dac_reset find v(dac) at=0.5u
meas tran dac_wait find v(dac) at=3u
meas tran dac_end find v(dac) at=39u
meas tran half_end find v(half) at=39u
meas tran range_end find v(range) at=39u
meas tran t_done when v(done)=0.9 rise=1
meas tran vdd_end find v(vdd) at=39u
meas tran t_strobe7 when v(cmp_clk)=0.9 rise=7
let nbad = (dac_reset ge nofire) + (dac_wait ge nofire) + (dac_end ge nofire)
let nbad = nbad + (half_end ge nofire) + (range_end ge nofire) + (t_done ge nofire)
let nbad = nbad + (vdd_end ge nofire) + (t_strobe7 ge nofire)
if nbad > 0
  echo sar_smoke: $&nbad measures did not fire: no figures
  quit 1
end
let half_f = half_end / vdd_end
let range_f = range_end / vdd_end
let code = floor(dac_end - 0.5*half_f + 0.5)
let code_reset = floor(dac_reset + 0.5)
let code_wait = floor(dac_wait + 0.5)
let done_us = (t_done - 1u) * 1e6
echo code = $&code
echo code_reset = $&code_reset
echo code_wait = $&code_wait
echo done_us = $&done_us
echo half = $&half_f
echo range = $&range_f
.endc
.end
