startup: the reference core powering up, code 64, whole-circuit VBP load
* opabias_core (reference + DAC) alone. VBPR carries the buffer's two bias copies, as in
* opabias_buf (the analog top ties the buffer's bias to VBPR): a 32/127 copy of the
* reference's mirror into its NMOS diode (nfet_01v8 w=8 l=1) and a 16/127 copy into its
* cascode-gate diode (nfet_01v8_lvt w=0.42 l=4, here to VSS rather than to the tail). Code 64
* (D6 follows VDD; D0..D5 and HALF at VSS), as the SAR holds it during its wait (design
* review D6). ITRIM runs into an NMOS diode of the sinks' master size (nfet_01v8 w=10 l=5
* m=2, as XMS in opabias_sinks), through an ammeter. VDD ramps from 0 to {vdd} in {tramp}.
* With {pd} = 0 (the default) the core starts from the ramp and t0 is the instant VDD first
* reaches 0.999 x 1.62 V. With {pd} = 1 the core's PD input follows VDD up in the ramp (the
* core held in power-down) and falls in 1 ns at {tpd}, 5 us after the ramp: t0 is the
* middle of that fall, and the core starts from power-down. The run ends 30 us after t0.
* The core's own supply (the bench's loads excluded) runs through an ammeter.
*
* Figures (every one from this run):
*   t90_us       from t0 to the instant ITRIM reaches 90 % of its final value and stays
*                above it (0 when it is there before t0)
*   t_settle_us  from t0 to the instant ITRIM comes within 0.1 % of its final value and
*                stays there (0 when it is there before t0)
*   itrim_ua     the final ITRIM: its mean over the last 1 us
*   idd_pd_ua    with {pd} = 1 only: the core's supply current in power-down, its mean over
*                the last 1 us before PD falls (4 us after the ramp)
* The run fails (exit code 1, no figures) if VDD never reaches 0.999 x 1.62 V, if PD does
* not fall, if ITRIM ends under 2 uA (the loop stayed in its zero-current state: code 64
* gives 8 to 16 uA), or if ITRIM still moves by more than 0.02 % over the last 10 us (the
* final value would be wrong). Gear integration: the trapezoidal rule rings in the
* ammeter's current.
.include ../blocks/opabias_core.sp

.param tramp = 1u
.param pd = 0
.param tpd = {tramp + 5u}
.param tstop = {(pd > 0.5 ? tpd : tramp) + 30u}

Vdd vdd 0 PWL(0 0 {tramp} {vdd})
* the core's own supply through an ammeter
Vic vdd vddc 0
XC vddc 0 0 0 0 0 0 0 d6 0 itrim vbp vbpc pdc vbpr opabias_core
* PD follows VDD until tpd when pd = 1, and stays at VSS when pd = 0 (bench elements)
Vpdl pdl 0 PWL(0 {pd} {tpd} {pd} {tpd + 1n} 0)
Bpd pdc 0 v = v(vdd) * v(pdl)
* D6 follows VDD (bench element)
Ed6 d6 0 vdd 0 1
* the buffer's bias copies on VBPR (bench elements, the same devices as in opabias_buf)
XPB nb vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=8 m=8 mult=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC vc vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=8 m=4 mult=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XND vc vc 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ITRIM into a master-sized NMOS diode
Vit itrim itd 0
XDI itd itd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option method=gear
.save v(vdd) i(vit) v(pdc) v(pdl) i(vic)
.tran 2n {tstop} 0 10n

.control
set num_threads=1
run
linearize v(vdd) i(vit) v(pdc) v(pdl) i(vic)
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
* from power-down (pd = 1, read off its source at t = 0): t0 is PD's fall, after the ramp
let pdrun = v(pdl)[0]
if pdrun > 0.5
  let tv = t0
  let down = (v(pdc) lt 0.5*v(vdd)) and (time gt tv)
  if vecmax(down) < 1
    echo "ERROR: PD never falls; no figures"
    quit 1
  end
  let t0 = vecmin(time*down + (1 - down)*1)
  * the core's supply in power-down: mean over the last 1 us before the fall
  let win = (time ge (t0 - 1.001e-6)) and (time le (t0 - 1e-9))
  let idd_pd_ua = mean(i(vic)*win)/mean(win)*1e6
end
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
if pdrun > 0.5
  echo "idd_pd_ua = $&idd_pd_ua"
end
.endc
