startup: the reference core powering up, code 64, whole-circuit VBP load
* opabias_core (reference + DAC) alone. VBP also carries the buffer's two bias copies, as
* in opabias_buf: 32 mirror units into its NMOS diode (nfet_01v8 w=8 l=1) and 16 units into
* its cascode-gate diode (nfet_01v8_lvt w=0.42 l=4, here to VSS rather than to the tail),
* so the reference charges the whole circuit's VBP load. Code 64 (D6 follows VDD; D0..D5
* and HALF at VSS), as the SAR holds it during its wait (design review D6). ITRIM runs into an NMOS diode of the sinks' master
* size (nfet_01v8 w=10 l=5 m=2, as XMS in opabias_sinks), through an ammeter. VDD ramps from 0 to {vdd} in {tramp};
* t0 is the instant VDD first reaches 0.999 x 1.62 V. The run ends 30 us after the ramp.
*
* Figures (every one from this run):
*   t90_us       from t0 to the instant ITRIM reaches 90 % of its final value and stays
*                above it (0 when it is there before t0)
*   t_settle_us  from t0 to the instant ITRIM comes within 0.1 % of its final value and
*                stays there (0 when it is there before t0)
*   itrim_ua     the final ITRIM: its mean over the last 1 us
* The run fails (exit code 1, no figures) if VDD never reaches 0.999 x 1.62 V, if ITRIM
* ends under 2 uA (the loop stayed in its zero-current state: code 64 gives 8 to 16 uA), or
* if ITRIM still moves by more than 0.02 % over the last 10 us (the final value would be
* wrong). Gear integration: the trapezoidal rule rings in the ammeter's current.
.include ../blocks/opabias_core.sp

.param tramp = 1u
.param tstop = {tramp + 30u}

Vdd vdd 0 PWL(0 0 {tramp} {vdd})
XC vdd 0 0 0 0 0 0 0 d6 0 itrim vbp vbpc opabias_core
* D6 follows VDD (bench element)
Ed6 d6 0 vdd 0 1
* the buffer's bias copies on VBP (bench elements, the same devices as in opabias_buf)
XPBA nbm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=32 mult=32 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBB nb vbp nbm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=32 mult=32 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCA vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPCB vc vbp vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND vc vc 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ITRIM into a master-sized NMOS diode
Vit itrim itd 0
XDI itd itd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option method=gear
.save v(vdd) i(vit)
.tran 2n {tstop} 0 10n

.control
set num_threads=1
run
linearize v(vdd) i(vit)
let it = i(vit)*1e6
let n = length(time)
let tend = time[n-1]
* t0: first instant VDD reaches 0.999 x 1.62 V
let up = v(vdd) ge 1.61838
if vecmax(up) < 1
  echo "ERROR: VDD never reaches 1.61838 V; no figures"
  quit 1
end
let t0 = vecmin(time*up + (1 - up)*1)
* final value: mean over the last 1 us
let last1 = time ge (tend - 1e-6)
let itrim_ua = mean(it*last1)/mean(last1)
if itrim_ua < 2
  echo "ERROR: ITRIM ends at $&itrim_ua uA: the reference stayed in its zero-current state"
  quit 1
end
* settled by the end of the run: spread over the last 10 us
let last10 = time ge (tend - 10e-6)
let imax = vecmax(it*last10)
let imin = -vecmax(-it*last10 - (1 - last10)*1e6)
if (imax - imin) > 2e-4*itrim_ua
  echo "ERROR: ITRIM still moves by $&imax - $&imin uA over the last 10 us; no figures"
  quit 1
end
* last instant under 90 % of the final value
let low = it lt 0.9*itrim_ua
let t90 = vecmax(time*low)
* last instant outside +-0.1 % of the final value
let out = abs(it - itrim_ua) gt 1e-3*itrim_ua
let tset = vecmax(time*out)
let t90_us = (t90 - t0)*1e6
let t_settle_us = (tset - t0)*1e6
if t90_us < 0
  let t90_us = 0
end
if t_settle_us < 0
  let t_settle_us = 0
end
echo "t90_us = $&t90_us"
echo "t_settle_us = $&t_settle_us"
echo "itrim_ua = $&itrim_ua"
.endc
