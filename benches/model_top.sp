model_top: the whole circuit's own calibration, for the model bench
* Run by benches/model.py (the model bench), which fills in $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST and writes the levels above the cells, sar_dcosim.sp and cal_top.sp
* (the circuit of the cal bench: its header says what it is) into the run's folder.
* The 1 us supply ramp, RST_N released at t0 (the instant VDD first reaches 0.999 x 1.62 V),
* the clock at its default phase: the locked rows' own case. The run ends 30.5 us after
* t0: DONE comes 27.0 to 27.2 us after t0, and REXT then settles with HALF on for about
* 3 us (six of the pin's time constants). Time step as in the cal bench (0.2 ns around each
* strobe), so the comparator decides as it does there.
* Figures:
*   code      the final code (the bits against VDD/2 at the end)
*   irext_ua  the current into REXT (its resistor), mean over the last 0.5 us
*   tdone_us  DONE's rise, from t0
* The run fails (exit code 1, no figures) if DONE did not rise, HALF is not on at the end,
* or the code moved in the last 2 us.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_top_blocks.spice
.include sar_dcosim.sp
.include cal_top.sp

.param tend = {t0 + 30.5u}
.save v(vdd) v(rext) v(done) v(half) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.tran 5n {tend} 0 20n

.control
set num_threads=1
let nofire = 1e30
run
let n = length(time)
let tend = time[n-1]
let vh = 0.5 * v(vdd)[n-1]
let t0 = nofire
let tdone = nofire
let vrx = nofire
meas tran t0 when v(vdd)=1.61838 rise=1
meas tran tdone when v(done)=$&vh rise=1
let ta = tend - 0.5u
meas tran vrx avg v(rext) from=$&ta to=$&tend
if t0 >= nofire | tdone >= nofire | vrx >= nofire
  echo model_top: VDD did not reach 1.61838 V, DONE did not rise, or REXT was not measured
  quit 1
end
if v(half)[n-1] < vh
  echo model_top: HALF is not on at the end
  quit 1
end
let c = (v(d0) gt vh) + 2*(v(d1) gt vh) + 4*(v(d2) gt vh) + 8*(v(d3) gt vh)
let c = c + 16*(v(d4) gt vh) + 32*(v(d5) gt vh) + 64*(v(d6) gt vh)
let code = c[n-1]
let tlast = vecmax((abs(c - code) gt 0.5) * time)
if tlast > tend - 2u
  echo model_top: the code moved at $&tlast s, in the last 2 us
  quit 1
end
let irext_ua = vrx / 100e3 * 1e6
let tdone_us = (tdone - t0) * 1e6
echo code = $&code
echo irext_ua = $&irext_ua
echo tdone_us = $&tdone_us
quit 0
.endc
.end
